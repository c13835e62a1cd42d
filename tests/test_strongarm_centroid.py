import importlib.util
import subprocess
from types import SimpleNamespace

import pytest

from yamp import primitives

# Each latch pair drawn with its two rows alike keeps an antisymmetric pattern, so the block
# still places and routes, and only the centroid check can see it. The last case draws the
# NMOS latch with both rows as its first and the PMOS latch with both rows as its second,
# whose shifts would partly cancel if the gates of both kinds on outp and outn were taken together.
PAIRS = ("input", "latch_n", "latch_p", "pinput", "reset_pq", "reset_out", "preset", "assist")
SWAPS = {
    "shipped": {},
    "latch_n": {"latch_n": 0},
    "latch_p": {"latch_p": 0},
    "both": {"latch_n": 0, "latch_p": 1},
}


def rows_alike(swaps):
    """centred_pair with both rows of the named blocks drawn as their row 0 or row 1."""
    def centred_pair(layout, name, units, unit_a, unit_b, nets_a, nets_b, centre, dummy_net, ends=(None, None),
                     dummies=False):
        half = units // 2
        rows = ["A" * half + "C" + "B" * half, "B" * half + "C" + "A" * half]
        if name in swaps:
            rows = [rows[swaps[name]]] * 2
        units_by_letter = {"A": unit_a, "B": unit_b, "C": centre[0]}
        nets = {"A": nets_a, "B": nets_b, "C": centre[1]}
        roles = {"A": "A", "B": "B", "C": "C"}
        pairs = [("A", "B")]
        for index, (entry, (left, right)) in enumerate(zip(ends, ("EF", "GH"))):
            if entry is not None:
                units_by_letter[left], units_by_letter[right], nets[left], nets[right] = entry
                roles[left], roles[right] = f"left{index}", f"right{index}"
                pairs.append((left, right))
                rows[index] = left + rows[index] + right
        block = primitives.device_rows(layout, name, rows, units_by_letter, nets, dummy_net, mirror_pairs=pairs)
        return block, roles

    return SimpleNamespace(centred_pair=centred_pair)


@pytest.fixture(scope="module", params=list(SWAPS))
def checked(request, root, tmp_path_factory):
    """make check-centroid on the block built with the case's row rules."""
    spec = importlib.util.spec_from_file_location("strongarm_layout", root / "designs" / "strongarm" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if SWAPS[request.param]:
        module.primitives = rows_alike(SWAPS[request.param])
    output = tmp_path_factory.mktemp("layout") / "strongarm.gds"
    module.build(output=str(output))
    result = subprocess.run(["make", "--no-print-directory", "-s", "check-centroid", f"GDS={output}"],
                            cwd=root, capture_output=True, text=True)
    return request.param, result


def test_make_check_judges_every_pair(checked):
    case, result = checked
    for pair in PAIRS:
        assert f"\n{pair}: dx = " in result.stdout, f"make check-centroid did not judge {pair}"


def test_only_the_swapped_latch_pairs_fail(checked):
    case, result = checked
    failing = {"shipped": [], "latch_n": ["latch_n"], "latch_p": ["latch_p"], "both": ["latch_n", "latch_p"]}[case]
    for pair in PAIRS:
        verdict = f"FAIL {pair}: " if pair in failing else f"{pair}: within 5 nm"
        assert verdict in result.stdout, result.stdout
    if failing:
        assert result.returncode != 0
        assert f"CENTROID FAIL: {', '.join(failing)}" in result.stdout
    else:
        assert result.returncode == 0, result.stdout + result.stderr
        assert "CENTROID PASS: 8 pairs within 5 nm" in result.stdout
