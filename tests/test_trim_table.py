"""The project's own tests of the proportional-pump trim (model/make_table.py's law, issue 35), of the loop decks'
reference (benches/loopdeck.py use_reference, the loop bench's --fref) and of the model fit's second, longer ILFD
runs where the ILFD pulls in slowly (model/lib/measure.py, measure_ilfd)."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "model" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import make_table  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402


def bands(alpha=1.8, k0=140.0, extra=None):
    """16 bands 75 MHz apart from 6.94 GHz down, each 0.2 GHz wide, Kvp on K0 (f / 6.4 GHz)^alpha (MHz/V), times
    extra[band] where given."""
    out = []
    for b in range(16):
        f_mid = 6.94 - 0.075 * b
        kvp = k0 * (f_mid / 6.4) ** alpha * (extra or {}).get(b, 1.0)
        out.append(dict(band=b, f_lo=f_mid - 0.1, f_mid=f_mid, f_hi=f_mid + 0.06, kvp=kvp))
    return out


def test_the_law_takes_kvp_s_own_exponent():
    rows = bands(alpha=1.8)
    trim, k0, alpha = make_table.trim_law(rows)
    assert alpha == pytest.approx(1.8, abs=1e-9)
    assert k0 == pytest.approx(140e6, rel=1e-9)
    # TRIM from the law at 32 fref, each rounded
    want = [round(make_table.ip_code(140e6 * (32 * fr / 6.4e9) ** 1.8)) for fr in make_table.FREFS]
    assert trim == want


def test_bands_on_the_law_take_no_adjustment_but_the_fast_ones():
    rows = bands()
    make_table.trim_law(rows)
    for r in rows:
        fast = r["f_hi"] < 6.24
        assert r["ip_adj"] == (make_table.FAST_ADJ if fast else 0), r


def test_a_band_with_more_gain_takes_less_current():
    rows = bands(extra={5: 1.12})
    make_table.trim_law(rows)
    assert rows[5]["ip_adj"] < 0
    assert all(r["ip_adj"] == 0 for r in rows if r["band"] != 5 and r["f_hi"] >= 6.24)


def test_flat_frequencies_are_an_error():
    rows = [dict(band=b, f_lo=6.3, f_mid=6.4, f_hi=6.5, kvp=140.0) for b in range(16)]
    with pytest.raises(make_table.TableError):
        make_table.trim_law(rows)


def test_the_committed_table_follows_the_law():
    """model/table.csv's TRIM and ip_adj are the law on its own frequency and Kvp columns."""
    rows, trims = [], {}
    for line in (ROOT / "model" / "table.csv").read_text().splitlines()[1:]:
        if line.startswith("#") or not line.strip():
            continue
        cells = line.split(",")
        if cells[0].startswith("trim"):
            trims[int(cells[0][4:])] = int(cells[9])
        else:
            rows.append(dict(band=int(cells[0]), f_lo=float(cells[5]), f_mid=float(cells[6]), f_hi=float(cells[7]),
                             kvp=float(cells[8]), table_adj=int(cells[4])))
    trim, _, alpha = make_table.trim_law(rows)
    assert trim == [trims[i] for i in range(5)]
    assert [r["ip_adj"] for r in rows] == [r["table_adj"] for r in rows]
    assert 1.0 < alpha < 3.0


@pytest.fixture
def reference():
    yield loopdeck.use_reference
    loopdeck.use_reference(200e6)


def test_use_reference_moves_the_decks_and_the_trim_row(reference):
    reference(195e6)
    assert loopdeck.TREF == pytest.approx(1 / 195e6)
    assert loopdeck.FTARGET == pytest.approx(32 * 195e6)
    assert loopdeck.STEP == pytest.approx(1 / (32 * 195e6 * 50))
    assert loopdeck.TCLK == pytest.approx(2 / (32 * 195e6))
    table = loopdeck.read_table()
    band = 13
    assert loopdeck.ip_code(table, band) == min(15, max(0, table[1][0] + table[0][band][2]))
    reference(200e6)
    assert loopdeck.REF_CODE == 2 and loopdeck.TREF == pytest.approx(5e-9)


def test_use_reference_refuses_a_reference_without_a_trim_row(reference):
    with pytest.raises(loopdeck.BadTable):
        reference(210e6)


# --- the fit's ILFD runs where the ILFD pulls in slowly ----------------------------------------------------

class SlowPull(measure.Bench):
    """measure_ilfd on stand-in runs: the ILFD on band 6 divides only in runs longer than measure.LOCK_STOP (the
    second, long runs); every other band divides at once. run_rf records what it was asked to run."""

    def __init__(self, slow=True):
        self.m = {"vcm": 0.6, "chosen": {6.24e9: (6, 0.58, 0), 6.40e9: (4, 0.6, 2), 6.56e9: (2, 0.6, 4)},
                  "tied": {}}
        self.rows = {b: dict(vco_code=b, ilfd_code=b, ip_adj=0, inj_bias=0) for b in range(16)}
        self.vdd = 1.14
        self.corner = "stand-in"
        self.slow = 6 if slow else None
        self.asked = []

    def run_rf(self, title, runs):
        self.asked += [(name, values.get("_tstop")) for name, values in runs]

    def analyse_rf(self, name, locked=True, t_from=measure.RF_FROM):
        fi = 3.12e9
        if not locked:
            return dict(fi=fi, swing=0.3, cm=0.6)
        slow = (self.slow is not None and name.startswith((f"kvp_b{self.slow}_", f"lk_b{self.slow}_"))
                and not name.endswith("_long"))
        sign = 1 if name.endswith("_p") else -1
        fv = 6.24e9 + sign * 14e6
        psi = 0.30 + 0.01 * (sum(map(ord, name)) % 5)
        return dict(fi=fi if slow else fv / 2, fv=fv, divides=not slow, psi=psi, swing=0.3, cm=0.6)


def test_a_slow_band_runs_its_ilfd_runs_again_longer():
    bench = SlowPull()
    bench.measure_ilfd()
    long = [(n, t) for n, t in bench.asked if n.endswith("_long")]
    assert long and all(n.startswith(("kvp_b6_", "lk_b6_")) for n, _ in long)
    assert all(t == measure.PULL_STOP for _, t in long)
    assert 6 in bench.m["adler"]


def test_no_band_runs_again_when_every_band_divides():
    bench = SlowPull(slow=False)
    bench.measure_ilfd()
    assert not [n for n, _ in bench.asked if n.endswith("_long")]
