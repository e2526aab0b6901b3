"""The project's own tests of the settled start's shared parts (benches/spice.py: bias_gates, handover,
settled_start; design review R31) and of the div bench's reading of the VCO's top (div.top_frequency), on netlists
and runs made here."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import div  # noqa: E402
import spice  # noqa: E402
from netlist import BenchError, read_subckts  # noqa: E402

CELL = """
.subckt osc tp tn vint en vdd vss
* an AC-coupled varactor gate on a ladder whose low end also supplies a static inverter
XC1 tp g1 cap_cmim w=10u l=10u
XR1 g1 vg vss rppd w=0.5u l=16u b=0
XV1 vint g1 vint vss sg13_lv_nmos w=2u l=0.25u ng=2 m=1 rfmode=1
XRT vdd vg vss rppd w=0.5u l=12u b=0
XRB vg vss vss rppd w=0.5u l=60u b=0
XIP enb en vg vg sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* a gate biased from a diode-connected node, which carries a current: neither is a resistor-biased gate
XC2 tn g2 cap_cmim w=10u l=10u
XR2 g2 bd vss rppd w=0.5u l=40u b=0
XMD bd bd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMS bd en vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XM1 tp g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends osc
"""


def test_bias_gates_keeps_the_resistor_biased_gates_only():
    subckts = read_subckts(CELL)
    assert spice.bias_gates(subckts, {"Xo": "osc"}) == ["xo.g1", "xo.vg"]
    assert sorted(spice.inner_nodes(subckts, {"Xo": "osc"})) == ["xo.bd", "xo.enb", "xo.g1", "xo.g2", "xo.vg"]


def test_bias_gates_of_the_rf_cells():
    subckts = read_subckts((ROOT / "blocks/vco.sp").read_text() + (ROOT / "blocks/vco_buf.sp").read_text()
                           + (ROOT / "blocks/ilfd.sp").read_text())
    got = spice.bias_gates(subckts, {"xvco": "vco", "xbuf": "vco_buf", "xilfd": "ilfd"})
    assert got == ["xvco.ga1", "xvco.ga2", "xvco.gb1", "xvco.gb2", "xvco.vga", "xvco.vgb", "xbuf.gn", "xbuf.gp",
                   "xbuf.vb", "xilfd.gv1", "xilfd.gv2", "xilfd.vgv"]


def test_bias_gates_needs_the_cell():
    with pytest.raises(spice.SimFailed):
        spice.bias_gates(read_subckts(CELL), {"Xv": "vco"})


def test_handover_raises_a_gate_by_its_shortfall_and_puts_the_rest_at_their_means():
    op = {"g": 1.0, "f": 0.5}
    means = {"g": 0.9, "f": 0.45}
    assert spice.handover({}, op, means, {"g"}) == pytest.approx({"g": 1.1, "f": 0.45})
    # with a target, every node is moved by its shortfall from it (a gate's target is its operating point)
    assert spice.handover({"g": 1.1, "f": 0.6}, op, {"g": 0.98, "f": 0.4}, {"g"}, {"g": 1.0, "f": 0.5}) == \
        pytest.approx({"g": 1.12, "f": 0.7})


def run_model(shortfall=0.08, settled=0.7, pull=0.03):
    """A chain whose gate g loses SHORTFALL of its start over a point's window (its operating point 1.0 V), whose
    slow bias node s sits at SETTLED after a long run but is pulled down by PULL over a short one, and whose fast
    node f reads 0.4 V whatever its start."""
    calls = []

    def run(k, start):
        calls.append(dict(start))
        g0 = start.get("g", 1.0)
        if k == 0:
            return {"g": 1.0, "s": 0.6, "f": 0.5}, {"g": 0.99, "s": settled, "f": 0.4}
        return None, {"g": g0 - shortfall, "s": start["s"] - pull, "f": 0.4}

    return run, calls


def test_settled_start_brings_every_window_mean_to_its_target():
    run, calls = run_model()
    start, offs = spice.settled_start(run, {"g"}, 2, settle=True)
    # the first start: the gates at their operating point, the rest at the settle run's means
    assert calls[0] == {} and calls[1] == pytest.approx({"g": 1.0, "s": 0.7, "f": 0.4})
    # after one probe the gate's and the slow node's window means sit on their targets (1.0 and 0.7 V)
    assert calls[2] == pytest.approx({"g": 1.08, "s": 0.73, "f": 0.4})
    assert start == pytest.approx({"g": 1.08, "s": 0.73, "f": 0.4})
    assert offs == pytest.approx([0.01, 0.08, 0.0])


def test_settled_start_without_a_settle_run_hands_every_node_over():
    run, calls = run_model()
    calls.clear()

    def short(k, start):
        op, means = run(k, start) if k else ({"g": 1.0, "s": 0.6, "f": 0.5}, {"g": 0.92, "s": 0.58, "f": 0.4})
        return op, means

    start, offs = spice.settled_start(short, {"g"}, 1)
    assert start == pytest.approx({"g": 1.08, "s": 0.55, "f": 0.4})
    assert offs[0] == pytest.approx(0.1)


def test_top_frequency_is_read_or_refused():
    assert div.top_frequency("x\nf_vco_top = 7.05e9\n", "vco_top") == pytest.approx(7.05e9)
    for text in ("f_vco_top = 0\n", "no figure\n", "f_vco_top = 7.05e9 GHz\n"):
        with pytest.raises(BenchError):
            div.top_frequency(text, "vco_top")
