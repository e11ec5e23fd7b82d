# ---------------------------------------------------------------- netlist.py
# Cell netlists opened in place for loop and noise benches

import re


class NetlistError(ValueError):
    """A cell or device that a bench expects is not in the netlist."""


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every subcircuit of a netlist by name, as its list of joined lines."""
    found, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if keyword == ".ends":
                current = None
    return found


def opened(text, cell, name, rewires=(), additions=(), retargets=()):
    """A copy of a cell under a new name, with device terminals moved to new nodes and lines added.

    rewires holds (device, terminal index, expected node, new node); a device or node that is not
    as expected is an error, so a redesign cannot move the break point silently. retargets holds
    (instance, new subcircuit) for a parent whose child is replaced by an opened copy.
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    lines = list(cells[cell.lower()])
    header = lines[0].split()
    lines[0] = " ".join([header[0], name] + header[2:])
    for device, terminal, expected, new in rewires:
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].lower() == device.lower():
                if words[1 + terminal].lower() != expected.lower():
                    raise NetlistError(f"{cell}.{device} terminal {terminal} is {words[1 + terminal]}, not {expected}")
                words[1 + terminal] = new
                lines[index] = " ".join(words)
                break
        else:
            raise NetlistError(f"no device {device} in {cell}")
    for instance, target in retargets:
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].lower() == instance.lower():
                lines[index] = " ".join(words[:-1] + [target])
                break
        else:
            raise NetlistError(f"no instance {instance} in {cell}")
    if not re.match(r"\.ends", lines[-1], re.IGNORECASE):
        raise NetlistError(f"{cell} does not end with .ends")
    return "\n".join(lines[:-1] + list(additions) + [lines[-1]]) + "\n"


# ---------------------------------------------------------------- flat extracted cells

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
              "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")


def gate_width(lines, gate, channel=None):
    """Total width of the MOS devices with this gate net, and their line indices.

    channel, a set of two nets, keeps only devices whose drain and source are those nets in
    either order; an extracted netlist draws them either way round.
    """
    total, found = 0.0, []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or words[5].lower() not in MOS_MODELS or words[2].lower() != gate.lower():
            continue
        if channel is not None and {words[1].lower(), words[3].lower()} != {net.lower() for net in channel}:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            width = float(sizes["w"]) * float(sizes.get("mult", sizes.get("m", "1")))
        except (KeyError, ValueError):
            raise NetlistError(f"no width on {words[0]}") from None
        total += width
        found.append(index)
    return total, found


def opened_at_gates(text, cell, name, gate, new_gate, width, channel=None, additions=()):
    """A copy of a flat cell with the gates of the devices on one net moved to a new net.

    width is the total device width that the schematic puts on that gate. An extracted netlist
    splits fingers and renumbers devices, so the devices are found by their nets and checked by
    their total width: a redesign cannot move the break point silently.
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    lines = list(cells[cell.lower()])
    total, found = gate_width(lines, gate, channel)
    if not found or abs(total - width) > 0.01 * width:
        raise NetlistError(f"{cell}: devices gated by {gate} total {total:g} um, the schematic has {width:g} um")
    for index in found:
        words = lines[index].split()
        words[2] = new_gate
        lines[index] = " ".join(words)
    header = lines[0].split()
    lines[0] = " ".join([header[0], name] + header[2:])
    return "\n".join(lines[:-1] + list(additions) + [lines[-1]]) + "\n"
