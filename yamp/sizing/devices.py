"""Kit device data for sizing: lv operating points, a gate length ladder, mismatch terms and Pelgrom coefficients."""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from yamp import kit, spice

GENERATOR = "yamp.sizing.devices"

SIZING_CORNERS = {
    "tt": spice.Corner("tt", 1.2, 27),
    "ff_1v32_125": spice.Corner("ff", 1.32, 125),
    "ss_1v08_m40": spice.Corner("ss", 1.08, -40),
}

# OPERATING POINTS
WIDTH = 2.0  # um, one instance, ng=1
LENGTH = 0.13  # um
STEP = 0.002  # um, central-difference step of L and W
FREQUENCY = 1e6  # Hz

# A drive is (volts, fraction of vdd) of |vgs| and |vds|.
OPS = {
    "input": ("lv_nmos", (0.6, 0.0), (0.0, 0.5)),
    "latch_n": ("lv_nmos", (0.0, 0.5), (0.0, 0.5)),
    "latch_p": ("lv_pmos", (0.0, 0.5), (0.0, 0.5)),
    "tail": ("lv_nmos", (0.0, 1.0), (0.1, 0.0)),
    "reset_p": ("lv_pmos", (0.0, 1.0), (0.1, 0.0)),
}
FIGURES = ("id_per_um", "gm_id", "gds_per_um", "cgg_per_um", "cdd_per_um", "vth", "s_l", "s_w")
SIGNED = ("s_l",)  # the kit's lv nmos threshold falls with L near 0.13 um, so its current rises and s_l < 0
FLAVOURS = ("lv_nmos", "lv_pmos")
TERMS = ("delvto", "factuo", "dw", "dl")

# GATE LENGTH LADDER
# Both flavours at the input op's bias, one op per length, keyed by the length as "%.2f".
LADDER = (0.13, 0.18, 0.26, 0.40, 0.60, 1.00)  # um
LADDER_BIAS = OPS["input"][1:]

# MONTE CARLO
PAIRS = 200
PAIR_WIDTH = 4.0  # um
PAIR_LENGTH = 1.0  # um
PAIR_SOURCE = {"lv_nmos": "input", "lv_pmos": "latch_p"}  # op whose current density feeds the pairs
SEEDS = {
    ("tt", "lv_nmos"): 11, ("tt", "lv_pmos"): 12,
    ("ff_1v32_125", "lv_nmos"): 21, ("ff_1v32_125", "lv_pmos"): 22,
    ("ss_1v08_m40", "lv_nmos"): 31, ("ss_1v08_m40", "lv_pmos"): 32,
}

MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
MISMATCH_LINE = re.compile(rf"^\s*\.param\s+sg13g2_(lv_nmos|lv_pmos)_(\w+?)_mm\s*=\s*({spice.NUMBER})\s*$", re.I)


class DeviceDataError(RuntimeError):
    """Device data that can't be built, read or trusted."""


# KIT MISMATCH TERMS
def mismatch_terms(path=None):
    """{flavour: {term: value}} with delvto in V*um, factuo in um, dw and dl in um."""
    if path is None:
        try:
            path = Path(kit.pdk_root(), kit.KIT, "libs.tech", "ngspice", "models", MISMATCH_FILE)
        except kit.KitError as error:
            raise DeviceDataError(str(error)) from None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeviceDataError(f"can't read {path}: {error.strerror}") from None

    found = {flavour: {} for flavour in FLAVOURS}
    for number, line in enumerate(text.split("\n"), 1):
        if not re.search(r"sg13g2_lv_(nmos|pmos)_", line, re.I) or line.lstrip().startswith("*"):
            continue
        match = MISMATCH_LINE.match(line)
        if not match or match[2].lower() not in TERMS:
            raise DeviceDataError(f"{path} line {number} is not a mismatch term: {line.strip()}")
        flavour, term, value = match[1].lower(), match[2].lower(), float(match[3])
        name = f"sg13g2_{flavour}_{term}_mm"
        if term in found[flavour]:
            raise DeviceDataError(f"{path} line {number} sets {name} a second time")
        if not (math.isfinite(value) and value > 0):
            raise DeviceDataError(f"{path} line {number}: {name} must be positive, not {match[3]}")
        # The kit gives dw and dl in metres.
        found[flavour][term] = value * 1e6 if term in ("dw", "dl") else value

    missing = [f"sg13g2_{flavour}_{term}_mm" for flavour in FLAVOURS for term in TERMS if term not in found[flavour]]
    if missing:
        raise DeviceDataError(f"{path} does not set {', '.join(missing)}")
    return found


# DECKS
def model_name(flavour):
    return kit.DEVICES[flavour][1]


def drive(pair, vdd):
    volts, fraction = pair
    return volts + fraction * vdd


def terminals(flavour, vdd, gate_source, drain_source):
    """Gate and drain voltages to ground, and the node that source and bulk sit on."""
    if flavour == "lv_nmos":
        return gate_source, drain_source, "0"
    return vdd - gate_source, vdd - drain_source, "vdd"


def variants(width, length):
    """{name: (w, l)} of the nominal instance and its four shifted copies."""
    return {
        "0": (width, length),
        "lp": (width, length + STEP), "lm": (width, length - STEP),
        "wp": (width + STEP, length), "wm": (width - STEP, length),
    }


def head(title, corner, seed=None):
    return [title, *spice.model_lines(corner, seed), f".temp {corner.temp:g}",
            ".option reltol=1e-7 abstol=1e-16 vntol=1e-10", f"vsup vdd 0 {corner.vdd:g}"]


def bias_lines(tag, flavour, vdd, gate_source, drain_source, width, length):
    """Netlist and report lines of one op: the nominal instance, its shifted copies and a copy for the drain's AC."""
    gate, drain, rail = terminals(flavour, vdd, gate_source, drain_source)
    lines, report = [], []
    for name, (shape_w, shape_l) in dict(variants(width, length), c=(width, length)).items():
        name = f"{tag}_{name}"
        gate_ac = " ac 1" if name == f"{tag}_0" else ""
        drain_ac = " ac 1" if name == f"{tag}_c" else ""
        lines += [f"vg_{name} g_{name} 0 dc {gate:.9g}{gate_ac}",
                  f"vd_{name} d_{name} 0 dc {drain:.9g}{drain_ac}",
                  f"x_{name} d_{name} g_{name} {rail} {rail} {model_name(flavour)} "
                  f"w={shape_w:.6g}u l={shape_l:.6g}u ng=1 m=1"]
        if name != f"{tag}_c":
            report += [f"let {name}_i = i(vd_{name})", f"print {name}_i"]
    # gm, gds and vth are the PSP model's own operating-point values.
    device = f"@n.x_{tag}_0.n{model_name(flavour)}"
    for value in ("gm", "gds", "vth"):
        report += [f"let {tag}_{value} = {device}[{value}]", f"print {tag}_{value}"]
    return lines, report


def capacitance_report(tag):
    return [f"let {tag}_gate_im = imag(i(vg_{tag}_0))", f"print {tag}_gate_im",
            f"let {tag}_drain_im = imag(i(vd_{tag}_c))", f"print {tag}_drain_im"]


def ops_deck(corner):
    vdd = corner.vdd
    lines = head("yamp sizing device operating points", corner)
    report = ["op"]

    # OPS AT FIXED BIAS
    for op, (flavour, gate_pair, drain_pair) in OPS.items():
        more_lines, more_report = bias_lines(op, flavour, vdd, drive(gate_pair, vdd), drive(drain_pair, vdd),
                                             WIDTH, LENGTH)
        lines += more_lines
        report += more_report

    # PAIR GEOMETRY AT THE MONTE CARLO CURRENT
    # Each diode takes the source op's drain current through a CCCS scaled to the pair geometry, so it
    # carries what the pair decks are fed. The shifted copies sit at the diode's own voltage.
    gain = PAIR_WIDTH * LENGTH / (PAIR_LENGTH * WIDTH)
    for flavour, op in PAIR_SOURCE.items():
        rail = terminals(flavour, vdd, 0.0, 0.0)[2]
        node = f"d_{flavour}_diode"
        lines += [f"f_{flavour} {node} 0 vd_{op}_0 {gain:.12g}",
                  f"x_{flavour}_diode {node} {node} {rail} {rail} {model_name(flavour)} "
                  f"w={PAIR_WIDTH:g}u l={PAIR_LENGTH:g}u ng=1 m=1"]
        device = f"@n.x_{flavour}_diode.n{model_name(flavour)}"
        for value in ("ids", "gm"):
            report += [f"let {flavour}_diode_{value} = {device}[{value}]", f"print {flavour}_diode_{value}"]
        for name, (width, length) in variants(PAIR_WIDTH, PAIR_LENGTH).items():
            if name == "0":
                continue
            tag = f"{flavour}_{name}"
            lines += [f"e_{tag} e_{tag} 0 {node} 0 1", f"vd_{tag} d_{tag} e_{tag} 0",
                      f"x_{tag} d_{tag} d_{tag} {rail} {rail} {model_name(flavour)} "
                      f"w={width:.6g}u l={length:.6g}u ng=1 m=1"]
            report += [f"let {tag}_i = i(vd_{tag})", f"print {tag}_i"]

    # CAPACITANCES
    report.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for op in OPS:
        report += capacitance_report(op)

    return "\n".join(lines + [".control", "set numdgt=12", *report, ".endc", ".end", ""])


def ladder_tag(flavour, index):
    return f"{flavour}_l{index}"


def ladder_deck(corner):
    vdd = corner.vdd
    gate_pair, drain_pair = LADDER_BIAS
    lines = head("yamp sizing gate length ladder", corner)
    report = ["op"]
    for flavour in FLAVOURS:
        for index, length in enumerate(LADDER):
            more_lines, more_report = bias_lines(ladder_tag(flavour, index), flavour, vdd, drive(gate_pair, vdd),
                                                 drive(drain_pair, vdd), WIDTH, length)
            lines += more_lines
            report += more_report
    report.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for flavour in FLAVOURS:
        for index in range(len(LADDER)):
            report += capacitance_report(ladder_tag(flavour, index))
    return "\n".join(lines + [".control", "set numdgt=12", *report, ".endc", ".end", ""])


def pairs_deck(corner, flavour, current, seed):
    rail = terminals(flavour, corner.vdd, 0.0, 0.0)[2]
    lines = head("yamp sizing mismatch pairs", corner, seed)
    report = ["op"]
    for index in range(PAIRS):
        for side in ("a", "b"):
            node = f"{side}{index}"
            feed = f"i{node} 0 {node}" if flavour == "lv_nmos" else f"i{node} {node} 0"
            lines += [f"{feed} {current:.10g}",
                      f"x{node} {node} {node} {rail} {rail} {model_name(flavour)} "
                      f"w={PAIR_WIDTH:g}u l={PAIR_LENGTH:g}u ng=1 m=1"]
        report += [f"let pair{index} = v(a{index}) - v(b{index})", f"print pair{index}"]
    return "\n".join(lines + [".control", "set numdgt=12", *report, ".endc", ".end", ""])


# RUNS
def run_deck(where, folder, deck, *args):
    """The log of one run of deck(*args) in folder; a kit, ngspice or file fault names where it came from."""
    try:
        return spice.run(deck(*args), folder)
    except (spice.SpiceError, kit.KitError, OSError) as error:
        raise DeviceDataError(f"{where}: {error}") from None


def printed(text, names, where):
    found = spice.values(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise DeviceDataError(f"{where}: ngspice printed no {', '.join(missing[:4])}")
    return found


def drain_current(found, name, flavour, where):
    """The drain current's magnitude from its source's branch current, which is negative for an nmos."""
    value = found[name] * (-1 if flavour == "lv_nmos" else 1)
    if not value > 0:
        raise DeviceDataError(f"{where}: {name} is {found[name]:g} A, the wrong sign or zero")
    return value


def sensitivities(found, prefix, flavour, current, width, length, where):
    currents = {name: drain_current(found, f"{prefix}_{name}_i", flavour, where) for name in ("lp", "lm", "wp", "wm")}
    s_l = -length / current * (currents["lp"] - currents["lm"]) / (2 * STEP)
    s_w = width / current * (currents["wp"] - currents["wm"]) / (2 * STEP)
    return s_l, s_w


def op_names(tag):
    return [f"{tag}_{variant}_i" for variant in variants(WIDTH, LENGTH)] + \
        [f"{tag}_{value}" for value in ("gm", "gds", "vth", "gate_im", "drain_im")]


def op_figures(found, tag, flavour, length, where):
    """{figure: value} of one op measured on a WIDTH instance of the given length."""
    current = drain_current(found, f"{tag}_0_i", flavour, where)
    s_l, s_w = sensitivities(found, tag, flavour, current, WIDTH, length, where)
    omega = 2 * math.pi * FREQUENCY
    return {
        "id_per_um": current / WIDTH,
        "gm_id": found[f"{tag}_gm"] / current,
        "gds_per_um": found[f"{tag}_gds"] / WIDTH,
        # A source's branch current flows into its positive node, so the terminal current is its negative.
        "cgg_per_um": -found[f"{tag}_gate_im"] / omega / WIDTH,
        "cdd_per_um": -found[f"{tag}_drain_im"] / omega / WIDTH,
        "vth": abs(found[f"{tag}_vth"]),
        "s_l": s_l,
        "s_w": s_w,
    }


def measure_ops(name, folder):
    """({op: {figure: value}}, {flavour: diode at the pair geometry}) at one sizing corner."""
    where = f"{name} operating points"
    text = run_deck(where, folder, ops_deck, SIZING_CORNERS[name])

    names = [name for op in OPS for name in op_names(op)]
    for flavour in FLAVOURS:
        names += [f"{flavour}_diode_ids", f"{flavour}_diode_gm"]
        names += [f"{flavour}_{variant}_i" for variant in ("lp", "lm", "wp", "wm")]
    found = printed(text, names, where)

    ops = {op: op_figures(found, op, flavour, LENGTH, where) for op, (flavour, _, _) in OPS.items()}
    diodes = {}
    for flavour in FLAVOURS:
        current = abs(found[f"{flavour}_diode_ids"])
        s_l, s_w = sensitivities(found, flavour, flavour, current, PAIR_WIDTH, PAIR_LENGTH, where)
        diodes[flavour] = {"id": current, "gm": found[f"{flavour}_diode_gm"], "s_l": s_l, "s_w": s_w}
    return ops, diodes


def measure_ladder(name, folder):
    """{flavour: {length key: {figure: value}}} at one sizing corner."""
    where = f"{name} gate length ladder"
    text = run_deck(where, folder, ladder_deck, SIZING_CORNERS[name])
    tags = [(flavour, index, ladder_tag(flavour, index)) for flavour in FLAVOURS for index in range(len(LADDER))]
    found = printed(text, [name for *_, tag in tags for name in op_names(tag)], where)
    ladder = {flavour: {} for flavour in FLAVOURS}
    for flavour, index, tag in tags:
        ladder[flavour][length_key(LADDER[index])] = op_figures(found, tag, flavour, LADDER[index], where)
    return ladder


def measure_pairs(name, flavour, current, folder):
    """Gate-source voltage differences of the fixed-seed pairs, in V."""
    where = f"{name} {flavour} pairs"
    text = run_deck(where, folder, pairs_deck, SIZING_CORNERS[name], flavour, current, SEEDS[name, flavour])
    found = printed(text, [f"pair{index}" for index in range(PAIRS)], where)
    return [found[f"pair{index}"] for index in range(PAIRS)]


def pair_current(ops, flavour):
    return ops[PAIR_SOURCE[flavour]]["id_per_um"] * PAIR_WIDTH * LENGTH / PAIR_LENGTH


def pelgrom(differences, diode, terms):
    """(pair sigma, its part from the kit's dw and dl, both in V, and avt in V*um)."""
    if len(differences) < 2:
        raise DeviceDataError(f"{len(differences)} pairs give no spread")
    if not (diode["gm"] > 0 and diode["id"] > 0):
        raise DeviceDataError(f"the pair's diode has gm {diode['gm']:g} S and id {diode['id']:g} A")

    # Both devices of a pair are drawn alike, so the spread is taken about zero.
    sigma = math.sqrt(sum(value * value for value in differences) / len(differences))
    relative = (diode["s_l"] * terms["dl"] / PAIR_LENGTH) ** 2 + (diode["s_w"] * terms["dw"] / PAIR_WIDTH) ** 2
    geometric = math.sqrt(2 * relative) * diode["id"] / diode["gm"]
    excess = sigma**2 - geometric**2
    if not excess > 0:
        raise DeviceDataError(f"the pair sigma {sigma * 1e3:.4g} mV is no larger than its dw and dl part "
                              f"{geometric * 1e3:.4g} mV")
    return sigma, geometric, math.sqrt(excess * PAIR_WIDTH * PAIR_LENGTH / 2)


def build(folder, jobs=None):
    """Every figure at every sizing corner, each run in its own subfolder of folder."""
    available = spice.workers()
    if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
        raise DeviceDataError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    folder = Path(folder)
    terms = mismatch_terms()

    # RUNS
    with ThreadPoolExecutor(max_workers=min(jobs or available, available)) as pool:
        ladders = {name: pool.submit(measure_ladder, name, folder / f"{name}_ladder") for name in SIZING_CORNERS}
        points = dict(zip(SIZING_CORNERS, pool.map(
            lambda name: measure_ops(name, folder / f"{name}_ops"), SIZING_CORNERS)))
        tasks = [(name, flavour) for name in SIZING_CORNERS for flavour in FLAVOURS]
        differences = dict(zip(tasks, pool.map(
            lambda task: measure_pairs(*task, pair_current(points[task[0]][0], task[1]),
                                       folder / f"{task[0]}_{task[1]}_pairs"), tasks)))

    # DATA
    corners = {}
    for name, corner in SIZING_CORNERS.items():
        ops, diodes = points[name]
        entry = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp, "ops": ops,
                 "ladder": ladders[name].result(), "avt": {}, "pair_sigma": {}, "pair_sigma_lw": {}, "pairs": PAIRS}
        for flavour in FLAVOURS:
            try:
                sigma, geometric, avt = pelgrom(differences[name, flavour], diodes[flavour], terms[flavour])
            except DeviceDataError as error:
                raise DeviceDataError(f"{name} {flavour} pairs: {error}") from None
            entry["avt"][flavour] = avt
            entry["pair_sigma"][flavour] = sigma
            entry["pair_sigma_lw"][flavour] = geometric
        corners[name] = entry
    return validate({"generator": GENERATOR, "corners": corners, "mismatch": terms})


# FILE
def finite(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeviceDataError(f"{key} is not a number: {value!r}")
    if not math.isfinite(value):
        raise DeviceDataError(f"{key} is not finite: {value!r}")
    return value


def positive(value, key):
    if not finite(value, key) > 0:
        raise DeviceDataError(f"{key} must be positive, not {value!r}")
    return value


def entry(table, name, key):
    if not isinstance(table, dict):
        raise DeviceDataError(f"{key or 'the data'} is not a table")
    if name not in table:
        raise DeviceDataError(f"{key}.{name} is missing" if key else f"{name} is missing")
    return table[name]


def check_figures(figures, key):
    for figure in FIGURES:
        check = finite if figure in SIGNED else positive
        check(entry(figures, figure, key), f"{key}.{figure}")


def validate(data):
    """The data itself; any missing key, or a value that is not finite or not positive, raises."""
    if entry(data, "generator", "") != GENERATOR:
        raise DeviceDataError(f"generator is {data['generator']!r}, not {GENERATOR}")

    corners = entry(data, "corners", "")
    for name, corner in SIZING_CORNERS.items():
        key = f"corners.{name}"
        found = entry(corners, name, "corners")
        for setting in ("process", "vdd", "temp"):
            value = entry(found, setting, key)
            if setting != "process":
                finite(value, f"{key}.{setting}")
            if value != getattr(corner, setting):
                raise DeviceDataError(f"{key}.{setting} is {value!r}, not {getattr(corner, setting)!r}")
        ops = entry(found, "ops", key)
        for op in OPS:
            check_figures(entry(ops, op, f"{key}.ops"), f"{key}.ops.{op}")
        ladder = entry(found, "ladder", key)
        for flavour in FLAVOURS:
            lengths = entry(ladder, flavour, f"{key}.ladder")
            if not isinstance(lengths, dict):
                raise DeviceDataError(f"{key}.ladder.{flavour} is not a table")
            strange = sorted(set(lengths) - {length_key(length) for length in LADDER})
            if strange:
                raise DeviceDataError(f"{key}.ladder.{flavour} holds {strange[0]!r}, which is not a length "
                                      f"of the ladder ({', '.join(map(length_key, LADDER))} um)")
            for length in LADDER:
                name = length_key(length)
                check_figures(entry(lengths, name, f"{key}.ladder.{flavour}"), f"{key}.ladder.{flavour}.{name}")
        groups = ("avt", "pair_sigma") + ("pair_sigma_lw",) * ("pair_sigma_lw" in found)
        for group in groups:
            table = entry(found, group, key)
            for flavour in FLAVOURS:
                positive(entry(table, flavour, f"{key}.{group}"), f"{key}.{group}.{flavour}")
        count = entry(found, "pairs", key)
        if isinstance(count, bool) or not isinstance(count, int) or count < 2:
            raise DeviceDataError(f"{key}.pairs must be a whole number of at least 2, not {count!r}")

    mismatch = entry(data, "mismatch", "")
    for flavour in FLAVOURS:
        terms = entry(mismatch, flavour, "mismatch")
        for term in TERMS:
            positive(entry(terms, term, f"mismatch.{flavour}"), f"mismatch.{flavour}.{term}")
    return data


def write(data, path):
    data = validate(dict(data, generator=GENERATOR))
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=2, sort_keys=True, allow_nan=False) + "\n")
    except OSError as error:
        raise DeviceDataError(f"can't write {path}: {error.strerror}") from None


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeviceDataError(f"can't read {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except ValueError as error:
        raise DeviceDataError(f"{path} is not JSON: {error}") from None
    try:
        return validate(data)
    except DeviceDataError as error:
        raise DeviceDataError(f"{path}: {error}") from None


# LADDER ACCESS
def length_key(length):
    return f"{length:.2f}"


def at_length(corner, flavour, length):
    """{figure: value} of a flavour at a ladder length (um), at the input op's bias, from one corner's data."""
    if flavour not in FLAVOURS:
        raise DeviceDataError(f"the ladder holds {' and '.join(FLAVOURS)}, not {flavour!r}")
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
        raise DeviceDataError(f"a gate length is a number of um, not {length!r}")
    # Lengths are matched to well under a nanometre, so 0.125 um or 0.131 um can't borrow 0.13 um's figures.
    matches = [rung for rung in LADDER if abs(rung - length) < 1e-6]
    if not matches:
        raise DeviceDataError(f"L = {length:g} um is not on the ladder of "
                              f"{', '.join(f'{rung:g}' for rung in LADDER)} um")
    ladder = entry(corner, "ladder", "")
    return entry(entry(ladder, flavour, "ladder"), length_key(matches[0]), f"ladder.{flavour}")


def between_lengths(corner, flavour, length):
    """at_length's figures at any length from the ladder's first rung to its last, linear between two rungs."""
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
        raise DeviceDataError(f"a gate length is a number of um, not {length!r}")
    if any(abs(rung - length) < 1e-6 for rung in LADDER):
        return at_length(corner, flavour, length)
    if not LADDER[0] < length < LADDER[-1]:
        raise DeviceDataError(f"L = {length:g} um is outside the ladder's {LADDER[0]:g} to {LADDER[-1]:g} um")
    low = max(rung for rung in LADDER if rung < length)
    high = min(rung for rung in LADDER if rung > length)
    below, above = at_length(corner, flavour, low), at_length(corner, flavour, high)
    share = (length - low) / (high - low)
    return {figure: below[figure] + (above[figure] - below[figure]) * share for figure in below}


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(1, f"devices: error: {message}\n")


def main(argv=None):
    parser = Parser(prog="devices", description=__doc__)
    parser.add_argument("--out", required=True, help="the JSON file to write")
    parser.add_argument("--runs", help="folder of the ngspice runs (default: runs next to --out)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default and limit: nproc)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        write(build(Path(args.runs) if args.runs else out.parent / "runs", args.jobs), out)
    except DeviceDataError as error:
        print(f"devices: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
