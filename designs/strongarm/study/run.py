"""Topology study: the decide and offset benches on the candidates' schematic netlists."""

import argparse
import json
import math
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from designs.strongarm.study import netlists, wiring
from yamp import spice
from yamp.benches import decide, offset

ROOT = Path(__file__).resolve().parents[3]
DECIDE = ROOT / "designs" / "strongarm" / "benches" / "decide.sp"
OFFSET = ROOT / "designs" / "strongarm" / "benches" / "offset.sp"
CORNERS = {
    "ss_1v08_m40": spice.Corner("ss", 1.08, -40),
    "ss_1v32_m40": spice.Corner("ss", 1.32, -40),
    "tt": spice.Corner("tt", 1.2, 27),
    "ff_1v32_125": spice.Corner("ff", 1.32, 125),
}
DELAY_CORNER = "ss_1v08_m40"
ENERGY_CORNER = "ff_1v32_125"
OFFSET_CORNERS = ("ff_1v32_125", "ss_1v08_m40")
SAMPLES = 40  # seeds 1 to 40
OFFSET_CM = 0.6
MAY_FAIL = tuple(f"delay{cycle:02d}" for cycle in range(decide.CYCLES))
WIRINGS = ("none", "sketch")


class StudyError(RuntimeError):
    """A point that can't be read, built or judged."""


@dataclass(frozen=True)
class Point:
    name: str
    candidate: str
    sizes: dict
    wiring: str
    samples: bool  # a finalist, which also gets the offset samples
    scale: float = 1.0  # of the sketch's wiring
    nodes: tuple = ()  # the only nodes that get the sketch's wiring, where given


# POINTS
def load_points(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"can't read the points in {path}: {error}") from None
    points = table.get("point")
    if not isinstance(points, dict) or not points:
        raise StudyError(f"{path} holds no [point.NAME] tables")
    found = []
    for name, entry in points.items():
        where = f"{path}: point {name}"
        if not isinstance(entry, dict):
            raise StudyError(f"{where} is not a table")
        unknown = sorted(set(entry) - {"candidate", "sizes", "wiring", "samples", "scale", "nodes"})
        if unknown:
            raise StudyError(f"{where} has unknown keys {', '.join(unknown)}")
        candidate, sizes = entry.get("candidate"), entry.get("sizes")
        mode, samples = entry.get("wiring", "none"), entry.get("samples", False)
        if mode not in WIRINGS:
            raise StudyError(f"{where}: wiring must be one of {', '.join(WIRINGS)}, not {mode!r}")
        if not isinstance(samples, bool):
            raise StudyError(f"{where}: samples must be true or false, not {samples!r}")
        scale = entry.get("scale", 1.0)
        if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not 0 < scale <= 4:
            raise StudyError(f"{where}: scale must be over 0 and at most 4, not {scale!r}")
        nodes = entry.get("nodes", [])
        if (scale != 1.0 or nodes) and mode != "sketch":
            raise StudyError(f"{where}: scale and nodes apply to the sketch's wiring only")
        if not isinstance(nodes, list) or not all(isinstance(node, str) for node in nodes):
            raise StudyError(f"{where}: nodes must be a list of net names, not {nodes!r}")
        if not isinstance(sizes, dict):
            raise StudyError(f"{where} has no [point.{name}.sizes] table")
        try:
            checked = netlists.check_sizes(candidate, {group: tuple(size) if isinstance(size, list) else size
                                                       for group, size in sizes.items()})
        except netlists.NetlistError as error:
            raise StudyError(f"{where}: {error}") from None
        strange = sorted(set(nodes) - set(netlists.nodes(candidate)))
        if strange:
            raise StudyError(f"{where}: {candidate} has no switched node {', '.join(strange)}")
        found.append(Point(name, candidate, checked, mode, samples, float(scale), tuple(nodes)))
    return found


def wires_of(point):
    if point.wiring != "sketch":
        return {}
    return {node: farads * point.scale for node, farads in wiring.sketch(point.candidate, point.sizes).items()
            if not point.nodes or node in point.nodes}


def cell(point):
    return netlists.netlist(point.candidate, point.sizes, wires_of(point),
                            title=f"{point.name}: {point.candidate}, wiring {point.wiring} x {point.scale:g}"
                            + (f" on {' '.join(point.nodes)}" if point.nodes else ""))


# RUNS
def judge_decide(text, vdd):
    verdict = decide.judge(decide.read_record(text), vdd)
    wrong_cm = {}
    for cycle in verdict.cycles:
        if cycle.index in decide.SWEEP:
            wrong_cm[str(round(cycle.cm_mv))] = wrong_cm.get(str(round(cycle.cm_mv)), 0) + (not cycle.correct)
    return {
        "delay_ps": verdict.delay_ps,
        "energy_fj": verdict.energy_fj,
        "clock_fj": verdict.clock_fj,
        "wrong": verdict.wrong,
        "wrong_cm": wrong_cm,
        "memory_wrong_cm": {str(key): value for key, value in verdict.memory_cm_wrong.items()},
        "delay_cm_ps": {str(round(key)): value for key, value in verdict.delay_cm_ps.items()},
        "energy_cm_fj": {str(round(key)): value for key, value in verdict.energy_cm_fj.items()},
    }


def decide_run(folder, corner_name, corners=CORNERS):
    corner = corners[corner_name]
    run_folder = folder / "decide" / corner_name
    try:
        text = spice.run(spice.bench_deck(DECIDE, folder / "cell.spice", corner), run_folder, may_fail=MAY_FAIL)
        return judge_decide(text, corner.vdd)
    except (spice.SpiceError, decide.DecideError) as error:
        raise StudyError(f"{folder.name} at {corner_name}: {error}") from None


def offset_run(folder, corner_name, seed, corners=CORNERS):
    corner = corners[corner_name]
    run_folder = folder / "offset" / f"{corner_name}_seed{seed}"
    try:
        text = spice.run(spice.bench_deck(OFFSET, folder / "cell.spice", corner, {"cm": OFFSET_CM}, seed=seed),
                         run_folder)
        return offset.search(offset.read_record(text), corner.vdd).offset_mv
    except (spice.SpiceError, offset.SearchError) as error:
        raise StudyError(f"{folder.name} at {corner_name}, seed {seed}: {error}") from None


def run_points(points, out, jobs):
    """One record a point; every corner's decide run and a finalist's offset samples share the pool."""
    out = Path(out)
    tasks = []
    for point in points:
        folder = out / point.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cell.spice").write_text(cell(point))
        tasks += [(point.name, "decide", corner, None) for corner in CORNERS]
        if point.samples:
            tasks += [(point.name, "offset", corner, seed) for corner in OFFSET_CORNERS
                      for seed in range(1, SAMPLES + 1)]

    # A run that fails is recorded with its reason, so the other points' runs are kept.
    def work(task):
        name, kind, corner, seed = task
        folder = out / name
        try:
            return decide_run(folder, corner) if kind == "decide" else offset_run(folder, corner, seed)
        except StudyError as error:
            return StudyError(str(error))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(work, tasks))

    records = {point.name: {"name": point.name, "candidate": point.candidate, "wiring": point.wiring,
                            "scale": point.scale, "nodes": list(point.nodes),
                            "sizes": {group: list(size) for group, size in point.sizes.items()},
                            "wiring_ff": {node: farads * 1e15 for node, farads in wires_of(point).items()},
                            "corners": {}, "offsets_mv": {}, "errors": []} for point in points}
    for (name, kind, corner, seed), result in zip(tasks, results):
        if isinstance(result, StudyError):
            records[name]["errors"].append(str(result))
        elif kind == "decide":
            records[name]["corners"][corner] = result
        else:
            records[name]["offsets_mv"].setdefault(corner, []).append(result)
    return [records[point.name] for point in points]


# FIGURES
def sigma(values):
    if len(values) < 2:
        raise StudyError(f"{len(values)} offset samples give no spread")
    return statistics.stdev(values)


def summary(record):
    if record.get("errors"):
        raise StudyError(f"{record['name']} has failed runs: {record['errors'][0]}")
    corners = record["corners"]
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise StudyError(f"{record['name']} has no run at {', '.join(missing)}")
    wrong = {name: corners[name]["wrong"] for name in CORNERS if name != ENERGY_CORNER}
    memory = {name: sum(corners[name]["memory_wrong_cm"].values()) for name in CORNERS}
    sigmas = {corner: sigma(values) for corner, values in record["offsets_mv"].items()}
    return {
        "delay_ps": corners[DELAY_CORNER]["delay_ps"],
        "energy_fj": corners[ENERGY_CORNER]["energy_fj"],
        "wrong": wrong,
        "memory": memory,
        "sigma_mv": sigmas,
        "mean_mv": {corner: statistics.fmean(values) for corner, values in record["offsets_mv"].items()},
    }


def show(value, digits=1):
    return "unresolved" if value is None else f"{value:.{digits}f}"


def report(records):
    lines = ["| point | candidate | wiring | ss_1v08_m40 delay (ps) | ff_1v32_125 energy (fJ) | wrong at "
             "ss_1v08_m40 / ss_1v32_m40 / tt | memory wrong (four corners) | offset sigma ff / ss (mV) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for record in records:
        if record.get("errors"):
            lines.append(f"| {record['name']} | {record['candidate']} | {record['wiring']} | failed: "
                         f"{len(record['errors'])} runs, the first {record['errors'][0]} | | | | |")
            continue
        figures = summary(record)
        wrong = " / ".join(str(figures["wrong"][name]) for name in ("ss_1v08_m40", "ss_1v32_m40", "tt"))
        sigmas = " / ".join(show(figures["sigma_mv"].get(corner), 2) if corner in figures["sigma_mv"] else "not run"
                            for corner in OFFSET_CORNERS)
        mode = record["wiring"] if record.get("scale", 1.0) == 1.0 else f"{record['wiring']} x {record['scale']:g}"
        if record.get("nodes"):
            mode += f" on {', '.join(record['nodes'])}"
        lines.append(f"| {record['name']} | {record['candidate']} | {mode} | {show(figures['delay_ps'])} "
                     f"| {show(figures['energy_fj'])} | {wrong} | {sum(figures['memory'].values())} | {sigmas} |")
    return "\n".join(lines)


def unresolved_cms(record, corner):
    return sorted(int(cm) for cm, count in record["corners"][corner]["wrong_cm"].items() if count)


# RECORDS FILE
def write_records(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(json.dumps(record, sort_keys=True, allow_nan=False) + "\n" for record in records))


def load_records(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise StudyError(f"can't read {path}: {error.strerror}") from None
    records = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except ValueError as error:
            raise StudyError(f"{path} line {number} is not JSON: {error}") from None
        if not isinstance(record, dict) or not {"name", "candidate", "corners", "offsets_mv"} <= set(record):
            raise StudyError(f"{path} line {number} is not a study record")
        for corner, figures in record["corners"].items():
            energy = figures.get("energy_fj") if isinstance(figures, dict) else None
            if not isinstance(energy, (int, float)) or not math.isfinite(energy) or energy <= 0:
                raise StudyError(f"{path} line {number}: {corner} has no energy")
        records.append(record)
    if not records:
        raise StudyError(f"{path} holds no records")
    return records


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="study", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="simulate the points and write their records")
    run.add_argument("--points", required=True)
    run.add_argument("--out", default="build/study")
    run.add_argument("--only", nargs="*", help="names of the points to run (default: all)")
    run.add_argument("--jobs", type=int, default=spice.workers())
    show_records = commands.add_parser("report", help="print the table of a records file")
    show_records.add_argument("--records", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            points = load_points(args.points)
            if args.only:
                unknown = sorted(set(args.only) - {point.name for point in points})
                if unknown:
                    raise StudyError(f"no point {', '.join(unknown)} in {args.points}")
                points = [point for point in points if point.name in args.only]
            if not 1 <= args.jobs <= spice.workers():
                raise StudyError(f"jobs must be 1 to {spice.workers()}, not {args.jobs}")
            records = run_points(points, args.out, args.jobs)
            write_records(records, Path(args.out) / "records.jsonl")
            print(report(records))
            failed = [record["name"] for record in records if record["errors"]]
            if failed:
                raise StudyError(f"runs failed on {', '.join(failed)}")
        else:
            records = load_records(args.records)
            print(report(records))
            failed = [record["name"] for record in records if record.get("errors")]
            if failed:
                raise StudyError(f"{args.records} records failed runs on {', '.join(failed)}")
    except (StudyError, netlists.NetlistError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
