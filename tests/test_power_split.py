"""Tests of the power_split bench's deck (benches/power_split.py) without a simulation: blocks/mystrobe_top.sp
flattened with each block's vdd on its own net behind one ammeter, nothing else of its wiring changed, and a top
with an instance the bench does not know refused (its supply would go untold)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import power_split  # noqa: E402
from spice import SimFailed  # noqa: E402


def test_every_block_on_its_own_ammeter():
    ports, instances = power_split.top_body()
    assert "vdd" in ports and "vss" in ports
    lines, meters = power_split.split_supplies(instances)
    assert len(lines) == len(instances)
    assert sorted(m.split()[0] for m in meters) == sorted(f"Vm_{n}" for n in power_split.BLOCKS)
    for before, after in zip(instances, lines):
        a, b = before.split(), after.split()
        name = a[0].lower()
        assert len(a) == len(b) and a[0] == b[0] and a[-1] == b[-1]
        if name in power_split.PASSIVE:
            assert a == b
            continue
        # only the vdd pin moves, onto the block's own net, which its ammeter feeds from vdd
        assert [x for x, y in zip(a, b) if x != y] == ["vdd"]
        assert f"vdd_{name}" in b
        assert f"Vm_{name} vdd vdd_{name} 0" in meters
    assert not any(" vdd " in f" {line} " for line in lines)


def test_unknown_instance_refused():
    _, instances = power_split.top_body()
    extra = instances + ["xnew a b vdd vss newcell"]
    with pytest.raises(SimFailed, match="xnew"):
        power_split.split_supplies(extra)


def test_missing_instance_refused():
    _, instances = power_split.top_body()
    with pytest.raises(SimFailed, match="xdiv"):
        power_split.split_supplies([line for line in instances if not line.lower().startswith("xdiv ")])


def test_table_choice_is_the_band_nearest_6g4():
    """The joint table's band nearest 6.4 GHz at vmid, with its own row's codes and TRIM[200 MHz] + ip_adj."""
    import csv
    rows = list(csv.DictReader(line for line in (ROOT / "model" / "table.csv").open() if not line.startswith("#")))
    bands = {int(r["band"]): r for r in rows if r["band"].isdigit()}
    trim = {r["fref_mhz"]: int(r["ip_code"]) for r in rows if r["band"].startswith("trim")}
    band, vco_code, ilfd_code, ip = power_split.table_choice()
    dist = {b: abs(float(r["f_mid_ghz"]) - 6.4) for b, r in bands.items()}
    assert dist[band] == min(dist.values())
    assert vco_code == int(bands[band]["vco_code"]) and ilfd_code == int(bands[band]["ilfd_code"])
    assert ip == min(15, max(0, trim["200"] + int(bands[band]["ip_adj"])))
