import math
import statistics
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from yamp import spice
from yamp.benches import offset

BENCH = ROOT / "designs" / "strongarm" / "benches" / "offset.sp"
SIZES = ROOT / "designs" / "strongarm" / "sizes.toml"
FAST = spice.Corner("ff", 1.32, 125)
SAMPLES = 24  # seeds 1 to 24; the sigma of 24 samples is known to about 15%
RATIO = 1.4  # a factor of 2, or a latch term left undivided by the gain, falls outside


def sample(netlist, seed, folder):
    deck = spice.bench_deck(BENCH, netlist, FAST, {"cm": 0.6}, seed=seed)
    return offset.search(offset.read_record(spice.run(deck, folder / f"seed{seed}")), FAST.vdd).offset_mv


# The sizing's offset relation at the corner where gm/Id is lowest, held against the
# extracted block's own Monte Carlo (design review R7). On the reach study's adopted point
# the 24 samples read 2.32 mV against 3.50 mV predicted, so the case is a listed miss.
@pytest.mark.xfail(reason="listed as yamp:miss:offset_prediction", strict=True)
def test_predicted_offset_sigma_at_ff_1v32_125(extracted, tmp_path):
    with open(SIZES, "rb") as handle:
        predicted = tomllib.load(handle)["prediction"]["ff_1v32_125"]["offset_sigma_mv"]
    with ThreadPoolExecutor(max_workers=min(4, spice.workers())) as pool:
        offsets = list(pool.map(lambda seed: sample(extracted, seed, tmp_path), range(1, SAMPLES + 1)))
    measured = statistics.stdev(offsets)
    print(f"ff_1v32_125: predicted {predicted:.2f} mV, measured {measured:.2f} mV over {SAMPLES} samples")
    assert abs(math.log(measured / predicted)) <= math.log(RATIO), (
        f"predicted {predicted:.2f} mV, measured {measured:.2f} mV over {SAMPLES} samples")
