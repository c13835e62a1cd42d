import math
import statistics

import pytest

from conftest import ROOT, require_tool
from designs.strongarm.study import offset_probe

NETLIST = ROOT / "designs" / "strongarm" / "strongarm.spice"


def test_rms_and_seeds_by_hand():
    assert offset_probe.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    assert list(offset_probe.seeds("3-6")) == [3, 4, 5, 6]
    assert list(offset_probe.seeds("7")) == [7]
    with pytest.raises(ValueError):
        offset_probe.seeds("one-two")


def test_masked_netlist_keeps_mismatch_on_the_kept_group_only(tmp_path):
    path, switched = offset_probe.masked_netlist(NETLIST, ["input"], tmp_path)
    lines = [line for line in path.read_text().split("\n") if line.startswith("XM")]
    kept = [line for line in lines if not line.endswith(" mm_ok=0")]
    assert kept and all(line.startswith(("XM1_", "XM2_")) for line in kept)
    assert switched == len(lines) - len(kept)


def test_masked_netlist_without_schematic_names_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt strongarm clk inp inn outp outn vdd vss\nX1 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(offset_probe.ProbeError, match="0 instances to keep"):
        offset_probe.masked_netlist(netlist, ["input"], tmp_path / "out")


# The threshold term alone on 40 copies of a 4 um by 1 um pair at tt, against the kit's
# 3.9 mV um: sqrt(2) * 3.9 / sqrt(4) = 2.76 mV. Forty copies estimate a sigma to about 11%.
def test_pair_threshold_term_against_the_kit(tmp_path):
    require_tool("ngspice")
    offsets = offset_probe.pair("tt", "lv_nmos", "delvto", 1, 40, 1, 4.0, 1.0, 0.6, 0.0, 0.6, tmp_path)
    sigma = statistics.pstdev(offsets)
    assert abs(math.log(sigma / 2.76)) < math.log(1.35), f"{sigma:.3f} mV against 2.76 mV"
