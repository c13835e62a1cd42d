"""The joint front of delay and energy among the points that decide the whole common-mode range."""

import argparse
import datetime
import hashlib
import json
import math
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from designs.strongarm.study import netlists, run
from yamp import spice

# CORNERS
CORNERS = {"ss_1v08_m40": spice.Corner("ss", 1.08, -40), "tt": spice.Corner("tt", 1.2, 27),
           **{f"{process}_1v32_{'m40' if temp < 0 else temp}": spice.Corner(process, 1.32, temp)
              for process in spice.PROCESSES for temp in (-40, 125)}}
ENERGY_CORNERS = tuple(name for name, corner in CORNERS.items() if corner.vdd == 1.32)
JUDGED = ("ss_1v08_m40", "ss_1v32_m40", "tt")
DELAY_CORNER = "ss_1v08_m40"
OFFSET_CORNERS = ("ff_1v32_125", "ss_1v08_m40")
OUTSIDE_OFFSET_CORNERS = OFFSET_CORNERS + ("tt",)
SAMPLES = 40  # seeds 1 to 40, at run.OFFSET_CM
CM_SHOWN = ("600", "1000")  # common modes of the outside energy figures, in mV
POINT_KEYS = {"candidate", "like", "scale", "sizes", "outside"}
OUTSIDE_KEYS = {"delay_ps", "energy_fj_600", "energy_fj_1000", "sigma_mv", "wrong_450"}
SAVE_EVERY = 50  # results between writes of the records file


class FrontError(RuntimeError):
    """Points, records or figures that can't be read or judged."""


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


# POINTS
def load_points(path):
    """Every point of a points file as a dict, its wiring scaled; a point may start from the sizes of one above it."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FrontError(f"can't read the points in {path}: {error}") from None

    main_scale = table.get("main_scale")
    if not number(main_scale) or main_scale <= 0:
        raise FrontError(f"{path}: main_scale must be a positive number, not {main_scale!r}")
    wiring = table.get("wiring")
    if not isinstance(wiring, dict) or not isinstance(wiring.get("source"), str) \
            or not isinstance(wiring.get("ff"), dict) or not wiring["ff"]:
        raise FrontError(f"{path}: [wiring] must give a source and a [wiring.ff] table of fF a node")
    for node, value in wiring["ff"].items():
        if not number(value) or not 0 <= value < 1000:
            raise FrontError(f"{path}: wiring on {node} must be 0 to 1000 fF, not {value!r}")

    entries = table.get("point")
    if not isinstance(entries, dict) or not entries:
        raise FrontError(f"{path} holds no [point.NAME] tables")
    points = {}
    for name, entry in entries.items():
        where = f"{path}: point {name}"
        if not isinstance(entry, dict):
            raise FrontError(f"{where} is not a table")
        unknown = sorted(set(entry) - POINT_KEYS)
        if unknown:
            raise FrontError(f"{where} has unknown keys {', '.join(unknown)}")
        like = entry.get("like")
        if like is not None and like not in points:
            raise FrontError(f"{where}: like names no point above it, {like!r}")
        base = points[like] if like else {"candidate": None, "sizes": {}}
        candidate = entry.get("candidate", base["candidate"])
        own = entry.get("sizes", {})
        if not isinstance(own, dict):
            raise FrontError(f"{where}: sizes must be a table of [finger_w, units, length]")
        sizes = dict(base["sizes"], **{group: tuple(size) if isinstance(size, list) else size
                                        for group, size in own.items()})
        scale = entry.get("scale")
        if not number(scale) or not 0 <= scale <= 2:
            raise FrontError(f"{where}: scale must be 0 to 2, not {scale!r}")
        try:
            sizes = netlists.check_sizes(candidate, sizes)
        except netlists.NetlistError as error:
            raise FrontError(f"{where}: {error}") from None
        switched = netlists.nodes(candidate)
        unwired = [node for node in switched if node not in wiring["ff"]]
        if unwired:
            raise FrontError(f"{where}: the wiring table has no figure for {', '.join(unwired)}")
        outside = entry.get("outside")
        if outside is not None:
            check_outside(where, outside)
        points[name] = {"name": name, "candidate": candidate, "sizes": sizes, "scale": float(scale),
                        "main": scale == main_scale,
                        "wiring_ff": {node: wiring["ff"][node] * scale for node in switched},
                        "wiring_source": wiring["source"], "outside": outside}
    return list(points.values())


def check_outside(where, outside):
    if not isinstance(outside, dict) or set(outside) != OUTSIDE_KEYS:
        raise FrontError(f"{where}: outside must give exactly {', '.join(sorted(OUTSIDE_KEYS))}")
    sigmas = outside["sigma_mv"]
    if not isinstance(sigmas, dict) or set(sigmas) != set(OUTSIDE_OFFSET_CORNERS) \
            or not all(number(value) for value in sigmas.values()):
        raise FrontError(f"{where}: outside sigma_mv must give {', '.join(OUTSIDE_OFFSET_CORNERS)}")
    if not all(number(outside[key]) for key in OUTSIDE_KEYS - {"sigma_mv"}):
        raise FrontError(f"{where}: outside figures must be numbers")


def cell(point):
    wires = {node: femto * 1e-15 for node, femto in point["wiring_ff"].items()}
    return netlists.netlist(point["candidate"], point["sizes"], wires, drawn_diffusion=True,
                            title=f"{point['name']}: {point['candidate']}, part 3's extracted wiring x "
                                  f"{point['scale']:g}")


def digest(text):
    """A key of the cell and both benches, so that a record is run again when either bench changes."""
    benches = run.DECIDE.read_text() + run.OFFSET.read_text()
    return hashlib.sha256((text + benches).encode()).hexdigest()[:16]


# PICKS
def worst(values, corners):
    """(corner, value) of the greatest value over the corners; in a tie the corner named first wins."""
    found = None
    for corner in corners:
        if corner not in values:
            raise FrontError(f"no figure at {corner}")
        value = values[corner]
        if not number(value):
            raise FrontError(f"the figure at {corner} is not a number: {value!r}")
        if found is None or value > found[1]:
            found = (corner, value)
    if found is None:
        raise FrontError("no corners to pick from")
    return found


def front(points):
    """Names of the points that no other point beats in delay and energy, given [(name, delay, energy)].

    A point is beaten by one that is no worse in both and better in one, so two equal points both stay.
    """
    for name, delay, energy in points:
        if not (number(delay) and number(energy)):
            raise FrontError(f"{name} has no delay and energy to place on the front: {delay!r}, {energy!r}")
    return [name for name, delay, energy in points
            if not any(other_delay <= delay and other_energy <= energy
                       and (other_delay < delay or other_energy < energy)
                       for _, other_delay, other_energy in points)]


# FIGURES
def figures(record):
    """The summary figures of one record; a failed run, a missing corner or a short sample set raises."""
    name = record.get("name", "a record")
    if record.get("errors"):
        raise FrontError(f"{name} has failed runs: {record['errors'][0]}")
    corners = record.get("corners", {})
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FrontError(f"{name} has no run at {', '.join(missing)}")
    try:
        energy_corner, energy = worst({corner: corners[corner]["energy_fj"] for corner in ENERGY_CORNERS},
                                      ENERGY_CORNERS)
        wrong = {corner: corners[corner]["wrong"] for corner in JUDGED}
        memory = {corner: sum(corners[corner]["memory_wrong_cm"].values()) for corner in CORNERS}
        delay = corners[DELAY_CORNER]["delay_ps"]
        energy_cm = corners["ff_1v32_125"]["energy_cm_fj"]
        delay_cm = corners[DELAY_CORNER]["delay_cm_ps"]
    except (KeyError, TypeError, AttributeError) as error:
        raise FrontError(f"{name}: a corner's figures are garbled ({error!r})") from None
    if delay is not None and not number(delay):
        raise FrontError(f"{name}: the delay at {DELAY_CORNER} is not a number: {delay!r}")
    sigmas, means = {}, {}
    for corner, values in record.get("offsets_mv", {}).items():
        if not isinstance(values, list) or len(values) != SAMPLES or not all(number(value) for value in values):
            count = len(values) if isinstance(values, list) else 0
            raise FrontError(f"{name} has {count} offset samples at {corner}, not {SAMPLES} numbers")
        sigmas[corner], means[corner] = statistics.stdev(values), statistics.fmean(values)
    return {"delay_ps": delay, "energy_fj": energy, "energy_corner": energy_corner,
            "energy_by_corner_fj": {corner: corners[corner]["energy_fj"] for corner in ENERGY_CORNERS},
            "energy_cm_fj_ff_1v32_125": energy_cm, "delay_cm_ps_ss_1v08_m40": delay_cm,
            "wrong": wrong, "memory_wrong": memory, "sigma_mv": sigmas, "mean_mv": means}


def eligible(record, figure):
    """A point that may stand on the front: main wiring, every judged decision and memory pair right, a delay."""
    return (record["main"] and figure["delay_ps"] is not None and not any(figure["wrong"].values())
            and not any(figure["memory_wrong"][corner] for corner in JUDGED))


def front_of(records):
    """Names on the front of the records, which must all be complete."""
    table = {record["name"]: figures(record) for record in records}
    return front([(record["name"], table[record["name"]]["delay_ps"], table[record["name"]]["energy_fj"])
                  for record in records if eligible(record, table[record["name"]])])


def score(figure):
    return max(figure["delay_ps"] / 350.0, figure["energy_fj"] / 150.0)


# RUNS
def run_points(points, out, jobs, only=None, offsets=True):
    """Decide runs of the chosen points not already in the records, then the offset samples of the front.

    The front is drawn over every point of the file that has a record, so a staged run samples
    the front as it stands.
    """
    out = Path(out)
    path = out / "records.jsonl"
    kept = {record["name"]: record for record in load_records(path)} if path.exists() else {}
    stamp = {"date": datetime.date.today().isoformat(), "jobs": jobs, "commit": commit()}

    records, tasks = {}, []
    for point in points:
        name, text = point["name"], cell(point)
        old, inputs = kept.get(name), digest(text)
        chosen = only is None or name in only
        if old and old.get("inputs_sha") == inputs and (not chosen or not old.get("errors")):
            records[name] = dict(old, main=point["main"], wiring_source=point["wiring_source"])
            records[name].pop("outside", None)
            missing = [corner for corner in CORNERS if corner not in old["corners"]] if chosen else []
        elif chosen:
            folder = out / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cell.spice").write_text(text)
            records[name] = dict(
                {key: point[key] for key in ("name", "candidate", "scale", "main", "wiring_ff", "wiring_source")},
                sizes={group: list(size) for group, size in point["sizes"].items()}, inputs_sha=inputs,
                corners={}, offsets_mv={}, errors=[], **stamp)
            missing = list(CORNERS)
        else:
            continue
        if point["outside"]:
            records[name]["outside"] = point["outside"]
        tasks += [(name, "decide", corner, None) for corner in missing]
    pool_run(tasks, records, out, jobs, path)
    if not offsets:
        return records

    failed = [name for name, record in records.items() if record.get("errors")]
    if failed:
        raise FrontError(f"runs failed on {', '.join(failed)}, so the front can't be drawn")
    sampled = set(front_of(list(records.values())))
    sampled |= {name for name, record in records.items() if record.get("outside")}
    tasks = []
    for name in sorted(sampled):
        record = records[name]
        for corner in OUTSIDE_OFFSET_CORNERS if record.get("outside") else OFFSET_CORNERS:
            if len(record["offsets_mv"].get(corner, [])) != SAMPLES:
                record["offsets_mv"].pop(corner, None)
                tasks += [(name, "offset", corner, seed) for seed in range(1, SAMPLES + 1)]
    pool_run(tasks, records, out, jobs, path)
    return records


def pool_run(tasks, records, out, jobs, path):
    """Every task on the pool; the records file is written every SAVE_EVERY results and at the end.

    A run that is stopped keeps the corners it finished, and an offset corner only once all its
    samples are in, in the order of their seeds.
    """
    def work(task):
        name, kind, corner, seed = task
        folder = out / name
        try:
            if kind == "decide":
                return run.decide_run(folder, corner, CORNERS)
            return run.offset_run(folder, corner, seed, CORNERS)
        except run.StudyError as error:
            return error

    samples = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(work, task): task for task in tasks}
        for count, future in enumerate(as_completed(futures), 1):
            (name, kind, corner, seed), result = futures[future], future.result()
            if isinstance(result, run.StudyError):
                records[name]["errors"].append(str(result))
            elif kind == "decide":
                records[name]["corners"][corner] = result
            else:
                found = samples.setdefault((name, corner), {})
                found[seed] = result
                if len(found) == SAMPLES:
                    records[name]["offsets_mv"][corner] = [found[seed] for seed in sorted(found)]
            if count % SAVE_EVERY == 0:
                run.write_records(list(records.values()), path)
    run.write_records(list(records.values()), path)


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=run.ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    return done.stdout.strip() or "unknown"


# RECORDS FILE
def load_records(path):
    try:
        records = run.load_records(path)
    except run.StudyError as error:
        raise FrontError(str(error)) from None
    for record in records:
        missing = sorted({"scale", "main", "wiring_ff", "wiring_source", "sizes", "inputs_sha"} - set(record))
        if missing:
            raise FrontError(f"{path}: the record of {record['name']} lacks {', '.join(missing)}")
    return records


# TABLES
def show(value, digits=1):
    return "unresolved" if value is None else f"{value:.{digits}f}"


def compact(sizes):
    return ", ".join(f"{group} {finger:g}x{units} L{length:g}" for group, (finger, units, length) in sizes.items())


def sigma_text(figure, corners=OFFSET_CORNERS):
    return " / ".join(show(figure["sigma_mv"][corner], 2) if corner in figure["sigma_mv"] else "not run"
                      for corner in corners)


def report(records):
    source = {record["wiring_source"] for record in records}
    lines = [f"Wiring on every switched node of a candidate: {'; '.join(sorted(source))}, times the point's scale "
             "as a capacitor to vss.", "",
             "| point | candidate | wiring scale | ss_1v08_m40 delay (ps) | energy (fJ), corner | wrong at "
             "ss_1v08_m40 / ss_1v32_m40 / tt | memory wrong, judged / all 12 | sigma ff / ss (mV) | front |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    table = {}
    for record in records:
        if record.get("errors"):
            lines.append(f"| {record['name']} | {record['candidate']} | {record['scale']:g} | failed: "
                         f"{len(record['errors'])} runs, the first {record['errors'][0]} | | | | | |")
            continue
        table[record["name"]] = figure = figures(record)
    complete = [record for record in records if record["name"] in table]
    on_front = set(front_of(complete)) if len(complete) == len(records) else set()
    for record in complete:
        figure = table[record["name"]]
        wrong = " / ".join(str(figure["wrong"][corner]) for corner in JUDGED)
        memory = f"{sum(figure['memory_wrong'][corner] for corner in JUDGED)} / {sum(figure['memory_wrong'].values())}"
        lines.append(f"| {record['name']} | {record['candidate']} | {record['scale']:g} | {show(figure['delay_ps'])} "
                     f"| {show(figure['energy_fj'])}, {figure['energy_corner']} | {wrong} | {memory} "
                     f"| {sigma_text(figure)} | {'yes' if record['name'] in on_front else ''} |")

    lines += ["", "Front (main wiring scale, no wrong decision or memory pair at the judged corners):", "",
              "| point | sizes (finger um x units, L um) | delay (ps) | energy (fJ), corner | memory wrong, all 12 "
              "| sigma ff / ss (mV) | mean ff / ss (mV) | score |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for record in sorted((record for record in complete if record["name"] in on_front),
                         key=lambda record: table[record["name"]]["delay_ps"]):
        figure = table[record["name"]]
        means = " / ".join(show(figure["mean_mv"].get(corner), 2) if corner in figure["mean_mv"] else "not run"
                           for corner in OFFSET_CORNERS)
        lines.append(f"| {record['name']} | {compact(record['sizes'])} | {show(figure['delay_ps'])} "
                     f"| {show(figure['energy_fj'])}, {figure['energy_corner']} "
                     f"| {sum(figure['memory_wrong'].values())} | {sigma_text(figure)} | {means} "
                     f"| {score(figure):.3f} |")

    outside = [record for record in complete if record.get("outside")]
    if outside:
        lines += ["", "Reproduced points, outside figures against ours:", "",
                  "| point | wiring scale | energy at ff_1v32_125, 0.6 V (fJ) | at 1.0 V (fJ) | delay (ps) "
                  "| sigma ff / ss / tt (mV) | wrong at 0.45 V, ss_1v08_m40 |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for record in outside:
            figure, theirs = table[record["name"]], record["outside"]
            energy = figure["energy_cm_fj_ff_1v32_125"]
            wrong_low = record["corners"][DELAY_CORNER]["wrong_cm"].get("450")
            outside_sigmas = " / ".join(f"{theirs['sigma_mv'][corner]:.2f}" for corner in OUTSIDE_OFFSET_CORNERS)
            lines.append(
                f"| {record['name']} | {record['scale']:g} | {theirs['energy_fj_600']:.1f} / {show(energy.get(CM_SHOWN[0]))} "
                f"| {theirs['energy_fj_1000']:.1f} / {show(energy.get(CM_SHOWN[1]))} "
                f"| {theirs['delay_ps']:.0f} / {show(figure['delay_ps'])} "
                f"| {outside_sigmas} against {sigma_text(figure, OUTSIDE_OFFSET_CORNERS)} "
                f"| {theirs['wrong_450']} / {wrong_low} |")
    return "\n".join(lines)


# SUMMARY
def summary(records, generator):
    """The summary file's content; every record must be complete."""
    table = {record["name"]: figures(record) for record in records}
    on_front = set(front_of(records))
    sources = sorted({record["wiring_source"] for record in records})
    if len(sources) != 1:
        raise FrontError(f"the records name {len(sources)} wiring sources, not one")
    dates = sorted({record.get("date", "unknown") for record in records})
    jobs = sorted({str(record.get("jobs", "unknown")) for record in records})
    commits = sorted({record.get("commit", "unknown") for record in records})
    points = []
    for record in records:
        figure = table[record["name"]]
        points.append({
            "name": record["name"], "candidate": record["candidate"], "sizes": record["sizes"],
            "scale": record["scale"], "wiring_ff": {node: round(value, 2) for node, value in record["wiring_ff"].items()},
            "delay_ps": rounded(figure["delay_ps"]), "energy_fj": rounded(figure["energy_fj"]),
            "energy_corner": figure["energy_corner"],
            "energy_by_corner_fj": {key: rounded(value) for key, value in figure["energy_by_corner_fj"].items()},
            "energy_cm_fj_ff_1v32_125": {key: rounded(value)
                                         for key, value in figure["energy_cm_fj_ff_1v32_125"].items()},
            "delay_cm_ps_ss_1v08_m40": {key: rounded(value)
                                        for key, value in figure["delay_cm_ps_ss_1v08_m40"].items()},
            "wrong": figure["wrong"], "memory_wrong": figure["memory_wrong"],
            "sigma_mv": {key: round(value, 3) for key, value in figure["sigma_mv"].items()},
            "mean_mv": {key: round(value, 3) for key, value in figure["mean_mv"].items()},
            "front": record["name"] in on_front,
        })
    return {"generator": generator,
            "run": f"ngspice runs of {', '.join(dates)}, {', '.join(jobs)} workers, schematic netlists of the "
                   f"working tree on commit {', '.join(commits)}",
            "wiring_source": sources[0], "points": points}


def rounded(value):
    return None if value is None else round(value, 1)


def write_summary(content, path):
    # One point a line with no spaces keeps the committed file small and its diffs readable.
    head = {key: value for key, value in content.items() if key != "points"}
    text = json.dumps(head, allow_nan=False)[:-1] + ', "points": [\n'
    text += ",\n".join(json.dumps(point, allow_nan=False, separators=(",", ":"))
                        for point in content["points"]) + "\n]}\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="front", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("run", help="simulate the points, then the offset samples of the front")
    runs.add_argument("--points", required=True)
    runs.add_argument("--out", default="build/front")
    runs.add_argument("--only", nargs="*", help="names of the points to run (default: all)")
    runs.add_argument("--jobs", type=int, default=spice.workers())
    runs.add_argument("--no-offsets", action="store_true", help="stop after the decide runs")
    shown = commands.add_parser("report", help="print the tables of a records file")
    shown.add_argument("--records", required=True)
    written = commands.add_parser("summary", help="write the summary file of a records file")
    written.add_argument("--records", required=True)
    written.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            points = load_points(args.points)
            unknown = sorted(set(args.only or ()) - {point["name"] for point in points})
            if unknown:
                raise FrontError(f"no point {', '.join(unknown)} in {args.points}")
            if not 1 <= args.jobs <= spice.workers():
                raise FrontError(f"jobs must be 1 to {spice.workers()}, not {args.jobs}")
            run_points(points, args.out, args.jobs, set(args.only) if args.only else None,
                       offsets=not args.no_offsets)
            records = load_records(Path(args.out) / "records.jsonl")
        else:
            records = load_records(args.records)
        if args.command == "summary":
            generator = ("python3 -m designs.strongarm.study.front summary --records "
                         f"{args.records} --out {args.out}")
            write_summary(summary(records, generator), args.out)
        else:
            print(report(records))
        failed = [record["name"] for record in records if record.get("errors")]
        if failed:
            raise FrontError(f"runs failed on {', '.join(failed)}")
    except (FrontError, netlists.NetlistError) as error:
        print(f"front: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
