# ---------------------------------------------------------------- test_edges.py
# Known-answer tests of the front-end edge bench

import numpy as np
import pytest

from benches import edges
from benches.measure import MeasurementError, read_wrdata
from benches.tools import BenchError

NETLIST = """* two cells
.subckt charge_amp sense_p com vdd vss
XM1 drive phi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
XR1 com drive vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
C1 drive vss 20f m=1
.ends
.subckt offset_trim sense_p vss
XC1 sense_p plate sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=64 m=64
.ends
.subckt gain_stage in_p out_p vss
XM2 out_p in_p tail vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


# ---------------------------------------------------------------- nodes

def test_inner_nets_skip_ports_models_and_parameters():
    assert edges.inner_nets(NETLIST, "charge_amp") == ["drive", "phi"]
    assert edges.inner_nets(NETLIST, "offset_trim") == ["plate"]


def test_front_end_nodes_carry_instance_paths():
    nodes = edges.front_end_nodes(NETLIST)
    assert nodes[:len(edges.SHARED)] == edges.SHARED
    assert nodes[len(edges.SHARED):] == ["xdut.xfront.xamp.drive", "xdut.xfront.xamp.phi",
                                         "xdut.xfront.xtrim.plate", "xdut.xfront.xgain.tail"]


def test_missing_cell_fails():
    with pytest.raises(BenchError):
        edges.front_end_nodes(NETLIST.replace("gain_stage", "other_stage"))


# ---------------------------------------------------------------- extremes

def waves(first_dip, second_dip):
    time = np.linspace(0, 10e-6, 1001)
    first = np.full_like(time, 0.5)
    second = np.full_like(time, 0.9)
    first[400] = first_dip
    second[600] = second_dip
    return time, [first, second]


@pytest.mark.parametrize("first_dip, second_dip, node, at", [(-0.3, -0.1, "a", 4e-6), (-0.1, -0.3, "b", 6e-6)])
def test_lowest_node_in_both_orders(first_dip, second_dip, node, at):
    time, values = waves(first_dip, second_dip)
    (low, name, when), _ = edges.extremes(time, values, ["a", "b"], 0, 10e-6)
    assert low == pytest.approx(-0.3)
    assert name == node
    assert when == pytest.approx(at)


@pytest.mark.parametrize("first_peak, second_peak, node", [(2.1, 1.9, "a"), (1.9, 2.1, "b")])
def test_highest_node_in_both_orders(first_peak, second_peak, node):
    time, values = waves(first_peak, second_peak)
    _, (high, name, _) = edges.extremes(time, values, ["a", "b"], 0, 10e-6)
    assert high == pytest.approx(2.1)
    assert name == node


def test_excursion_outside_the_window_is_not_counted():
    time, values = waves(-0.3, 0.9)
    (low, name, _), _ = edges.extremes(time, values, ["a", "b"], 5e-6, 10e-6)
    assert low == pytest.approx(0.5)
    assert name == "a"


def test_window_past_the_waveform_fails():
    time, values = waves(0, 0)
    with pytest.raises(MeasurementError):
        edges.extremes(time, values, ["a", "b"], 0, 20e-6)


def test_names_and_waveforms_must_agree():
    time, values = waves(0, 0)
    with pytest.raises(MeasurementError):
        edges.extremes(time, values, ["a"], 0, 10e-6)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("0 0.5 0 0.9\n1e-9 0.5 1e-9 nan?\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, 2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "edges.txt", 2)


def test_missing_environment_fails(monkeypatch):
    from benches.tools import block_environment
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        block_environment()
