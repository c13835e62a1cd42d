import copy
import math
import re

import pytest

from designs.strongarm.sizing import phases
from designs.strongarm.study import bounds, netlists
from yamp.sizing import devices

CASES = "tests/cases"
MISMATCH = {
    "lv_nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 0.004, "dl": 0.002},
    "lv_pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 0.004, "dl": 0.002},
}


def figures(**values):
    base = {"id_per_um": 10e-6, "gm_id": 10.0, "gds_per_um": 1e-6, "cgg_per_um": 2e-15, "cdd_per_um": 1e-15,
            "vth": 0.4, "s_l": 1.0, "s_w": 1.0}
    return base | values


def synthetic(avt_n=3.5e-3, avt_p=1.75e-3):
    """Every op and ladder rung alike, except that current and gds fall as 1/L."""
    corners = {}
    for name, corner in devices.SIZING_CORNERS.items():
        ladder = {flavour: {devices.length_key(length): figures(id_per_um=10e-6 * 0.13 / length,
                                                                gds_per_um=1e-6 * 0.13 / length)
                            for length in devices.LADDER} for flavour in devices.FLAVOURS}
        corners[name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                         "ops": {role: figures() for role in devices.OPS}, "ladder": ladder,
                         "avt": {"lv_nmos": avt_n, "lv_pmos": avt_p},
                         "pair_sigma": {"lv_nmos": 2e-3, "lv_pmos": 1e-3}, "pairs": 200}
    return devices.validate({"generator": devices.GENERATOR, "corners": corners, "mismatch": copy.deepcopy(MISMATCH)})


@pytest.fixture(scope="module")
def kit_data(root):
    return devices.load(root / CASES / "study_devices.json")


# DELAY FLOORS BY HAND
# At ss_1v08_m40 the synthetic pair carries 10 uA/um * exp(0.1/V * 0.54 V) = 10.555 uA/um with
# its drain at VDD. The latch's tau is 3 fF / 100 uS = 30 ps, and q/kT at 233.15 K is 49.773/V.
def test_strongarm_floor_by_hand():
    floor = bounds.delay_floor("sa", synthetic(), 0.6)
    # P falls by 0.4 V: 1 fF * 0.4 V / 10.555 uA = 37.90 ps. The imprint is 1 mV * 49.773 * 0.8 V
    # = 39.82 mV, and ln(540 / 39.82) = 2.6072 time constants take 78.22 ps.
    assert floor.phases["P and Q fall by Vthn"] == pytest.approx(37.90e-12, rel=1e-3)
    assert floor.phases["regeneration"] == pytest.approx(78.22e-12, rel=1e-3)
    assert floor.total_s == pytest.approx(116.12e-12, rel=1e-3)
    assert floor.binding == "regeneration"


def test_double_tail_floor_by_hand():
    # fp falls by 1.08 - 0.4 V: 1 fF * 0.68 V / 10.555 uA = 64.43 ps. Two stages at q/kT reach
    # 1 mV * 49.773^2 * 0.68 V * 0.4 V = 674 mV, past VDD/2, so no regeneration time is left.
    floor = bounds.delay_floor("dt", synthetic(), 0.6)
    assert floor.total_s == pytest.approx(64.43e-12, rel=1e-3)
    assert floor.phases["regeneration"] == 0.0
    assert floor.binding == "fp falls under Vthn"


def test_pmos_strongarm_floor_by_hand():
    # VSG = 0.48 V: 10 uA * exp(10 * -0.12 + 0.054) = 3.179 uA/um. P rises by 0.4 V in
    # 125.8 ps, then 78.22 ps of regeneration, more than the 169.9 ps P needs to rise by VDD/2.
    floor = bounds.delay_floor("pmos_sa", synthetic(), 0.6)
    assert floor.phases["P and Q rise by |Vthp|"] == pytest.approx(125.8e-12, rel=1e-3)
    assert floor.total_s == pytest.approx(204.0e-12, rel=1e-3)


def test_half_swing_binds_when_the_latch_is_quick():
    data = synthetic()
    for corner in data["corners"].values():
        corner["ops"]["latch_n"]["gm_id"] = 1000.0
    # Regeneration now takes 0.78 ps, and P falling by VDD/2 takes 1 fF * 0.54 V / 10.555 uA.
    floor = bounds.delay_floor("sa", data, 0.6)
    assert floor.binding == "P falls by VDD/2"
    assert floor.total_s == pytest.approx(51.16e-12, rel=1e-3)


def test_two_paths_take_the_faster_in_both_orders():
    data = synthetic()
    # At 0.45 V the NMOS pair carries 2.355 uA/um (169.8 + 78.2 ps), while the PMOS pair at
    # VSG = 0.63 V carries 14.25 uA/um and lifts X by 0.4 V in 28.07 ps.
    low = bounds.delay_floor("sa_comp", data, 0.45)
    assert low.name == "PMOS pair"
    assert low.total_s == pytest.approx(28.07e-12, rel=1e-3)
    high = bounds.delay_floor("sa_comp", data, 0.6)
    assert high.name == "NMOS pair"
    assert high.total_s == pytest.approx(116.12e-12, rel=1e-3)


def test_weakest_point_by_hand(kit_data):
    # (1.08 + 0.51996 - 0.52183) / 2 from the kit's ladder at 0.13 um
    assert bounds.weakest_cm(kit_data) == pytest.approx(0.5391, abs=1e-3)


# DELAY FLOORS: DIRECTION
def test_nmos_floor_falls_with_common_mode_and_pmos_floor_rises():
    data = synthetic()
    sa = [bounds.delay_floor("sa", data, cm).total_s for cm in (0.45, 0.54, 0.6, 1.0)]
    pmos = [bounds.delay_floor("pmos_sa", data, cm).total_s for cm in (0.45, 0.54, 0.6, 1.0)]
    assert sa == sorted(sa, reverse=True) and len(set(sa)) == 4
    assert pmos == sorted(pmos) and len(set(pmos)) == 4


def test_weaker_current_per_um_slows_the_floor():
    data = synthetic()
    slower = bounds.delay_floor("sa", data, 0.6, length_n=0.40).total_s
    assert slower > bounds.delay_floor("sa", data, 0.6, length_n=0.13).total_s


# REVIEW FINDINGS ON THE KIT'S FIGURES
def test_r4_nmos_pair_at_low_common_mode(kit_data):
    # P falls by 0.52 V on 0.964 fF/um at no more than 6.445 uA * exp(16.09 * -0.15 + 0.809 * 0.54),
    # 0.894 uA/um: 561 ps before any regeneration.
    floor = bounds.delay_floor("sa", kit_data, 0.45)
    assert floor.phases["P and Q fall by Vthn"] == pytest.approx(561e-12, rel=0.01)
    assert floor.total_s > bounds.DELAY_LIMIT_S


def test_r13_pmos_strongarm_is_out_of_reach(kit_data):
    summary = bounds.summarise("pmos_sa", kit_data)
    # About 40 mV under threshold at 0.6 V, it needs about 0.6 ns at any width.
    assert summary.delays[0.6].total_s == pytest.approx(0.6e-9, rel=0.1)
    assert summary.delays[1.0].total_s > bounds.EVALUATION_S
    assert "delay" in summary.misses
    assert summary.decision.startswith("out")


def r15_options():
    # Part 1's sized block: input 3.85 um x 4 units a side, 20.7 fF of extracted wiring on P.
    return {"width_um": 30.8, "extra_f": 20.7e-15}


def test_r15_strongarm_dynamic_tail_meets_no_capacitor(kit_data):
    options = r15_options()
    # P and Q: 0.96425 fF/um * 30.8 um + 20.7 fF = 50.4 fF each, falling by 0.52 V, 52.4 fC.
    node = 0.96425e-15 * 30.8 + 20.7e-15
    assert 2 * node * 0.51996 == pytest.approx(53e-15, rel=0.02)

    least, largest = bounds.capacitor_window("sa_dbtail", kit_data, **options)
    assert least >= 265e-15
    assert least > largest
    assert bounds.energy_floor("sa_dbtail", kit_data, capacitor_f=265e-15, **options).total_j > bounds.ENERGY_LIMIT_J
    assert bounds.delay_floor("sa_dbtail", kit_data, 0.6, capacitor_f=largest, **options).total_s \
        > bounds.DELAY_LIMIT_S


def test_r15_double_tail_dynamic_first_stage_meets_no_capacitor(kit_data):
    # fp and fn carry the same 50.4 fF and must fall under Vthn, by 0.56 V, before MR lets go.
    least, largest = bounds.capacitor_window("dt_db", kit_data, **r15_options())
    assert least > largest


def test_dynamic_charge_by_hand():
    # Two 10 fF nodes from 1 V into 30 fF: all settle at 20/50 V, under the 0.5 V stop, 12 fC.
    assert bounds.capacitor_charge(10e-15, 0.0, 0.0, 0.5, 1.0, 30e-15) == pytest.approx(12e-15)
    # Into 10 fF the plate would settle at 2/3 V, so the pair stops at 0.5 V, 5 fC.
    assert bounds.capacitor_charge(10e-15, 0.0, 0.0, 0.5, 1.0, 10e-15) == pytest.approx(5e-15)


def test_integration_into_a_capacitor_by_hand():
    # 10 fF falling 0.5 V at 10 uA: 500 ps to ground. Into 100 fF with slope 10/V the rate is
    # 2/V, and 1 ns * (e - 1) / 2 = 859.1 ps.
    assert bounds.integration(10e-15, 10e-6, 0.5, 10.0) == pytest.approx(500e-12)
    assert bounds.integration(10e-15, 10e-6, 0.5, 10.0, 100e-15) == pytest.approx(859.14e-12, rel=1e-4)
    assert bounds.integration(10e-15, 10e-6, 0.5, 10.0, 1e-9) == pytest.approx(500e-12, rel=1e-3)
    assert bounds.integration(10e-15, 10e-6, 0.5, 10.0, 1e-18) == math.inf


def test_dynamic_delay_falls_and_energy_rises_with_the_capacitor(kit_data):
    values = (50e-15, 100e-15, 200e-15, 400e-15)
    for name in ("sa_dbtail", "dt_db"):
        delay = [bounds.delay_floor(name, kit_data, 0.6, capacitor_f=value).total_s for value in values]
        energy = [bounds.energy_floor(name, kit_data, capacitor_f=value).total_j for value in values]
        assert delay == sorted(delay, reverse=True) and len(set(delay)) == len(values)
        assert energy == sorted(energy) and len(set(energy)) == len(values)


# ENERGY FLOORS BY HAND
# At ff_1v32_125 and 1.0 V, with avt 3.5 mV um against the 3.5 mV target, each input device is
# 2 / 0.13 = 15.385 um wide.
def test_strongarm_energy_floor_by_hand():
    energy = bounds.energy_floor("sa", synthetic())
    # P and Q: 2 * 1 fF/um * 15.385 um * 1.32^2 V^2; the tail node: (1 + 2/2) fF/um * 30.77 um
    # lifted by 0.75 * 0.6 V, times 1.32 V; one 5 fF load falls.
    assert energy.parts_j["P and Q"] == pytest.approx(53.61e-15, rel=1e-3)
    assert energy.parts_j["tail node"] == pytest.approx(36.55e-15, rel=1e-3)
    assert energy.parts_j["loads"] == pytest.approx(8.712e-15, rel=1e-3)
    assert energy.total_j == pytest.approx(98.87e-15, rel=1e-3)
    assert energy.binding == "P and Q"


def test_double_tail_energy_floor_by_hand():
    energy = bounds.energy_floor("dt", synthetic())
    # Output inverters: drains (1 + 1) and gates (2 + 2) fF/um of 0.3 um units, 1.8 fF. The clkb
    # inverter's drains and its one load gate (1 + 1 + 2) and its own gates (2 + 2), 2.4 fF.
    assert energy.parts_j["output inverters"] == pytest.approx(3.136e-15, rel=1e-3)
    assert energy.parts_j["clkb inverter"] == pytest.approx(4.182e-15, rel=1e-3)
    assert energy.total_j == pytest.approx(106.19e-15, rel=1e-3)


def test_least_width_takes_the_worst_corner_in_both_orders():
    for worst in ("ss_1v08_m40", "ff_1v32_125"):
        data = synthetic()
        data["corners"][worst]["avt"]["lv_nmos"] = 5e-3
        # 2 * 25 / (12.25 * 0.13) um
        assert bounds.least_width(data, "lv_nmos", 0.13) == pytest.approx(31.40, rel=1e-3)


def test_offset_goes_to_the_cheaper_pair_in_both_orders():
    # With a low PMOS threshold at ff_1v32_125 the PMOS tail node lifts by 0.22 V in reset, so a
    # PMOS pair with avt 10 mV um (125.6 um a side) costs more than the NMOS pair.
    cheap = bounds.energy_floor("sa_comp", synthetic())
    assert cheap.carrier == "PMOS pair"
    data = synthetic(avt_p=10e-3)
    for corner in data["corners"].values():
        for rung in corner["ladder"]["lv_pmos"].values():
            rung["vth"] = 0.1
    dear = bounds.energy_floor("sa_comp", data)
    assert dear.carrier == "NMOS pair"
    assert dear.total_j < cheap.total_j + 200e-15
    # NMOS carried: 53.61 + 36.55 + 8.712 fJ, the PMOS tail node of a 0.3 um pair,
    # 2 fF/um * 0.6 um * 0.75 * 0.22 V * 1.32 V, and the clkb inverter with three load gates.
    assert dear.total_j == pytest.approx((53.61 + 36.55 + 8.712 + 0.261 + 6.273) * 1e-15, rel=1e-3)


def test_longer_pair_spends_less(kit_data):
    energy = [bounds.energy_floor("sa", kit_data, length_n=length).total_j for length in devices.LADDER]
    assert energy == sorted(energy, reverse=True) and len(set(energy)) == len(energy)


def test_long_length_picks_the_least_energy_that_meets_delay():
    data = synthetic()
    # Current falls as 0.13/L, so the floor at 0.6 V grows with L: at 1.0 um P takes 291.5 ps and
    # the latch 78.2 ps. Energy falls with L, so the longest rung within 350 ps wins.
    fits = [length for length in devices.LADDER
            if bounds.delay_floor("sa", data, 0.6, length_n=length).total_s <= bounds.DELAY_LIMIT_S]
    assert 0.13 in fits and 1.0 not in fits
    assert bounds.long_length(data) == max(fits)


# DECISION
def path(seconds):
    return bounds.Path("NMOS pair", {"P and Q fall by Vthn": seconds}, seconds, "P and Q fall by Vthn")


def energy_of(joules):
    return bounds.Energy({"P and Q": joules}, "NMOS pair")


@pytest.mark.parametrize("delay, energy, dead, decision", [
    (392.1e-12, 181.6e-15, 0.5e-9, "out: misses delay and energy"),
    (391.9e-12, 181.6e-15, 0.5e-9, "simulate"),
    (392.1e-12, 181.4e-15, 0.5e-9, "simulate"),
    (392.1e-12, 100e-15, 1.121e-9, "out: misses delay and decisions at 0.45 V"),
    (392.1e-12, 100e-15, 1.119e-9, "simulate"),
    (300e-12, 181.6e-15, 1.121e-9, "simulate"),
])
def test_judge_just_past_each_limit(delay, energy, dead, decision):
    delays = {0.45: path(dead), 0.6: path(delay), 1.0: path(100e-12)}
    assert bounds.judge(delays, energy_of(energy), "")[1] == decision


def test_a_review_finding_keeps_a_candidate_out():
    delays = {0.45: path(1e-10), 0.6: path(1e-10), 1.0: path(1e-10)}
    assert bounds.judge(delays, energy_of(1e-15), "R15") == ((), "out (design review R15)")


# SIZED MODELS
def zero_wiring(name):
    return {node: 0.0 for node in netlists.nodes(name)}


def unit_sizes(name):
    return {group: (1.0, 1, 0.13) for group in netlists.groups(name)}


def test_double_tail_model_by_hand():
    # Every group is one unit of two 1 um fingers, 2 um: cdd 2 fF, cgg 4 fF, and 20 uA at a
    # switch's 0.1 V, 5 kOhm.
    model = bounds.model("dt", synthetic(), unit_sizes("dt"), zero_wiring("dt"))
    nodes = model.nodes_f
    assert nodes["fp"] == pytest.approx(8e-15)  # input and reset drains, MR's gate
    assert nodes["op"] == pytest.approx(22e-15)  # three drains, four gates
    assert nodes["out"] == pytest.approx(9e-15)  # two drains and the 5 fF load
    assert nodes["clkb"] == pytest.approx(8e-15)
    assert nodes["clk"] == pytest.approx(20e-15)
    # op through 10 kOhm to Vthn: 220 ps * ln(1.08 / 0.68); the output inverter 5 kOhm * 9 fF * ln 2.
    assert model.phases_s["op rises by Vthn"] == pytest.approx(101.78e-12, rel=1e-3)
    assert model.phases_s["output inverter"] == pytest.approx(31.19e-12, rel=1e-3)
    assert model.energy_j["fp and fn"] == pytest.approx(2 * 8e-15 * 1.32 ** 2)


def test_strongarm_model_is_part_ones_model_at_its_length(kit_data, root):
    finger_w, units = phases.read_sizes(root / "designs" / "strongarm" / "sizes.toml")
    sizes = {"tail": (2.0, 2, 0.13), "input": (3.85, 4, 0.13), "latch_n": (2.0, 2, 0.13),
             "latch_p": (1.2, 2, 0.13), "reset_pq": (0.5, 1, 0.13), "reset_out": (0.8, 1, 0.13)}
    wiring = {"P": 20e-15, "Q": 22e-15, "outp": 14e-15, "outn": 14e-15, "tail": 21e-15, "clk": 21e-15}
    model = bounds.model("sa_long", kit_data, sizes, wiring)
    wires = {"p": 21e-15, "out": 14e-15, "tail": 21e-15, "clk": 21e-15}
    corner = kit_data["corners"]
    expand = {group: size[:2] for group, size in sizes.items()}
    finger_w, units = bounds.strongarm.expand(expand)
    timing = phases.delay(corner["ss_1v08_m40"], finger_w, units, wires)
    # Only the outputs' phase differs: P (one side, 21 fF of wiring) falls by |Vthp| with them.
    node_p = phases.capacitances(corner["ss_1v08_m40"], finger_w, units, wires)["p"]
    vthp = corner["ss_1v08_m40"]["ops"]["latch_p"]["vth"]
    assert model.phases_s["outputs fall by |Vthp|"] == pytest.approx(timing.output_s + node_p * vthp / timing.current_a)
    assert model.delay_s - model.phases_s["outputs fall by |Vthp|"] == pytest.approx(timing.total_s - timing.output_s)
    assert model.total_j == pytest.approx(phases.energy(corner["ff_1v32_125"], finger_w, units, wires).total_j)
    longer = bounds.model("sa", kit_data, sizes | {"input": (1.0, 4, 1.0)}, wiring)
    assert longer.total_j < model.total_j


def test_complementary_strongarm_model_by_hand():
    # Unit sizes: P carries four 2 um drains (8 fF), an output three drains, two gates and the
    # 5 fF load (19 fF). At 0.6 V each input device meets its 5 kOhm tail where
    # 2 * 20 uA * exp(-10 * drop) = drop / 5 kOhm, at 85.26 mV and 8.526 uA.
    model = bounds.model("sa_comp", synthetic(), unit_sizes("sa_comp"), zero_wiring("sa_comp"))
    # P falls by 0.4 V (3.2 fC) in 375.3 ps, before the assists join, and then P and the
    # outputs fall by 0.4 V together: 27 fF * 0.4 V / 8.526 uA.
    assert model.phases_s["P and Q fall by Vthn"] == pytest.approx(375.32e-12, rel=1e-3)
    assert model.phases_s["outputs fall by |Vthp|"] == pytest.approx(1266.7e-12, rel=1e-3)
    # clkb falls through 5 kOhm on 16 fF (55.45 ps); the PMOS pair at VSG 0.48 V meets its tail
    # at 40.27 mV and 4.027 uA, and lifts X (8 fF) by 0.4 V in 794.6 ps.
    assert model.marks_s["Y rises by Vthn"] == pytest.approx(850.08e-12, rel=1e-3)
    assert model.delay_s == pytest.approx(sum(model.phases_s.values()))


@pytest.mark.parametrize("vdd, vthn, vthp, fall", [
    (1.08, 0.52, 0.52, 0.52),  # |Vthp| binds
    (1.00, 0.52, 0.50, 0.48),  # ground binds
    (1.00, 0.52, 0.47, 0.47),
    (0.50, 0.60, 0.30, 0.0),  # P can't fall from under ground
])
def test_p_follows_the_outputs_down_to_ground(vdd, vthn, vthp, fall):
    assert bounds.follow(vdd, vthn, vthp) == pytest.approx(fall)


def test_complementary_models_run_at_both_ends(kit_data):
    for name in ("sa_comp", "dt_comp"):
        sizes = unit_sizes(name) | {"input": (3.0, 4, 0.13), "pinput": (2.0, 4, 0.13)}
        low = bounds.model(name, kit_data, sizes, zero_wiring(name), cm=0.45)
        high = bounds.model(name, kit_data, sizes, zero_wiring(name), cm=0.6)
        assert all(value >= 0 and math.isfinite(value) for value in low.phases_s.values())
        assert high.energy_j["X and Y"] > 0


@pytest.mark.parametrize("change, message", [
    (lambda sizes, wiring: sizes.pop("release"), "exactly its groups"),
    (lambda sizes, wiring: wiring.pop("t2"), "exactly the nodes"),
    (lambda sizes, wiring: wiring.update(op=-1e-15), "0 or more"),
    (lambda sizes, wiring: sizes.update(latch_n=(1.0, 1, 0.40)), "must be at L = 0.13"),
    (lambda sizes, wiring: sizes.update(input=(1.0, 1, 0.50)), "not on the ladder"),
])
def test_model_refuses_bad_sizes_or_wiring(change, message):
    sizes, wiring = unit_sizes("dt"), zero_wiring("dt")
    change(sizes, wiring)
    with pytest.raises(bounds.BoundError, match=message):
        bounds.model("dt", synthetic(), sizes, wiring)


def test_model_refuses_a_candidate_it_does_not_model():
    with pytest.raises(bounds.BoundError, match="no sized model"):
        bounds.model("dt_db", synthetic(), {}, {})


# DEVICE DATA
def test_missing_ladder_rung_is_refused():
    data = synthetic()
    del data["corners"]["ss_1v08_m40"]["ladder"]["lv_pmos"]["0.13"]
    with pytest.raises(bounds.BoundError, match="0.13"):
        bounds.delay_floor("sa_comp", data, 0.6)


def test_zero_figure_is_refused():
    data = synthetic()
    data["corners"]["ss_1v08_m40"]["ops"]["latch_p"]["gm_id"] = 0.0
    with pytest.raises(bounds.BoundError, match="latch_p.gm_id"):
        bounds.delay_floor("sa", data, 0.6)


def test_unknown_candidate_is_refused():
    with pytest.raises(bounds.BoundError, match="no candidate"):
        bounds.delay_floor("nokit_sa", synthetic(), 0.6)


# COMMAND LINE
def test_table_lists_every_candidate(root, capsys):
    assert bounds.main(["--data", str(root / CASES / "study_devices.json")]) == 0
    printed = capsys.readouterr().out
    for name in bounds.TOPOLOGIES:
        assert f"| {name} " in printed
    assert "| sa | 0.13 | 19.15 (NMOS pair) | 681 |" in printed
    assert "out (design review R13)" in printed
    # Every row of the first table keeps its 12 columns, a phase named with |Vthp| too.
    rows = [line for line in printed.splitlines() if line.startswith("| ") and "(NMOS pair)" in line
            or line.startswith("| pmos_sa ")]
    assert rows and all(re.subn(r"(?<!\\)\|", "", line)[1] == 13 for line in rows)


def test_missing_data_file_fails(tmp_path, capsys):
    assert bounds.main(["--data", str(tmp_path / "devices.json")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_garbled_data_file_fails(root, capsys):
    assert bounds.main(["--data", str(root / CASES / "study_devices_garbled.json")]) == 1
    assert "id_per_um is not a number" in capsys.readouterr().err


def test_data_without_a_ladder_fails(root, tmp_path, capsys):
    text = (root / CASES / "study_devices.json").read_text()
    broken = tmp_path / "devices.json"
    broken.write_text(text.replace('"ladder"', '"rungs"'))
    assert bounds.main(["--data", str(broken)]) == 1
    assert "ladder is missing" in capsys.readouterr().err
