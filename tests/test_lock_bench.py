"""The project's own tests of the lock bench's script, the loop's wiring and the stand-ins."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lock  # noqa: E402
import loopdeck  # noqa: E402

CASES = ROOT / "tests" / "cases"
ALL = ",".join(lock.CELLS)


def plain(text):
    """SPICE text with comments dropped and continuation lines joined."""
    lines = [re.sub(r"\s\$.*|;.*", "", line) for line in text.split("\n") if not line.lstrip().startswith("*")]
    return re.sub(r"\n\+", " ", "\n".join(lines))


def subckts(text):
    """{name: [ports]} of every .subckt in a SPICE text."""
    text = plain(text)
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = [w for w in words[2:] if "=" not in w]
    return found


def cell_ports():
    ports = {}
    for cell in lock.CELLS:
        ports.update(subckts((ROOT / "blocks" / f"{cell}.sp").read_text()))
    return ports


def test_every_listed_cell_has_its_file_and_subcircuit():
    config = tomllib.loads((ROOT / "signoff/mystrobe.toml").read_text())
    listed = config["library"]["cells"]
    assert listed == lock.CELLS
    assert "mystrobe_top" not in listed
    ports = cell_ports()
    for cell in listed:
        assert cell in ports, f"blocks/{cell}.sp has no .subckt {cell}"


def test_top_instances_match_cell_ports():
    ports = cell_ports()
    text = plain((ROOT / "blocks/mystrobe_top.sp").read_text())
    used = set()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX":
            cell = words[-1]
            assert cell in ports, f"mystrobe_top instantiates {cell}, which no leaf cell defines"
            assert len(words) - 2 == len(ports[cell]), f"{words[0]}: {len(words) - 2} nodes for {cell}'s {len(ports[cell])} ports"
            used.add(cell)
    assert used == set(lock.CELLS)


def test_leaf_cells_are_leaves():
    """A listed cell instantiates kit devices and its own subcircuits, never another listed cell (a listed
    parent would hide its child's layout)."""
    for cell in lock.CELLS:
        text = plain((ROOT / "blocks" / f"{cell}.sp").read_text())
        own = set(subckts(text)) - {cell}
        for line in text.split("\n"):
            words = line.split()
            if words and words[0][0] in "xX":
                model = [w for w in words[1:] if "=" not in w][-1]
                assert model not in lock.CELLS, f"{cell}: {words[0]} instantiates the listed cell {model}"
                assert re.match(r"sg13_lv_(n|p)mos|cap_cmim|rppd|rsil", model) or model in own, \
                    f"{cell}: {words[0]} is a {model}, neither a kit device nor a subcircuit of its own file"


def test_standins_have_the_cells_ports():
    ports = cell_ports()
    stand = subckts((ROOT / "model/standins.sp").read_text())
    for cell in lock.CELLS:
        assert stand.get(f"bhv_{cell}") == ports[cell], f"bhv_{cell} and {cell} differ in ports"


def test_crossings_interpolate_rising_edges():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 0, 1, 1, 0, 0, 1]
    assert loopdeck.crossings(times, values, 0.5) == [1.5, 5.5]


def test_worst_phase_puts_a_clock_edge_inside_the_recovery_window():
    # clock edges every 312.5 ps from 49.9 ns; closing edge at 50 ns, the divider loses an edge up to 72 ps
    edges = [49.9e-9 + k * 312.5e-12 for k in range(8)]
    shift = lock.choose_shift(edges, 50e-9, 72e-12)
    assert 0 <= shift < 312.5e-12
    release = 50e-9 + shift + loopdeck.RELEASE_AFTER
    lost = min(e - release for e in edges if e > release)
    assert abs(lost - (72e-12 - lock.INSIDE)) < 1e-15
    assert lock.choose_shift(edges[:1], 50e-9, 72e-12) is None


def run_lock(tmp_path, netlist, *more):
    env = dict(os.environ, SIGNOFF_HEADER=str(CASES / "header_standins.spice"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    env.pop("LOCK_BHV", None)
    env.pop("LOCK_CYCLES", None)
    return subprocess.run([sys.executable, str(ROOT / "benches/lock.py"), *more], env=env, capture_output=True, text=True)


def test_standin_loop_locks(tmp_path):
    """The behavioural loop, all stand-ins, closes from the band search's state within 24 cycles. A listed miss
    (xfail) from the worst-phase close of design review R23 until its third try (the divider's retiming flop, with
    the stand-ins' latency to match): the stand-in loop now stands at 3.79 ps over the last 8 of 24 cycles (a run of
    this test on the merged tree), where it stood at 12.1 ps."""
    done = run_lock(tmp_path, CASES / "no_cells.spice", "--bhv", ALL, "--cycles", "24")
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = ([-0-9.e+]+)$", done.stdout))
    assert float(figures["phase_err_ps"]) < 10
    assert float(figures["period_err_ppm"]) < 500
    assert (tmp_path / "lock_cycles.csv").exists()


def test_dead_vco_stops_the_bench(tmp_path):
    """A VCO that never oscillates ends the bench with an error and no figures."""
    others = ",".join(cell for cell in lock.CELLS if cell not in ("vco", "coil_vco"))
    done = run_lock(tmp_path, CASES / "vco_dead.sp", "--bhv", others)
    assert done.returncode != 0
    assert "did not oscillate" in done.stdout
    assert "phase_err_ps" not in done.stdout


def test_missing_environment_is_an_error(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/lock.py")], capture_output=True, text=True,
                          env={k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")})
    assert done.returncode != 0
    assert "needs SIGNOFF_HEADER" in done.stderr


def test_unknown_standin_is_an_error(tmp_path):
    done = run_lock(tmp_path, CASES / "no_cells.spice", "--bhv", "nocell")
    assert done.returncode != 0
    assert "no stand-in for nocell" in done.stderr


def test_missing_table_is_an_error(tmp_path):
    done = run_lock(tmp_path, CASES / "no_cells.spice", "--bhv", ALL, "--table", str(tmp_path / "none.csv"))
    assert done.returncode != 0
    assert "no joint table" in done.stderr


def test_table_with_a_band_missing_is_an_error(tmp_path):
    rows = (ROOT / "model/table.csv").read_text().splitlines()
    broken = tmp_path / "table.csv"
    broken.write_text("\n".join(row for row in rows if not row.startswith("15,")) + "\n")
    done = run_lock(tmp_path, CASES / "no_cells.spice", "--bhv", ALL, "--table", str(broken))
    assert done.returncode != 0
    assert "needs bands 0..15" in done.stderr


def test_ip_code_is_trim_plus_adjust_clamped():
    table = ({band: (band, 7, adj) for band, adj in zip(range(16), [-8] * 8 + [7] * 8)}, {r: 5 for r in range(5)})
    assert loopdeck.ip_code(table, 0) == 0
    assert loopdeck.ip_code(table, 15) == 12
    table[1][loopdeck.REF_CODE] = 12
    assert loopdeck.ip_code(table, 15) == 15
