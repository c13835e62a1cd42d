import os
import subprocess
import sys

import pytest

from conftest import ROOT, require_tool, wrapped_netlist
from yamp import spice

BENCH = ROOT / "designs" / "strongarm" / "benches" / "offset.sp"
COMMITTED = ROOT / "designs" / "strongarm" / "strongarm.spice"
CASES = ROOT / "tests" / "cases"
TYPICAL = spice.Corner("tt", 1.2, 27)


@pytest.fixture
def ngspice(pdk_root):
    return require_tool("ngspice")


# HELPERS
def planted_netlist(folder, swapped=False):
    wrapper = (CASES / "planted_offset.spice").read_text()
    if swapped:
        ports = ".subckt strongarm clk inp inn "
        assert wrapper.count(ports) == 1
        wrapper = wrapper.replace(ports, ".subckt strongarm clk inn inp ")
    return wrapped_netlist(folder, wrapper)


def run_post(folder):
    """The bench's post as signoff runs it, on the run.log in folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{TYPICAL.vdd:g}")
    return subprocess.run([sys.executable, "-m", "yamp.benches.offset"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def planted_run(tmp_path, planted_mv, swapped=False):
    netlist = planted_netlist(tmp_path / "netlist", swapped)
    deck = spice.bench_deck(BENCH, netlist, TYPICAL, {"cm": 0.6, "planted": planted_mv * 1e-3})
    folder = tmp_path / "run"
    spice.run(deck, folder)
    return run_post(folder)


# DECK
def test_bench_deck_needs_the_bench(tmp_path):
    with pytest.raises(spice.SpiceError, match="absent.sp is not there"):
        spice.bench_deck(tmp_path / "absent.sp", COMMITTED, TYPICAL)


def test_bench_deck_needs_the_netlist(tmp_path):
    with pytest.raises(spice.SpiceError, match="absent.spice is not there"):
        spice.bench_deck(BENCH, tmp_path / "absent.spice", TYPICAL)


def test_bench_deck_params_come_last(pdk_root):
    lines = spice.bench_deck(BENCH, COMMITTED, TYPICAL, {"cm": 0.45}).split("\n")
    assert lines[0] == BENCH.read_text().split("\n")[0]
    assert f'.include "{COMMITTED}"' in lines
    assert lines.index(".param cm = 0.6") < lines.index(".param cm=0.45")
    assert lines[-3:] == [".param cm=0.45", ".end", ""]
    assert lines.count(".end") == 1


# RUNS
def test_run_reads_a_good_deck(tmp_path, ngspice):
    folder = tmp_path / "divider"
    text = spice.run((CASES / "divider.sp").read_text(), folder)
    assert spice.values(text)["half"] == pytest.approx(0.6, abs=1e-3)
    assert (folder / "run.log").read_text() == text
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().split("\n")


@pytest.mark.parametrize(
    ("old", "new", "message"),
    [
        ("find v(b)", "find v(nosuch)", "no such vector"),
        ("c1 b 0 1p", "m1 b a 0 0 nokit_nmos w=1u l=1u", "could not find a valid modelname"),
        ("at=0.5n", "at=5n", "out of interval"),
    ],
)
def test_run_refuses_a_broken_deck(tmp_path, ngspice, old, new, message):
    deck = (CASES / "divider.sp").read_text()
    assert old in deck
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(deck.replace(old, new), tmp_path / "broken")


# VALUES
def test_values_reads_name_number_lines():
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "diff01              =  -1.200000e+00",
        "VID13 = 4.8828e-05",
        "half=.6",
        " meas tran diff04 find diff at=7.985n failed!",
        "vid05 = abc",
        "diff03 = nan",
        "No. of Data Rows : 1315",
        "tail = 1 2",
        "half = 0.7",
    ])
    assert spice.values(text) == {"diff01": -1.2, "vid13": 4.8828e-05, "half": 0.7}


def test_values_refuses_an_infinite_number():
    with pytest.raises(spice.SpiceError, match="big is not finite"):
        spice.values("big = 1e999")


# PLANTED OFFSET
# The committed cell turns within 0.1 mV of zero at tt, so the figure of a planted shift is
# held to 0.15 mV of it.
def figure(result):
    assert result.returncode == 0, result.stderr
    return spice.values(result.stdout)["offset_mv"]


@pytest.mark.parametrize("planted_mv", [3.0, -3.0])
def test_planted_offset_found(tmp_path, ngspice, planted_mv):
    result = planted_run(tmp_path, planted_mv)
    assert figure(result) == pytest.approx(planted_mv, abs=0.15)
    assert "opposite sense" not in result.stdout


def test_swapped_inputs_give_the_opposite_sign(tmp_path, ngspice):
    result = planted_run(tmp_path, 3.0, swapped=True)
    assert figure(result) == pytest.approx(-3.0, abs=0.15)
    assert "opposite sense" in result.stdout  # the swapped inputs leave outp below outn at +50 mV


def test_planted_offset_beyond_the_bound_gives_no_figure(tmp_path, ngspice):
    result = planted_run(tmp_path, 80.0)
    assert result.returncode == 1
    assert "offset_mv" not in result.stdout
    assert "-50 mV and +50 mV both decide negative" in result.stderr
