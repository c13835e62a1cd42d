import importlib.util
import subprocess

import pytest

# Each latch pair drawn with its two rows alike (AB over AB) keeps an antisymmetric pattern,
# so the block still places and routes, and only the centroid check can see it. The last
# case draws the NMOS latch AB over AB and the PMOS latch BA over BA, whose shifts would
# partly cancel if the gates of both kinds on outp and outn were taken together.


def rows_alike(module):
    return lambda units: [module.pair_rows(units)[0]] * 2


def rows_alike_reversed(module):
    return lambda units: [module.pair_rows(units)[1]] * 2


SWAPS = {
    "shipped": {},
    "latch_n": {"latch_rows": rows_alike},
    "latch_p": {"latch_p_rows": rows_alike},
    "both": {"latch_rows": rows_alike, "latch_p_rows": rows_alike_reversed},
}


@pytest.fixture(scope="module", params=list(SWAPS))
def checked(request, root, tmp_path_factory):
    """make check-centroid on the block built with the case's row rules."""
    spec = importlib.util.spec_from_file_location("strongarm_layout", root / "designs" / "strongarm" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, rule in SWAPS[request.param].items():
        setattr(module, name, rule(module))
    output = tmp_path_factory.mktemp("layout") / "strongarm.gds"
    module.build(output=str(output))
    result = subprocess.run(["make", "--no-print-directory", "-s", "check-centroid", f"GDS={output}"],
                            cwd=root, capture_output=True, text=True)
    return request.param, result


def test_make_check_judges_every_pair(checked):
    case, result = checked
    for pair in ("input", "latch_n", "latch_p", "reset_pq", "reset_out"):
        assert f"\n{pair}: dx = " in result.stdout, f"make check-centroid did not judge {pair}"


def test_only_the_swapped_latch_pairs_fail(checked):
    case, result = checked
    failing = {"shipped": [], "latch_n": ["latch_n"], "latch_p": ["latch_p"], "both": ["latch_n", "latch_p"]}[case]
    for pair in ("input", "latch_n", "latch_p", "reset_pq", "reset_out"):
        verdict = f"FAIL {pair}: " if pair in failing else f"{pair}: within 5 nm"
        assert verdict in result.stdout, result.stdout
    if failing:
        assert result.returncode != 0
        assert f"CENTROID FAIL: {', '.join(failing)}" in result.stdout
    else:
        assert result.returncode == 0, result.stdout + result.stderr
        assert "CENTROID PASS: 5 pairs within 5 nm" in result.stdout
