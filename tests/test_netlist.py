# ---------------------------------------------------------------- test_netlist.py
# Opening cells at their break points

import pytest

from benches.netlist import NetlistError, gate_width, opened, opened_at_gates, subcircuits

SCHEMATIC = """.subckt converter in_p drive_p vss
XM14 loop_p drive_p vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=32 nf=1 mult=8 m=8
XM18 sink_mirror drive_p vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=32 nf=1 mult=1 m=1
XC1 drive_p vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
"""

FLAT = """.subckt core in_p vss
X0 x1_loop_p x1_drive_p vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.64 w=16 l=4
X1 vss x1_drive_p x1_loop_p vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 w=16 l=4
X2 x2_tail x2_rtop x2_amp_mirror vss sky130_fd_pr__nfet_01v8 w=4 l=2
X3 vss x2_rtop x2_start vss sky130_fd_pr__nfet_01v8 w=1 l=1
X4 x1_drive_p vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 x1_drive_p vss 3f
.ends
"""


def test_schematic_width_counts_multipliers_and_skips_capacitors():
    total, found = gate_width(subcircuits(SCHEMATIC)["converter"], "drive_p")
    assert total == pytest.approx(9 * 32)
    assert len(found) == 2


def test_flat_gates_move_and_capacitors_stay():
    text = opened_at_gates(FLAT, "core", "core_open", "x1_drive_p", "x1_break", 32, additions=["vinj a b 0"])
    assert ".subckt core_open" in text
    assert "X0 x1_loop_p x1_break vss" in text and "X1 vss x1_break x1_loop_p" in text
    assert "X4 x1_drive_p vss" in text and "C0 x1_drive_p vss 3f" in text
    assert "vinj a b 0" in text


def test_channel_picks_one_device_in_either_order():
    for channel in ({"x2_amp_mirror", "x2_tail"}, {"x2_tail", "x2_amp_mirror"}):
        text = opened_at_gates(FLAT, "core", "core_open", "x2_rtop", "x2_break", 4, channel=channel)
        assert "X2 x2_tail x2_break x2_amp_mirror" in text
        assert "X3 vss x2_rtop x2_start" in text


def test_width_other_than_the_schematic_fails():
    with pytest.raises(NetlistError, match="total 32"):
        opened_at_gates(FLAT, "core", "core_open", "x1_drive_p", "x1_break", 64)
    with pytest.raises(NetlistError):
        opened_at_gates(FLAT, "core", "core_open", "x1_missing", "x1_break", 32)


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        opened_at_gates(FLAT, "converter", "open", "x1_drive_p", "x1_break", 32)
    with pytest.raises(NetlistError, match="no subcircuit"):
        opened(FLAT, "converter", "open")


def test_garbled_width_fails():
    with pytest.raises(NetlistError, match="no width"):
        gate_width(["X0 a g b c sky130_fd_pr__nfet_01v8 w=abc l=1"], "g")
