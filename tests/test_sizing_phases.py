import math
import re

import pytest

from designs.strongarm.sizing import phases, strongarm
from yamp import spice
from yamp.sizing import devices

CASES = "tests/cases/phases"
WIRES = {"p": 2e-15, "out": 3e-15, "tail": 4e-15, "clk": 5e-15}


def operating_point(**values):
    base = {"id_per_um": 10e-6, "gm_id": 10.0, "cdd_per_um": 1e-15, "cgg_per_um": 2e-15, "vth": 0.4,
            "gds_per_um": 1e-6, "s_l": 1.0, "s_w": 1.0}
    return base | values


def corner():
    ops = {role: operating_point() for role in ("input", "latch_n", "latch_p", "tail", "reset_p")}
    ops["tail"] = operating_point(id_per_um=100e-6)
    return {"vdd": 1.0, "temp": 27, "ops": ops, "avt": {"lv_nmos": 3.5e-3, "lv_pmos": 2.2e-3}}


def sizes(finger=1.0):
    finger_w = {name: finger for name in strongarm.ROLES}
    units = {name: 1 for name in strongarm.ROLES}
    return finger_w, units


# HAND CALCULATIONS
def test_capacitances_by_hand():
    finger_w, units = sizes()
    caps = phases.capacitances(corner(), finger_w, units, WIRES)
    # Every device is 2 um: P has three drains, an output three drains, two gates and the load.
    assert caps["p"] == pytest.approx(3 * 2e-15 + 2e-15)
    assert caps["out"] == pytest.approx(3 * 2e-15 + 2 * 4e-15 + 5e-15 + 3e-15)
    assert caps["tail"] == pytest.approx(2 * 2 * (1e-15 + 1e-15) + 2e-15 + 4e-15)
    assert caps["clk"] == pytest.approx(5 * 4e-15 + 5e-15)


def test_delay_phases_by_hand():
    finger_w, units = sizes()
    data = corner()
    timing = phases.delay(data, finger_w, units, WIRES, cm=0.6, vin=1e-3)
    current, tail_v = phases.evaluation_current(data, finger_w, units, 0.6)

    # The tail node sits where the pair's current meets the tail's.
    conductance = 100e-6 * 2 / phases.TAIL_VDS
    assert 2 * current == pytest.approx(conductance * tail_v, rel=1e-6)
    assert current == pytest.approx(20e-6 * math.exp(10 * -tail_v), rel=1e-6)

    assert timing.pq_s == pytest.approx(8e-15 * 0.4 / current)
    assert timing.output_s == pytest.approx(22e-15 * 0.4 / current)
    gm = 2 * 10 * 10e-6 * 2
    assert timing.tau_s == pytest.approx(22e-15 / gm)
    assert timing.start_v == pytest.approx(1e-3 * 10 * 0.8)
    assert timing.regeneration_s == pytest.approx(22e-15 / gm * math.log(0.5 / 8e-3))
    assert timing.total_s == pytest.approx(timing.tail_s + timing.pq_s + timing.output_s + timing.regeneration_s)


def test_energy_by_hand():
    finger_w, units = sizes()
    spent = phases.energy(corner(), finger_w, units, WIRES, cm=1.0)
    assert spent.parts_j["P and Q"] == pytest.approx(2 * 8e-15)
    assert spent.parts_j["outputs"] == pytest.approx(22e-15 * 1.4)
    assert spent.parts_j["tail"] == pytest.approx(14e-15 * 0.6)
    assert spent.parts_j["clock"] == pytest.approx(25e-15)


def test_wider_input_is_faster_to_pull_p():
    finger_w, units = sizes()
    narrow = phases.delay(corner(), finger_w, units, {key: 0.0 for key in WIRES})
    finger_w["M1"] = finger_w["M2"] = 4.0
    wide = phases.delay(corner(), finger_w, units, {key: 0.0 for key in WIRES})
    assert wide.current_a > narrow.current_a


# WIRING
def test_wiring_sums_every_capacitor_on_both_nets():
    text = "\n".join([
        "* extracted", "X0 a b c d sg13_lv_nmos w=1u l=0.13u",
        "C0 p__a1 vss 1f", "C1 q__b2 vss 3f", "C2 p__a3 q__b4 0.5f",
        "Cw3 outp__x outn__y 2e-15", "C4 tail__t clk__c 1f", "C5 clk__c vss 4f",
    ])
    wires = phases.wiring(text)
    assert wires["p"] == pytest.approx((1.5e-15 + 3.5e-15) / 2)
    assert wires["out"] == pytest.approx(2e-15)
    assert wires["tail"] == pytest.approx(1e-15)
    assert wires["clk"] == pytest.approx(5e-15)


@pytest.mark.parametrize("line, message", [
    ("C9 p__a vss", "not a two-terminal capacitor"),
    ("C9 p__a vss lots", "no capacitance"),
    ("C9 p__a vss -1f", "no capacitance"),
])
def test_garbled_capacitor_fails(line, message):
    text = "\n".join(["C0 p__a vss 1f", "C1 q vss 1f", "C2 outp outn 1f", "C3 tail clk 1f", line])
    with pytest.raises(phases.PhaseError, match=message):
        phases.wiring(text)


def test_missing_net_fails():
    with pytest.raises(phases.PhaseError, match="no wiring capacitance on tail"):
        phases.wiring("C0 p q 1f\nC1 outp outn 1f\nC2 clk vss 1f\n")


def test_missing_device_data_fails():
    data = corner()
    del data["ops"]["latch_p"]["gm_id"]
    finger_w, units = sizes()
    with pytest.raises(phases.PhaseError, match="lacks"):
        phases.delay(data, finger_w, units, WIRES)
    data = corner()
    data["ops"]["input"]["vth"] = float("nan")
    with pytest.raises(phases.PhaseError, match="not a number"):
        phases.energy(data, finger_w, units, WIRES)


def test_negative_wiring_fails():
    finger_w, units = sizes()
    with pytest.raises(phases.PhaseError, match="capacitance of 0 or more"):
        phases.capacitances(corner(), finger_w, units, WIRES | {"out": -1e-15})


# SEARCH
def candidate(delay_ps, energy_fj, offset_mv=3.0, name=1.0):
    groups = (("tail", (name, 2)),)
    return phases.Candidate(groups, delay_ps * 1e-12, energy_fj * 1e-15, offset_mv, "regeneration")


def test_front_and_least_delay_in_both_orders():
    pool = [candidate(500, 200, name=1.0), candidate(400, 300, name=2.0), candidate(450, 400, name=3.0),
            candidate(300, 150.01, name=4.0), candidate(600, 149.99, name=5.0), candidate(550, 150, name=6.0)]
    for order in (pool, pool[::-1]):
        assert [item.groups[0][1][0] for item in phases.front(order)] == [5.0, 6.0, 4.0]
        assert phases.least_delay(order, 150e-15).groups[0][1][0] == 6.0
        assert phases.least_delay(order, 150e-15, offset_limit_mv=2.9) is None


def test_least_delay_tie_goes_to_lower_energy():
    pool = [candidate(400, 140, name=1.0), candidate(400, 120, name=2.0)]
    for order in (pool, pool[::-1]):
        assert phases.least_delay(order, 150e-15).groups[0][1][0] == 2.0


def test_spread_keeps_both_ends():
    pool = [candidate(1000 - index, 100 + index, name=float(index)) for index in range(10)]
    picked = phases.spread(pool[::-1], 3)
    assert [item.groups[0][1][0] for item in picked] == [0.0, 4.0, 9.0] or \
        [item.groups[0][1][0] for item in picked] == [0.0, 5.0, 9.0]
    with pytest.raises(phases.PhaseError):
        phases.spread(pool, 0)


def test_grid_must_name_every_group():
    with pytest.raises(phases.PhaseError, match="exactly the groups"):
        phases.search({"corners": {}, "mismatch": {}}, WIRES, grid={"input": [(1.0, 2)]})


# AGAINST A SIMULATION
# One decision of the extracted block, its crossings read at the thresholds the model uses.
def crossings(extracted, tmp_path, corner_name, cm, data, root):
    values = data["corners"][corner_name]
    sizing_corner = devices.SIZING_CORNERS[corner_name]
    vdd = sizing_corner.vdd
    deck = spice.bench_deck(root / CASES / "phases.sp", extracted, sizing_corner)
    deck = (deck.replace("VCM", f"{cm}").replace("VTHN", f"{values['ops']['latch_n']['vth']:.4f}")
            .replace("VTHP", f"{abs(values['ops']['latch_p']['vth']):.4f}"))
    text = spice.run(deck, tmp_path / corner_name)
    found = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", text, re.M)}
    for name in ("clock_s", "p_s", "out_s", "decide_s", "qvdd", "qclk"):
        assert name in found, f"{name} is not in the log"
    return found, vdd


@pytest.fixture(scope="module")
def one_decision(extracted, tmp_path_factory, root):
    data = devices.load(root / "build" / "sizing" / "devices.json")
    finger_w, units = phases.read_sizes(root / "designs" / "strongarm" / "sizes.toml")
    wires = phases.wiring(extracted.read_text())
    folder = tmp_path_factory.mktemp("phases")
    slow, _ = crossings(extracted, folder, "ss_1v08_m40", 0.6, data, root)
    fast, vdd = crossings(extracted, folder, "ff_1v32_125", 1.0, data, root)
    model = phases.delay(data["corners"]["ss_1v08_m40"], finger_w, units, wires)
    simulated = {
        "to P": slow["p_s"] - slow["clock_s"],
        "outputs": slow["out_s"] - slow["p_s"],
        "regeneration": slow["decide_s"] - slow["out_s"],
        "total": slow["decide_s"] - slow["clock_s"],
    }
    modelled = {"to P": model.tail_s + model.pq_s, "outputs": model.output_s,
                "regeneration": model.regeneration_s, "total": model.total_s}
    print({phase: (f"{modelled[phase] * 1e12:.1f} ps", f"{simulated[phase] * 1e12:.1f} ps") for phase in modelled})
    energy = {"simulated": -(fast["qvdd"] + fast["qclk"]) * vdd,
              "modelled": phases.energy(data["corners"]["ff_1v32_125"], finger_w, units, wires).total_j}
    print(f"energy {energy['modelled'] * 1e15:.1f} fJ against {energy['simulated'] * 1e15:.1f} fJ")
    return modelled, simulated, energy


# Part 1's model holds the plain StrongARM at 0.13 um; the block is now the complementary one
# with its input and latch NMOS at 0.26 um.
@pytest.mark.xfail(reason="listed as yamp:miss:phase_model_comp", strict=True)
def test_model_delay_and_energy_against_one_decision(one_decision):
    modelled, simulated, energy = one_decision
    assert 0.5 < modelled["to P"] / simulated["to P"] < 2
    assert 0.75 < modelled["total"] / simulated["total"] < 1.25
    assert 0.75 < energy["modelled"] / energy["simulated"] < 1.25


# The outputs' fall and regeneration overlap in the block, since the NMOS latch already
# regenerates while the outputs fall. On the reach study's point m02 (not adopted) the model
# put 0.48 of the outputs' phase and 1.39 of regeneration, while their sum held.
def test_model_latch_phases_against_one_decision(one_decision):
    modelled, simulated, _ = one_decision
    for phase in ("outputs", "regeneration"):
        assert 0.5 < modelled[phase] / simulated[phase] < 2, phase


def test_candidates_file_holds_the_anchors_and_no_narrow_reset(tmp_path, root):
    out = tmp_path / "points.toml"
    assert phases.main(["candidates", "--data", str(root / "build" / "sizing" / "devices.json"),
                        "--count", "4", "--out", str(out)]) == 0
    import tomllib
    text = out.read_text()
    assert text.startswith("# Generated by designs.strongarm.sizing.phases")
    points = tomllib.loads(text)["point"]
    assert [point["name"] for point in points][:2] == ["first_cut", "sizing"]
    assert len({point["name"] for point in points}) == len(points)
    assert all(point[group][0] >= phases.LEAST_RESET for point in points[2:] for group in ("reset_pq", "reset_out"))


def test_candidates_fail_on_missing_device_data(tmp_path, capsys):
    out = tmp_path / "points.toml"
    assert phases.main(["candidates", "--data", str(tmp_path / "absent.json"), "--out", str(out)]) == 1
    assert "phases: error" in capsys.readouterr().err
    assert not out.exists()
