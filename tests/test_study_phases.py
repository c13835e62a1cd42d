import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, require_tool
from designs.strongarm.study import bounds, netlists, run
from yamp import spice
from yamp.benches import decide
from yamp.sizing import devices

CASES = ROOT / "tests" / "cases"
POINTS = CASES / "study_phases_points.toml"  # sizes of the study's first run
DATA = CASES / "study_devices.json"
DELAY_CORNER, ENERGY_CORNER = "ss_1v08_m40", "ff_1v32_125"
DELAY_CM, ENERGY_CM, LOW_CM = 0.6, 1.0, 0.45
JOBS = 2  # ngspice runs at once
EVALUATION_S = decide.EVALUATION_PS * 1e-12

# candidate: (point of the study's first run, bench)
PROBES = {
    "sa": ("sa_l26_n15", "study_phases_sa.sp"),
    "sa_comp": ("comp_strong", "study_phases_comp.sp"),
    "dt": ("dt", "study_phases_dt.sp"),
}
NAMES = {
    "sa": ("clock_s", "p_s", "out_s", "start_v", "decide_s", "qvdd", "qclk"),
    "sa_comp": ("clock_s", "y_s", "y_peak", "p_s", "out_s", "start_v", "decide_s", "qvdd", "qclk"),
    "dt": ("clock_s", "fp_s", "op_s", "start_v", "split_s", "decide_s", "qvdd", "qclk"),
}
MAY_FAIL = ("y_s",)  # Y stays under Vthn where the PMOS pair is under threshold
PLACEHOLDERS = ("VCM", "VTHN")

# Part 1's bands (the note "Reach study, part 1", Against a simulation), on model over simulation.
FIRST = (0.5, 2.0)
PHASE = (0.5, 2.0)
TOTAL = (0.75, 1.25)


class ProbeError(RuntimeError):
    """A probe run that can't be read or compared."""


# READING A RUN
def crossings(text, names, may_fail=()):
    """{name: value} of the bench's 'name = value' lines; a name in may_fail may be absent."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not values:
            if name in may_fail:
                continue
            raise ProbeError(f"{name} is not in the log")
        try:
            value = float(values[-1])
        except ValueError:
            raise ProbeError(f"{name} is not a number: {values[-1]!r}") from None
        if not math.isfinite(value):
            raise ProbeError(f"{name} is not finite: {values[-1]!r}")
        found[name] = value
    return found


def simulated(candidate, found):
    """{phase: s} of one decision, grouped as modelled() groups the model's phases."""
    try:
        clock = found["clock_s"]
        if candidate == "dt":
            return {"to fp": found["fp_s"] - clock, "op rises by Vthn": found["op_s"] - found["fp_s"],
                    "regeneration": found["split_s"] - found["op_s"],
                    "output inverter": found["decide_s"] - found["split_s"], "delay": found["decide_s"] - clock}
        return {"to P": found["p_s"] - clock, "outputs": found["out_s"] - found["p_s"],
                "regeneration": found["decide_s"] - found["out_s"], "delay": found["decide_s"] - clock}
    except KeyError as error:
        raise ProbeError(f"the {candidate} run has no {error.args[0]}") from None


def modelled(candidate, model):
    steps = model.phases_s
    if candidate == "dt":
        return {"to fp": steps["tail"] + steps["fp falls under Vthn"],
                "op rises by Vthn": steps["second stage ready"] + steps["op rises by Vthn"],
                "regeneration": steps["regeneration"], "output inverter": steps["output inverter"],
                "delay": model.delay_s}
    return {"to P": steps["tail"] + steps["P and Q fall by Vthn"], "outputs": steps["outputs fall by |Vthp|"],
            "regeneration": steps["regeneration"], "delay": model.delay_s}


def energy_j(found, vdd):
    """The decide bench's energy of one decision: VDD's charge over the period and the clock's while high."""
    return -(found["qvdd"] + found["qclk"]) * vdd


def ratio(model, simulation):
    if not simulation > 0 or not model >= 0:
        raise ProbeError(f"a ratio needs a positive simulation and a model of 0 or more, not {model!r} "
                         f"against {simulation!r}")
    return model / simulation


def holds(model, simulation, band):
    low, high = band
    return low < ratio(model, simulation) < high


# RUNS
def deck(candidate, cell, corner_name, cm, data):
    bench = (CASES / PROBES[candidate][1]).read_text()
    missing = [name for name in PLACEHOLDERS if name not in bench]
    if missing:
        raise ProbeError(f"{PROBES[candidate][1]} has no {', '.join(missing)} to replace")
    ops = data["corners"][corner_name]["ops"]
    text = spice.bench_deck(CASES / PROBES[candidate][1], cell, run.CORNERS[corner_name])
    return (text.replace("VCM", f"{cm:g}").replace("VTHN", f"{ops['latch_n']['vth']:.4f}")
            .replace("VTHP", f"{ops['latch_p']['vth']:.4f}"))


def probe(candidate, cell, corner_name, cm, data, folder):
    text = spice.run(deck(candidate, cell, corner_name, cm, data), folder, may_fail=MAY_FAIL)
    return crossings(text, NAMES[candidate], MAY_FAIL)


def table(title, candidate, model, found, energy=None):
    """Markdown rows, model against simulation, phase by phase; energy is (modelled J, simulated J)."""
    rows = [(f"{phase} (ps)", value, simulation, 1e12) for (phase, value), simulation in
            zip(modelled(candidate, model).items(), simulated(candidate, found).values())]
    if "y_s" in found:
        rise = found["y_s"] - found["clock_s"]
        rows.insert(0, ("Y rises by Vthn (ps)", model.marks_s["Y rises by Vthn"], rise, 1e12))
    if energy:
        rows.append(("energy (fJ)", *energy, 1e15))
    lines = [f"| {title} | model | simulation | ratio |", "| --- | --- | --- | --- |"]
    for name, value, simulation, scale in rows:
        lines.append(f"| {name} | {value * scale:.1f} | {simulation * scale:.1f} | {ratio(value, simulation):.3f} |")
    return "\n".join(lines)


@pytest.fixture(scope="module")
def data():
    return devices.load(DATA)


@pytest.fixture(scope="module")
def probes(pdk_root, data, tmp_path_factory):
    """{(candidate, corner, cm): crossings} of one +1 mV decision of each candidate without wiring."""
    require_tool("ngspice")
    folder = tmp_path_factory.mktemp("study_phases")
    points = {point.name: point for point in run.load_points(POINTS)}
    cells = {}
    for candidate, (name, _) in PROBES.items():
        cells[candidate] = folder / name / "cell.spice"
        cells[candidate].parent.mkdir()
        cells[candidate].write_text(run.cell(points[name]))
    jobs = [(candidate, corner, cm) for candidate in PROBES
            for corner, cm in ((DELAY_CORNER, DELAY_CM), (ENERGY_CORNER, ENERGY_CM))]
    jobs.append(("sa_comp", DELAY_CORNER, LOW_CM))

    def work(job):
        candidate, corner, cm = job
        return probe(candidate, cells[candidate], corner, cm, data, folder / PROBES[candidate][0] / f"{corner}_{cm:g}")

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = dict(zip(jobs, pool.map(work, jobs)))
    return found


@pytest.fixture(scope="module")
def models(data):
    points = {point.name: point for point in run.load_points(POINTS)}
    found = {}
    for candidate, (name, _) in PROBES.items():
        point = points[name]
        wiring = {node: 0.0 for node in netlists.nodes(point.candidate)}
        found[candidate] = bounds.model("sa_long" if candidate == "sa" else candidate, data, point.sizes, wiring)
    point = points[PROBES["sa_comp"][0]]
    found["sa_comp_low"] = bounds.model("sa_comp", data, point.sizes,
                                        {node: 0.0 for node in netlists.nodes("sa_comp")}, cm=LOW_CM)
    return found


@pytest.fixture(scope="module")
def comparison(models, probes):
    """{candidate: (modelled phases, simulated phases, (modelled J, simulated J))}, printed as tables."""
    found = {}
    for candidate in PROBES:
        model, slow = models[candidate], probes[(candidate, DELAY_CORNER, DELAY_CM)]
        energy = energy_j(probes[(candidate, ENERGY_CORNER, ENERGY_CM)], run.CORNERS[ENERGY_CORNER].vdd)
        print("\n" + table(f"{candidate} ({PROBES[candidate][0]})", candidate, model, slow, (model.total_j, energy)))
        found[candidate] = modelled(candidate, model), simulated(candidate, slow), (model.total_j, energy)
    low = probes[("sa_comp", DELAY_CORNER, LOW_CM)]
    print("\n" + table(f"sa_comp ({PROBES['sa_comp'][0]}) at {LOW_CM} V", "sa_comp", models["sa_comp_low"], low))
    return found


# AGAINST A SIMULATION
# Regeneration reads about a third short on every candidate. The latch of sa_l26_n15 alone,
# started 10 mV apart near 0.55 V, grew with a time constant of 121 ps against the model's
# 75 ps, which puts its differential capacitance near 44 fF against the model's 31 fF.
# The double tail's op and on rise together while fp falls and stall near 0.45 V, where its
# latch balances, so op reaches Vthn only by regenerating, and the output inverters switch on
# op's slew, not on their own RC. The complementary StrongARM draws 178 fJ from VDD during the
# evaluation at ff_1v32_125 where the model has 83 fJ (X and Y, and the losing output's dip),
# most of the rest being the pair's current carried through the latch while it regenerates.
DT_MISS = pytest.mark.xfail(reason="listed as yamp:miss:study_model_dt", strict=True)
COMP_ENERGY_MISS = pytest.mark.xfail(reason="listed as yamp:miss:study_model_sa_comp", strict=True)


@pytest.mark.parametrize("candidate", list(PROBES))
def test_first_phase_against_one_decision(candidate, comparison):
    model, simulation, _ = comparison[candidate]
    first = next(iter(model))
    assert holds(model[first], simulation[first], FIRST), (first, model[first], simulation[first])


@pytest.mark.parametrize("candidate, phase", [
    ("sa", "outputs"), ("sa", "regeneration"),
    ("sa_comp", "outputs"), ("sa_comp", "regeneration"),
    pytest.param("dt", "op rises by Vthn", marks=DT_MISS), ("dt", "regeneration"),
    pytest.param("dt", "output inverter", marks=DT_MISS),
])
def test_later_phase_against_one_decision(candidate, phase, comparison):
    model, simulation, _ = comparison[candidate]
    assert holds(model[phase], simulation[phase], PHASE), (model[phase], simulation[phase])


@pytest.mark.parametrize("candidate", ["sa", "sa_comp", pytest.param("dt", marks=DT_MISS)])
def test_delay_against_one_decision(candidate, comparison):
    model, simulation, _ = comparison[candidate]
    assert holds(model["delay"], simulation["delay"], TOTAL), (model["delay"], simulation["delay"])


@pytest.mark.parametrize("candidate", ["sa", pytest.param("sa_comp", marks=COMP_ENERGY_MISS), "dt"])
def test_energy_against_one_decision(candidate, comparison):
    _, _, (model, simulation) = comparison[candidate]
    assert holds(model, simulation, TOTAL), (model, simulation)


def test_second_path_rises_where_the_pmos_pair_decides(models, probes):
    # At 0.45 V the PMOS pair is over threshold, and Y crosses Vthn before P has fallen by Vthn.
    found = probes[("sa_comp", DELAY_CORNER, LOW_CM)]
    model = models["sa_comp_low"].marks_s["Y rises by Vthn"]
    assert "y_s" in found
    assert holds(model, found["y_s"] - found["clock_s"], PHASE), (model, found["y_s"] - found["clock_s"])


def test_second_path_stays_off_at_the_delay_point(models, probes, data):
    # At 0.6 V the PMOS pair sits under threshold: neither Y reaches Vthn within the evaluation.
    found = probes[("sa_comp", DELAY_CORNER, DELAY_CM)]
    vthn = data["corners"][DELAY_CORNER]["ops"]["latch_n"]["vth"]
    assert "y_s" not in found and found["y_peak"] < vthn, found
    assert models["sa_comp"].marks_s["Y rises by Vthn"] > EVALUATION_S


# THE BENCHES ON RAMPS
# tests/cases/study_phases_ramps.spice puts ramps of known crossing times on every node the
# benches read, at ss_1v08_m40 (VDD = 1.08 V), with VTHN = 0.5 V and VTHP = 0.4 V. The swapped
# copy exchanges outp with outn and op with on, so the lower output and the upper of op and on
# are picked in both orders.
RAMPS = CASES / "study_phases_ramps.spice"
HAND = {
    "clock_s": 3.015e-9,
    "p_s": 3.265e-9,  # P falls 0.5 V at 2 mV/ps
    "out_s": 3.315e-9,  # outn falls 0.4 V at 2 mV/ps from 100 ps
    "decide_s": 3.655e-9,  # outp - outn grows 1 mV/ps from 100 ps to 0.54 V
    "y_s": 3.515e-9,  # Y rises 0.5 V at 1 mV/ps
    "fp_s": 3.305e-9,  # fp falls 0.58 V at 2 mV/ps
    "op_s": 3.565e-9,  # op rises 0.5 V at 2 mV/ps from 300 ps
    "split_s": 3.855e-9,  # op - on grows 1 mV/ps from 300 ps to 0.54 V
}
HAND_START_V = {"sa": 0.2, "sa_comp": 0.2, "dt": 0.25}
HAND_ENERGY_J = (108e-6 * 2e-9 + 10e-15 * 1.08) * 1.08  # 10 kOhm over the period, 10 fF on clk


def swapped(text):
    pairs = {"outp": "outn", "outn": "outp", "op": "on", "on": "op"}
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line.startswith("v") and line.split()[1] in pairs:
            words = line.split()
            words[1] = pairs[words[1]]
            lines[index] = " ".join(words)
    return "\n".join(lines)


@pytest.fixture(scope="module")
def ramp_runs(pdk_root, tmp_path_factory):
    require_tool("ngspice")
    folder = tmp_path_factory.mktemp("study_ramps")
    cells = {"plain": folder / "plain.spice", "swapped": folder / "swapped.spice"}
    cells["plain"].write_text(RAMPS.read_text())
    cells["swapped"].write_text(swapped(RAMPS.read_text()))
    assert cells["swapped"].read_text() != cells["plain"].read_text()
    data = {"corners": {DELAY_CORNER: {"ops": {"latch_n": {"vth": 0.5}, "latch_p": {"vth": 0.4}}}}}
    jobs = [(candidate, order) for candidate in PROBES for order in cells]

    def work(job):
        candidate, order = job
        return probe(candidate, cells[order], DELAY_CORNER, DELAY_CM, data, folder / f"{candidate}_{order}")

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip(jobs, pool.map(work, jobs)))


@pytest.mark.parametrize("order", ["plain", "swapped"])
@pytest.mark.parametrize("candidate", list(PROBES))
def test_benches_read_the_ramps_by_hand(candidate, order, ramp_runs):
    found = ramp_runs[(candidate, order)]
    for name in NAMES[candidate]:
        if name in HAND:
            assert found[name] == pytest.approx(HAND[name], abs=0.5e-12), name
    assert found["start_v"] == pytest.approx(HAND_START_V[candidate], abs=2e-3)
    assert energy_j(found, 1.08) == pytest.approx(HAND_ENERGY_J, rel=2e-3)
    if candidate == "sa_comp":
        assert found["y_peak"] == pytest.approx(0.8, abs=1e-3)


def test_ramps_give_the_phases_by_hand(ramp_runs):
    sa = simulated("sa", ramp_runs[("sa", "plain")])
    assert sa["to P"] == pytest.approx(250e-12, abs=0.5e-12)
    assert sa["outputs"] == pytest.approx(50e-12, abs=0.5e-12)
    assert sa["regeneration"] == pytest.approx(340e-12, abs=0.5e-12)
    dt = simulated("dt", ramp_runs[("dt", "swapped")])
    assert dt["op rises by Vthn"] == pytest.approx(260e-12, abs=0.5e-12)
    assert dt["regeneration"] == pytest.approx(290e-12, abs=0.5e-12)
    assert dt["output inverter"] == pytest.approx(-200e-12, abs=0.5e-12)


# READING AND COMPARING
def test_a_missing_crossing_fails():
    text = "clock_s = 3.0e-09\np_s = 3.1e-09\n"
    with pytest.raises(ProbeError, match="out_s is not in the log"):
        crossings(text, NAMES["sa"])
    found = crossings("y_peak = 0.1\n", ("y_s", "y_peak"), may_fail=("y_s",))
    assert found == {"y_peak": 0.1}


@pytest.mark.parametrize("value", ["garbled", "nan"])
def test_a_garbled_crossing_fails(value):
    with pytest.raises(ProbeError, match="p_s is not"):
        crossings(f"p_s = {value}\n", ("p_s",))


def test_a_run_without_a_phase_end_fails():
    with pytest.raises(ProbeError, match="the dt run has no split_s"):
        simulated("dt", {"clock_s": 0.0, "fp_s": 1.0, "op_s": 2.0, "decide_s": 3.0})


def test_a_bench_without_its_placeholders_fails(tmp_path, monkeypatch):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\nvinp inp 0 0.6\n.end\n")
    monkeypatch.setitem(PROBES, "sa", ("sa_l26_n15", str(bench)))
    with pytest.raises(ProbeError, match="has no VCM, VTHN"):
        deck("sa", tmp_path / "cell.spice", DELAY_CORNER, DELAY_CM, {})


@pytest.mark.parametrize("model, band, held", [
    (0.7501, TOTAL, True), (0.7499, TOTAL, False), (1.2499, TOTAL, True), (1.2501, TOTAL, False),
    (0.5001, PHASE, True), (0.4999, PHASE, False), (1.9999, PHASE, True), (2.0001, PHASE, False),
])
def test_bands_just_past_each_limit(model, band, held):
    assert holds(model * 1e-10, 1e-10, band) is held


def test_a_ratio_without_a_simulated_figure_fails():
    with pytest.raises(ProbeError, match="positive simulation"):
        ratio(1e-10, 0.0)
    with pytest.raises(ProbeError, match="positive simulation"):
        ratio(-1e-10, 1e-10)
