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
