import subprocess

import pytest

from conftest import ROOT, require_tool
from yamp import spice
from yamp.benches import offset

BENCH = ROOT / "designs" / "strongarm" / "benches" / "offset.sp"
CHECK = ROOT / "tests" / "cases" / "trip_check.sp"
LAYOUT = ROOT / "build" / "gds" / "strongarm.gds"
EXTRACTED = ROOT / "build" / "extracted" / "strongarm.spice"
TYPICAL = spice.Corner("tt", 1.2, 27)
STEP_MV = 0.1


@pytest.fixture(scope="module")
def extracted(pdk_root):
    """The netlist signoff extracts from the layout that make test has just built."""
    signoff = require_tool("signoff")
    require_tool("ngspice")
    if not LAYOUT.is_file():
        pytest.fail(f"{LAYOUT.relative_to(ROOT)} is not built; run make layout first")
    done = subprocess.run([signoff, "extract", "signoff/strongarm.toml"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not EXTRACTED.is_file():
        pytest.fail(f"signoff extract failed:\n{done.stdout}\n{done.stderr}")
    return EXTRACTED


def last_sign(netlist, vin_mv, folder):
    deck = spice.bench_deck(CHECK, netlist, TYPICAL, {"cm": 0.6, "vin": vin_mv * 1e-3})
    return spice.values(spice.run(deck, folder))["last"]


# A plain transient just below and just above the searched trip point must decide
# opposite ways, which catches a search that is off by a step or runs the wrong way.
def test_plain_transients_straddle_the_searched_trip_point(extracted, tmp_path):
    text = spice.run(spice.bench_deck(BENCH, extracted, TYPICAL, {"cm": 0.6}), tmp_path / "search")
    found = offset.search(offset.read_record(text), TYPICAL.vdd)
    assert not found.inverted

    below = last_sign(extracted, found.offset_mv - STEP_MV, tmp_path / "below")
    above = last_sign(extracted, found.offset_mv + STEP_MV, tmp_path / "above")
    assert below < 0 < above, (f"trip point {found.offset_mv:.4f} mV: outp - outn is {below:.4g} V "
                               f"{STEP_MV} mV below it and {above:.4g} V {STEP_MV} mV above it")
