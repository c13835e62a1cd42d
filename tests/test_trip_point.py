from conftest import ROOT
from yamp import spice
from yamp.benches import offset

BENCH = ROOT / "designs" / "strongarm" / "benches" / "offset.sp"
CHECK = ROOT / "tests" / "cases" / "trip_check.sp"
TYPICAL = spice.Corner("tt", 1.2, 27)
STEP_MV = 0.1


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
