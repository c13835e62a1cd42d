"""Reach study of the StrongARM comparator: every point built, extracted and run on the decide bench."""

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from designs.strongarm.sizing import strongarm
from yamp import kit, spice
from yamp.benches import decide, offset
from yamp.sizing import devices

GENERATOR = "designs.strongarm.sizing.sweep"
ROOT = Path(__file__).resolve().parents[3]
BENCH = ROOT / "designs" / "strongarm" / "benches" / "decide.sp"
OFFSET_BENCH = ROOT / "designs" / "strongarm" / "benches" / "offset.sp"
SCHEMATIC_SCRIPT = ROOT / "designs" / "strongarm" / "schematic.py"
LAYOUT_SCRIPT = ROOT / "designs" / "strongarm" / "layout.py"

# CORNERS
CORNERS = {
    "tt": spice.Corner("tt", 1.2, 27),
    "ss_1v08_m40": spice.Corner("ss", 1.08, -40),
    "ff_1v32_125": spice.Corner("ff", 1.32, 125),
}
DELAY_CORNER = "ss_1v08_m40"
ENERGY_CORNER = "ff_1v32_125"
MAY_FAIL = tuple(f"delay{cycle:02d}" for cycle in range(decide.CYCLES))  # no crossing where a cycle does not resolve

# LIMITS
DELAY_LIMIT_PS = 350
ENERGY_LIMIT_FJ = 150
OFFSET_TARGET_MV = strongarm.OFFSET_TARGET_MV
AREA_LIMIT_UM2 = 400
LIMITS = {"delay": DELAY_LIMIT_PS, "energy": ENERGY_LIMIT_FJ, "offset": OFFSET_TARGET_MV, "area": AREA_LIMIT_UM2}
ROWS = ("delay", "energy", "offset", "area", "memory", "upper_decisions", "trip_point")
# The rows that the starting point of reach study part 3 meets, which an adopted point must keep.
# The decisions row is missed at 0.45 and 0.5 V at ss_1v08_m40, but every decision from 0.6 V up
# is right at the three corners. The trip point with mismatch off is within 0.2 mV at 5 of its
# 9 points on the starting layout, and a kept point must meet at least as many.
KEPT_ROWS = ("offset", "area", "memory", "upper_decisions", "trip_point")
UPPER_CM_MV = 600
TRIP_CMS = (0.45, 0.6, 1.0)
TRIP_LIMIT_MV = 0.2
TRIP_KEPT = 5

# OFFSET
# The offset row is held on the sample sigma of the extracted block with mismatch on, since
# the relation's latch term reads high at ff_1v32_125 (4.31 mV against 2.93 mV from signoff's
# Monte Carlo of part3_start). It is measured only on a point that keeps the area, memory and
# decisions rows, and the trip points only on one that keeps the offset row as well, since the
# samples cost 24 searches and the trip points nine. The samples run one after another in the
# point's worker, so the pool's jobs still bound the ngspice processes.
OFFSET_CORNER = "ff_1v32_125"
OFFSET_CM = 0.6  # V
OFFSET_SEEDS = tuple(range(1, 25))
GATED_ROWS = ("area", "memory", "upper_decisions")

# POINTS
# Every block of the layout is a centred pair in two rows, with half of each side's units in
# each row, one unit of a centre device on the axis of each row and one unit of an end
# pair's devices at the ends of a row.
PAIR_GROUPS = ("input", "latch_n", "latch_p", "pinput")
CENTRE_GROUPS = ("tail", "clkb_n", "clkb_p", "ptail")
END_GROUPS = ("reset_pq", "reset_out", "preset", "assist")
NAME_LENGTH = 64
NAME = re.compile(rf"[A-Za-z0-9][A-Za-z0-9_.-]{{0,{NAME_LENGTH - 1}}}")
DIGEST_LENGTH = 8  # hex digits of the hash that ends a point name too long to spell

# RUN FOLDER
SIZES = "sizes.toml"
SCHEMATIC = "strongarm.sch"
RAW_NETLIST = "build/netlist/strongarm.raw.spice"
NETLIST = "build/netlist/strongarm.spice"
GDS = "build/gds/strongarm.gds"
EXTRACTED = "build/extracted/strongarm.spice"
CONFIG = "signoff/point.toml"
RECORD = "record.json"
PRODUCTS = (SIZES, SCHEMATIC, "home", "build", "signoff", "decide", "offset", "tmp", "logs", RECORD)
SUBCKT = re.compile(r"(?m)^\.subckt strongarm ")
AREA = re.compile(r"(?m)^strongarm: ([\d.]+) x ([\d.]+) um, ([\d.]+) um2, written to ")
CRASH = re.compile(r"(?m)^(?:Traceback|ERROR\b)")
CONFIG_TEXT = """\
kind = "analog"
kit = "ihp-sg13g2"

[[cell]]
name = "strongarm"
layout = "build/gds/strongarm.gds"
schematic = "build/netlist/strongarm.spice"
ports = "clk inp inn outp outn vdd vss"
parasitics = "rc"
"""

# RECORDS
FIGURES = ("delay_ps", "energy_fj", "clock_fj", "wrong", "memory_wrong", "memory_range_wrong", "wrong_cm450",
           "wrong_cm1000", "wrong_upper", "delay_cm450_ps", "trip_mv")
# None where the cycles did not resolve, or where the trip point was not measured
MAYBE_NONE = ("delay_ps", "delay_cm450_ps", "trip_mv")
COUNTS = ("wrong", "memory_wrong", "memory_range_wrong", "wrong_cm450", "wrong_cm1000", "wrong_upper")
FIELDS = ("name", "status", "groups", "area_um2", "predicted_sigma_mv", "measured_sigma_mv", "measured_samples",
          "corners", "seconds")


class SweepError(RuntimeError):
    """A point, a run step or a records file that the sweep can't use."""


@dataclass(frozen=True)
class Point:
    name: str
    groups: dict  # group: (finger_w um, units, l um)


# POINTS
def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_point(point):
    """The point with its sizes rounded to the grid; a point the layout can't draw raises SweepError."""
    name = point.name
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise SweepError(f"point name {name!r} must be 1 to 64 letters, digits, '_', '.' or '-', "
                         f"since it names the run folder")
    if not isinstance(point.groups, dict) or sorted(point.groups) != sorted(strongarm.GROUPS):
        given = sorted(point.groups) if isinstance(point.groups, dict) else point.groups
        raise SweepError(f"point {name} must give exactly the groups {', '.join(strongarm.GROUPS)}, not {given}")
    groups = {}
    for group in strongarm.GROUPS:
        if group not in PAIR_GROUPS + CENTRE_GROUPS + END_GROUPS:
            raise SweepError(f"point {name}: the layout places no group {group}")
        entry = point.groups[group]
        if not isinstance(entry, (tuple, list)) or len(entry) != 3:
            raise SweepError(f"point {name}: {group} must be (finger_w, units, l), not {entry!r}")
        try:
            finger, units = strongarm.check_group(group, *entry[:2])
            length = strongarm.check_length(group, entry[2])
        except strongarm.SizingError as error:
            raise SweepError(f"point {name}: {error}") from None
        if group in PAIR_GROUPS and units % 2:
            raise SweepError(f"point {name}: {group} units must be even, since the layout draws half of "
                             f"each side in each of two rows, not {units}")
        if group in CENTRE_GROUPS and units != 2:
            raise SweepError(f"point {name}: {group} units must be 2, since the layout draws one unit on "
                             f"the axis of each of its block's two rows, not {units}")
        if group in END_GROUPS and units != 1:
            raise SweepError(f"point {name}: {group} units must be 1, since the layout draws one unit a "
                             f"device at the end of a block's row, not {units}")
        groups[group] = (finger, units, length)
    return Point(name, groups)


def load_points(path):
    """The points of a points file's [[point]] tables, each checked; any fault raises SweepError."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SweepError(f"{path}: no such points file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"can't read the points in {path}: {error}") from None
    unknown = sorted(set(data) - {"point"})
    if unknown:
        raise SweepError(f"{path}: unknown table or key {unknown[0]!r}; points go in [[point]] tables")
    entries = data.get("point")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise SweepError(f"{path} holds no [[point]] tables")

    points, seen = [], set()
    for index, entry in enumerate(entries, 1):
        name = entry.get("name")
        if not isinstance(name, str):
            raise SweepError(f"{path}: point {index} has no name")
        if name in seen:
            raise SweepError(f"{path}: point {name} is given twice")
        seen.add(name)
        unknown = sorted(set(entry) - {"name", *strongarm.GROUPS})
        if unknown:
            raise SweepError(f"{path}: point {name} has an unknown key {unknown[0]!r}")
        missing = [group for group in strongarm.GROUPS if group not in entry]
        if missing:
            raise SweepError(f"{path}: point {name} lacks the group {missing[0]}")
        groups = {}
        for group in strongarm.GROUPS:
            value = entry[group]
            if not isinstance(value, list) or len(value) != 3:
                raise SweepError(f"{path}: point {name}: {group} must be [finger_w, units, l], not {value!r}")
            groups[group] = tuple(value)
        try:
            points.append(check_point(Point(name, groups)))
        except SweepError as error:
            raise SweepError(f"{path}: {error}") from None
    return points


def groups_record(point):
    return {group: {"finger_w": finger, "units": units, "l": length}
            for group, (finger, units, length) in point.groups.items()}


def sizes_of(point):
    """Finger widths and unit counts of every device, and {group: l}."""
    finger_w, units = strongarm.expand({group: size[:2] for group, size in point.groups.items()})
    return finger_w, units, {group: size[2] for group, size in point.groups.items()}


def predictions_of(point, data):
    """Predictions at every sizing corner. Unlike size_point, a point over the offset target is kept."""
    missing = [name for name in CORNERS if name not in data["corners"]]
    if missing:
        raise SweepError(f"the device data has no {missing[0]} corner to predict the offset at")
    finger_w, units, lengths = sizes_of(point)
    return [strongarm.predict(name, values, data["mismatch"], finger_w, units, lengths)
            for name, values in data["corners"].items()]


# RUN STEPS
def command(arguments, folder, step, cwd=ROOT, environment=None):
    """Run a tool, keep its output in the run folder's logs, and return that output."""
    logs = folder / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run([str(argument) for argument in arguments], cwd=cwd, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SweepError(f"{step}: {arguments[0]} is not on PATH") from None
    text = done.stdout + done.stderr
    (logs / f"{step}.log").write_text(text)
    if done.returncode != 0:
        last = [line.strip() for line in text.strip().split("\n") if line.strip()][-2:]
        raise SweepError(f"{step} ended with exit code {done.returncode}: {' / '.join(last) or 'no output'}")
    return text


def schematic(folder):
    command([sys.executable, SCHEMATIC_SCRIPT, "--sizes", folder / SIZES, "--out", folder / SCHEMATIC],
            folder, "schematic")
    if not (folder / SCHEMATIC).is_file():
        raise SweepError(f"schematic: {SCHEMATIC} was not written")


def netlist(folder):
    """Netlist as make netlist does, with a HOME of the run folder's own."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    raw = folder / RAW_NETLIST
    raw.parent.mkdir(parents=True, exist_ok=True)
    rcfile = Path(kit.pdk_root(), kit.KIT, "libs.tech", "xschem", "xschemrc")
    environment = dict(os.environ, HOME=str(home), PDK=kit.KIT)
    command(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile,
             "--tcl", "set undo_type memory; set top_is_subckt 1",
             "-o", raw.parent, "-N", raw.name, folder / SCHEMATIC], folder, "netlist", environment=environment)
    try:
        text = raw.read_text()
    except OSError:
        raise SweepError(f"netlist: xschem wrote no {RAW_NETLIST}") from None
    if not SUBCKT.search(text):
        raise SweepError(f"netlist: xschem wrote no .subckt strongarm from {SCHEMATIC}")
    lines = [line for line in text.split("\n") if not line.startswith("** sch_path:")]
    (folder / NETLIST).write_text("\n".join([f"* Generated by xschem from {SCHEMATIC} ({GENERATOR})", *lines]))


def layout(folder):
    """Draw the layout and return its area in um2 from the script's closing line."""
    gds = folder / GDS
    # The kit's PCell library writes a preprocessed module under a fixed name in the temporary
    # folder, so workers that share one overwrite and delete each other's copy.
    scratch = folder / "tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=kit.klayout_path(), TMPDIR=str(scratch))
    # KLayout can end with status 0 after an exception in the script, so its output is read as well.
    text = command(["klayout", "-zz", "-rd", f"sizes={folder / SIZES}", "-rd", f"output={gds}", "-r", LAYOUT_SCRIPT],
                   folder, "layout", environment=environment)
    crash = CRASH.search(text)
    if crash:
        line = text[crash.start():].split("\n")[0].strip()
        raise SweepError(f"layout: the script failed: {line}")
    area = AREA.search(text)
    if not area:
        raise SweepError("layout: the script printed no 'strongarm: W x H um, A um2' line")
    if not gds.is_file():
        raise SweepError(f"layout: {GDS} was not written")
    return float(area[3])


def extract(folder):
    config = folder / CONFIG
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(CONFIG_TEXT)
    command(["signoff", "extract", CONFIG], folder, "extract", cwd=folder)
    if not (folder / EXTRACTED).is_file():
        raise SweepError(f"extract: signoff wrote no {EXTRACTED}")


def build(folder):
    """Schematic, netlist, layout and extracted netlist in the run folder; returns the layout's area."""
    schematic(folder)
    netlist(folder)
    area = layout(folder)
    extract(folder)
    return area


# SIMULATION
def run_bench(deck, folder):
    return spice.run(deck, folder, may_fail=MAY_FAIL)


def wrong_at(verdict, cm_mv):
    cycles = [cycle for cycle in verdict.cycles if cycle.index in decide.SWEEP and cycle.cm_mv == cm_mv]
    if len(cycles) != 2:
        raise SweepError(f"the decide bench runs {len(cycles)} cycles at {cm_mv} mV common mode, not 2")
    return sum(not cycle.correct for cycle in cycles)


def figures(text, vdd):
    """A corner's figures from the decide bench's log."""
    verdict = decide.judge(decide.read_record(text), vdd)
    return {
        "delay_ps": verdict.delay_ps,
        "energy_fj": verdict.energy_fj,
        "clock_fj": verdict.clock_fj,
        "wrong": verdict.wrong,
        "memory_wrong": verdict.memory_wrong,
        "memory_range_wrong": verdict.memory_range_wrong,
        "wrong_cm450": wrong_at(verdict, 450),
        "wrong_cm1000": wrong_at(verdict, 1000),
        "wrong_upper": sum(not cycle.correct for cycle in verdict.cycles
                           if cycle.index in decide.SWEEP and cycle.cm_mv >= UPPER_CM_MV),
        "delay_cm450_ps": verdict.delay_cm_ps.get(450),
        "trip_mv": None,
    }


def simulate(folder, name):
    """Run the decide bench at one corner on the extracted netlist, in a folder of its own."""
    corner = CORNERS[name]
    run_folder = folder / "decide" / name
    try:
        run_bench(spice.bench_deck(BENCH, folder / EXTRACTED, corner), run_folder)
    except spice.SpiceError as error:
        raise SweepError(f"{name}: {error}") from None
    try:
        text = (run_folder / "run.log").read_text()
    except OSError:
        raise SweepError(f"{name}: the decide run left no run.log in {run_folder}") from None
    try:
        return figures(text, corner.vdd)
    except decide.DecideError as error:
        raise SweepError(f"{name}: the decide post can't judge the run: {error}") from None


def trip_points(folder, name):
    """{cm in mV as text: trip point in mV} at one corner, from the offset bench with mismatch off."""
    corner = CORNERS[name]
    found = {}
    for cm in TRIP_CMS:
        run_folder = folder / "offset" / f"{name}_cm{round(cm * 1000)}"
        try:
            text = spice.run(spice.bench_deck(OFFSET_BENCH, folder / EXTRACTED, corner, params={"cm": cm}),
                             run_folder)
            found[str(round(cm * 1000))] = offset.search(offset.read_record(text), corner.vdd).offset_mv
        except (spice.SpiceError, offset.SearchError) as error:
            raise SweepError(f"{name}: the trip point at {cm} V can't be found: {error}") from None
    return found


def offset_sample(folder, seed):
    """The offset in mV of one mismatch sample of the extracted block."""
    corner = CORNERS[OFFSET_CORNER]
    run_folder = folder / "offset" / f"{OFFSET_CORNER}_seed{seed}"
    try:
        text = spice.run(spice.bench_deck(OFFSET_BENCH, folder / EXTRACTED, corner, {"cm": OFFSET_CM}, seed=seed),
                         run_folder)
        return offset.search(offset.read_record(text), corner.vdd).offset_mv
    except (spice.SpiceError, offset.SearchError) as error:
        raise SweepError(f"{OFFSET_CORNER}: the offset of seed {seed} can't be found: {error}") from None


def measure_offset(folder):
    """(sample sigma in mV, samples) over the seeds; a sample that can't be found raises SweepError."""
    found = [offset_sample(folder, seed) for seed in OFFSET_SEEDS]
    return statistics.stdev(found), len(found)


# POINT RUN
def check_corners(corners):
    if isinstance(corners, str) or not corners or any(name not in CORNERS for name in corners):
        raise SweepError(f"corners must be some of {', '.join(CORNERS)}, not {corners!r}")


def blank_record(point, corners):
    return {"name": point.name, "status": "failed: not run", "groups": groups_record(point), "area_um2": None,
            "predicted_sigma_mv": None, "measured_sigma_mv": None, "measured_samples": None,
            "corners": dict.fromkeys(corners), "seconds": None}


def clean(folder):
    """Remove what an earlier run of the point left, and nothing else in the folder."""
    for name in PRODUCTS:
        path = folder / name
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        elif path.exists() or path.is_symlink():
            path.unlink()


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def run_point(point, out, data, corners=tuple(CORNERS), source="build/sizing/devices.json"):
    """Build, extract and simulate one point in OUT/NAME and return its record.

    A point the layout can't draw raises SweepError before anything is built. After that,
    every fault of a step is caught and recorded as the point's status, so the sweep goes
    on with the other points.
    """
    start = time.monotonic()
    point = check_point(point)
    check_corners(corners)
    record = blank_record(point, corners)
    folder = Path(out) / point.name
    try:
        folder.mkdir(parents=True, exist_ok=True)
        clean(folder)

        # SIZES
        predictions = predictions_of(point, data)
        record["predicted_sigma_mv"] = {prediction.corner: prediction.offset_mv for prediction in predictions}
        finger_w, units, lengths = sizes_of(point)
        text = strongarm.render(finger_w, predictions, f"{source} and the sweep point {point.name}", units, lengths)
        (folder / SIZES).write_text(text)

        # BUILD
        record["area_um2"] = build(folder)

        # CORNERS
        for name in corners:
            record["corners"][name] = simulate(folder, name)
        record["status"] = "ok"

        # OFFSET AND TRIP POINTS
        # The kept rows are judged at all three corners, so a run of fewer measures neither.
        held = passes(record) if sorted(corners) == sorted(CORNERS) else {}
        if held and all(held[row] for row in GATED_ROWS):
            record["measured_sigma_mv"], record["measured_samples"] = measure_offset(folder)
            if passes(record)["offset"]:
                for name in corners:
                    record["corners"][name]["trip_mv"] = trip_points(folder, name)
    except (SweepError, spice.SpiceError, strongarm.SizingError, kit.KitError, OSError) as error:
        record["status"] = f"failed: {error}"
    record["seconds"] = round(time.monotonic() - start, 1)
    if folder.is_dir():
        write_atomic(folder / RECORD, json.dumps(record, indent=1) + "\n")
    return record


def reusable(folder, point, corners):
    """The record a finished run of the same sizes left in the folder, or None."""
    try:
        record = json.loads((folder / RECORD).read_text())
        check_record(record, corners)
    except (OSError, ValueError, SweepError):
        return None
    if record["status"] != "ok" or record["name"] != point.name or record["groups"] != groups_record(point):
        return None
    return record


def sweep(points, out, data, jobs, corners=tuple(CORNERS), source="build/sizing/devices.json", limit=None,
          echo=print):
    """Run every point in a pool of jobs workers and write OUT/records.jsonl in the order of the names.

    With a limit, at most that many points are run, first by name; reused points don't
    count, and the points left over are recorded as not run.
    """
    for what, value in (("jobs", jobs), ("limit", 1 if limit is None else limit)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SweepError(f"{what} must be a whole number of at least 1, not {value!r}")
    check_corners(corners)
    points = [check_point(point) for point in points]
    names = [point.name for point in points]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise SweepError(f"point {duplicates[0]} is given twice")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    records, pending = {}, []
    for point in sorted(points, key=lambda point: point.name):
        record = reusable(out / point.name, point, corners)
        if record is None:
            pending.append(point)
        else:
            records[point.name] = record
            echo(f"{point.name}: reused, {record['status']}")
    if limit is not None:
        for point in pending[limit:]:
            records[point.name] = blank_record(point, corners) | {
                "status": f"failed: not run, over the limit of {limit} points"}
            echo(f"{point.name}: {records[point.name]['status']}")
        pending = pending[:limit]

    if pending:
        with ProcessPoolExecutor(max_workers=min(jobs, len(pending))) as pool:
            futures = {pool.submit(run_point, point, out, data, corners, source): point for point in pending}
            for future in as_completed(futures):
                point = futures[future]
                try:
                    record = future.result()
                except Exception as error:  # a worker that died is a failed point, never a skipped one
                    record = blank_record(point, corners) | {"status": f"failed: the worker crashed: {error!r}"}
                records[point.name] = record
                took = "" if record["seconds"] is None else f", {record['seconds']:.1f} s"
                echo(f"{point.name}: {record['status']}{took}")

    ordered = [records[name] for name in sorted(records)]
    write_atomic(out / "records.jsonl", "".join(json.dumps(record) + "\n" for record in ordered))
    return ordered


# RECORDS
def check_record(record, corners=tuple(CORNERS)):
    """The record, once every field is there and every figure is a number; anything else raises SweepError."""
    if not isinstance(record, dict):
        raise SweepError(f"a record must be a JSON object, not {type(record).__name__}")
    name = record.get("name", "?")
    if "offset_sigma_mv" in record and "measured_sigma_mv" not in record:
        raise SweepError(f"record {name} holds only the predicted offset sigma, from a sweep that measured none; "
                         f"run the sweep again")
    missing = [field for field in FIELDS if field not in record]
    if missing:
        raise SweepError(f"record {name} lacks the field {missing[0]}")
    status = record["status"]
    if not isinstance(record["name"], str) or not NAME.fullmatch(record["name"]) or not isinstance(status, str):
        raise SweepError(f"record {name!r}: the name must be a point name and the status a string")
    if status != "ok" and not status.startswith("failed: "):
        raise SweepError(f"record {name}: status must be 'ok' or 'failed: reason', not {status!r}")
    groups = record["groups"]
    if not isinstance(groups, dict) or sorted(groups) != sorted(strongarm.GROUPS):
        raise SweepError(f"record {name} must give exactly the groups {', '.join(strongarm.GROUPS)}")
    for group, entry in groups.items():
        if not isinstance(entry, dict) or not all(number(entry.get(key)) for key in ("finger_w", "units", "l")):
            raise SweepError(f"record {name}: group {group} lacks a finger_w, units or l number")
    if status != "ok":
        return record

    if not number(record["area_um2"]):
        raise SweepError(f"record {name}: area_um2 is not a number: {record['area_um2']!r}")
    sigmas = record["predicted_sigma_mv"]
    if not isinstance(sigmas, dict) or not sigmas or not all(number(value) for value in sigmas.values()):
        raise SweepError(f"record {name}: predicted_sigma_mv must map corners to numbers")
    # No measurement where the point missed a row that gates it
    measured, samples = record["measured_sigma_mv"], record["measured_samples"]
    if (measured is None) != (samples is None):
        raise SweepError(f"record {name}: measured_sigma_mv and measured_samples must both be given or both null")
    if measured is not None and not (number(measured) and measured > 0):
        raise SweepError(f"record {name}: measured_sigma_mv is not a sigma: {measured!r}")
    if samples is not None and not (number(samples) and samples == int(samples) and samples >= 2):
        raise SweepError(f"record {name}: measured_samples must be a whole number of at least 2, not {samples!r}")
    if not isinstance(record["corners"], dict) or sorted(record["corners"]) != sorted(corners):
        raise SweepError(f"record {name} must give figures at exactly the corners {', '.join(corners)}")
    for corner, values in record["corners"].items():
        if not isinstance(values, dict):
            raise SweepError(f"record {name}: {corner} holds no figures")
        for field in FIGURES:
            if field not in values:
                raise SweepError(f"record {name}: {corner} lacks the field {field}")
            value = values[field]
            if value is None and field in MAYBE_NONE:
                continue
            if field == "trip_mv":
                expected = sorted(str(round(cm * 1000)) for cm in TRIP_CMS)
                if not isinstance(value, dict) or sorted(value) != expected or not all(map(number, value.values())):
                    raise SweepError(f"record {name}: {corner} trip_mv must map {', '.join(expected)} mV "
                                     f"to numbers, not {value!r}")
                continue
            if not number(value) or (field in COUNTS and value != int(value)):
                raise SweepError(f"record {name}: {corner} {field} is not a number: {value!r}")
    return record


def load_records(path):
    """Every record of a records file, checked; a missing, empty or garbled file raises SweepError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"can't read the records in {path}: {error.strerror}") from None
    records, names = [], set()
    for line_number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except ValueError as error:
            raise SweepError(f"{path}:{line_number}: not a JSON record: {error}") from None
        try:
            check_record(record)
        except SweepError as error:
            raise SweepError(f"{path}:{line_number}: {error}") from None
        if record["name"] in names:
            raise SweepError(f"{path}:{line_number}: record {record['name']} is given twice")
        names.add(record["name"])
        records.append(record)
    if not records:
        raise SweepError(f"{path} holds no records")
    return records


# FRONT AND BEST
def delay_of(record):
    """The delay at the slow corner in ps; an unresolved delay is infinitely slow."""
    delay = record["corners"][DELAY_CORNER]["delay_ps"]
    return math.inf if delay is None else delay


def energy_of(record):
    return record["corners"][ENERGY_CORNER]["energy_fj"]


def predicted_of(record):
    """The relation's offset sigma at its worst sizing corner."""
    return max(record["predicted_sigma_mv"].values())


def passes(record, limits=LIMITS):
    """{row: bool} for every row; a failed record passes none."""
    check_record(record)
    if record["status"] != "ok":
        return dict.fromkeys(ROWS, False)
    return {
        "delay": delay_of(record) <= limits["delay"],
        "energy": energy_of(record) <= limits["energy"],
        "offset": record["measured_sigma_mv"] is not None and record["measured_sigma_mv"] <= limits["offset"],
        "area": record["area_um2"] <= limits["area"],
        "memory": all(record["corners"][name]["memory_wrong"] == 0 for name in CORNERS),
        "upper_decisions": all(record["corners"][name]["wrong_upper"] == 0 for name in CORNERS),
        "trip_point": trip_met(record) >= TRIP_KEPT,
    }


def trip_met(record):
    """How many of the trip points lie within the limit; none where they were not measured."""
    values = [record["corners"][name]["trip_mv"] for name in CORNERS]
    if any(value is None for value in values):
        return 0
    return sum(abs(trip) <= TRIP_LIMIT_MV * (1 + 1e-9) for value in values for trip in value.values())


def ok_records(records):
    return [record for record in records if check_record(record)["status"] == "ok"]


def dominates(first, second):
    better = (delay_of(first) <= delay_of(second), energy_of(first) <= energy_of(second))
    strictly = (delay_of(first) < delay_of(second), energy_of(first) < energy_of(second))
    return all(better) and any(strictly)


def front(records):
    """The ok records that no other beats in both slow-corner delay and fast-corner energy."""
    candidates = ok_records(records)
    kept = [record for record in candidates if not any(dominates(other, record) for other in candidates)]
    return sorted(kept, key=lambda record: (energy_of(record), record["name"]))


def kept_rows(records):
    return [record for record in ok_records(records) if all(passes(record)[row] for row in KEPT_ROWS)]


def score(record):
    return max(delay_of(record) / DELAY_LIMIT_PS, energy_of(record) / ENERGY_LIMIT_FJ)


def wrong_of(record):
    return sum(record["corners"][name]["wrong"] for name in CORNERS)


def best(records):
    """The record with the fewest wrong decisions, then of least score, among those that keep the kept rows, or None.

    Delay and energy stay more than twice their limits on every point, while the decisions row can
    still be met, so the decisions rank first.
    """
    return min(kept_rows(records),
               key=lambda record: (wrong_of(record), score(record), energy_of(record), record["name"]), default=None)


def best_within_energy(records):
    """The fastest resolved record within the energy limit among those that keep the kept rows, or None."""
    candidates = [record for record in kept_rows(records)
                  if energy_of(record) <= ENERGY_LIMIT_FJ and delay_of(record) < math.inf]
    return min(candidates, key=lambda record: (delay_of(record), energy_of(record), record["name"]), default=None)


# REPORT
def show(value, digits=1):
    if value is None:
        return "unresolved"
    if value == math.inf:
        return "inf"
    return f"{value:.{digits}f}"


def report(records):
    """Markdown lines: the table of every point, then the front and the best points."""
    records = sorted(records, key=lambda record: record["name"])
    on_front = {record["name"] for record in front(records)}
    columns = ["point", *strongarm.GROUPS, "area um2", "predicted sigma mV", "measured sigma mV", "ss delay ps", "ff energy fJ", "tt delay ps",
               "tt energy fJ", "ss wrong 0.45 V", "ss wrong 1.0 V", "trip points met", "front", "notes"]
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for record in records:
        sizes = [f"{entry['finger_w']:g}x{entry['units']} at {entry['l']:g}" for entry in record["groups"].values()]
        if record["status"] != "ok":
            blank = len(columns) - len(sizes) - 3
            cells = [record["name"], *sizes, *["-"] * blank, "", record["status"]]
        else:
            slow, fast, typical = (record["corners"][name] for name in (DELAY_CORNER, ENERGY_CORNER, "tt"))
            misses = [row for row, passed in passes(record).items() if not passed]
            measured = record["measured_sigma_mv"]
            cells = [record["name"], *sizes, show(record["area_um2"]), show(predicted_of(record), 2),
                     "not measured" if measured is None else show(measured, 2),
                     show(slow["delay_ps"]), show(fast["energy_fj"]), show(typical["delay_ps"]),
                     show(typical["energy_fj"]), str(slow["wrong_cm450"]), str(slow["wrong_cm1000"]),
                     f"{trip_met(record)} of 9" if typical["trip_mv"] is not None else "not measured",
                     "yes" if record["name"] in on_front else "",
                     "misses " + ", ".join(misses) if misses else "meets every row"]
        lines.append("| " + " | ".join(cells) + " |")

    failed = [record["name"] for record in records if record["status"] != "ok"]
    lines += ["", f"Front in {DELAY_CORNER} delay and {ENERGY_CORNER} energy: "
              + (", ".join(record["name"] for record in front(records)) or "no ok point")]
    chosen = best(records)
    if chosen is None:
        lines.append(f"Best: no ok point keeps {', '.join(KEPT_ROWS)}")
    else:
        lines.append(f"Best: {chosen['name']}, score {show(score(chosen), 3)} ({show(delay_of(chosen))} ps "
                     f"at {DELAY_CORNER}, {show(energy_of(chosen))} fJ at {ENERGY_CORNER})")
    fastest = best_within_energy(records)
    if fastest is None:
        lines.append(f"Best within {ENERGY_LIMIT_FJ} fJ: no point")
    else:
        lines.append(f"Best within {ENERGY_LIMIT_FJ} fJ: {fastest['name']}, {show(delay_of(fastest))} ps "
                     f"at {DELAY_CORNER}, {show(energy_of(fastest))} fJ at {ENERGY_CORNER}")
    if failed:
        lines.append(f"Failed: {', '.join(failed)}")
    return lines


# OPTIMISER
# Each round runs the one-step neighbours of the best point so far, a group at a time: the
# next finger up and down its ladder, and the other unit count at about the same width.
# Every group keeps its gate length.
LADDERS = {
    "tail": (1.0, 1.5, 2.0, 2.5, 3.0),
    "input": tuple(round(0.25 * step, 2) for step in range(6, 17)),
    "latch_n": (0.6, 0.8, 1.0, 1.2, 1.5, 2.0),
    "latch_p": (0.5, 0.6, 0.8, 1.0, 1.2),
    "reset_pq": (0.4, 0.5, 0.6, 0.8),
    "reset_out": (0.5, 0.6, 0.8, 1.0),
    "clkb_n": (0.2, 0.25, 0.3, 0.4),
    "clkb_p": (0.4, 0.5, 0.6, 0.8),
    "ptail": (0.6, 0.8, 1.0, 1.2, 1.5),
    "pinput": (0.5, 0.6, 0.8, 1.0, 1.2),
    "preset": (0.3, 0.4, 0.5, 0.6),
    "assist": (0.5, 0.8, 1.0, 1.2, 1.5),
}
UNIT_CHOICES = {"tail": (2,), "input": (4, 6), "latch_n": (2, 4), "latch_p": (2, 4), "reset_pq": (1,),
                "reset_out": (1,), "clkb_n": (2,), "clkb_p": (2,), "ptail": (2,), "pinput": (2, 4),
                "preset": (1,), "assist": (1,)}
LETTERS = {"tail": "t", "input": "i", "latch_n": "n", "latch_p": "p", "reset_pq": "r", "reset_out": "o",
           "clkb_n": "cn", "clkb_p": "cp", "ptail": "pt", "pinput": "pi", "preset": "pr", "assist": "a"}


def spelled(group, size):
    finger, units, length = size
    return f"{LETTERS[group]}{finger:g}x{units}l{round(length * 100)}".replace(".", "d")


def point_name(groups):
    """A name that spells the sizes, so a point found twice keeps one folder.

    A spelling longer than a name's 64 characters keeps the groups that fit and ends in a hash
    of the whole spelling, which tells apart points that differ only further on.
    """
    parts = [spelled(group, groups[group]) for group in strongarm.GROUPS]
    whole = "-".join(parts)
    if len(whole) <= NAME_LENGTH:
        return whole
    digest = hashlib.sha1(whole.encode()).hexdigest()[:DIGEST_LENGTH]
    kept = []
    for part in parts:
        if len("-".join([*kept, part, digest])) > NAME_LENGTH:
            break
        kept.append(part)
    return "-".join([*kept, digest])


def point_of(record):
    groups = {group: (float(entry["finger_w"]), int(entry["units"]), float(entry["l"]))
              for group, entry in record["groups"].items()}
    return check_point(Point(record["name"], groups))


def nearest(ladder, value):
    return min(ladder, key=lambda step: (abs(step - value), step))


def neighbours(point):
    found = []
    for group in strongarm.GROUPS:
        finger, units, length = point.groups[group]
        ladder = LADDERS[group]
        moves = []
        if finger in ladder:
            index = ladder.index(finger)
            moves += [(ladder[index + step], units) for step in (-1, 1) if 0 <= index + step < len(ladder)]
        else:
            moves.append((nearest(ladder, finger), units))
        moves += [(nearest(ladder, finger * units / other), other) for other in UNIT_CHOICES[group] if other != units]
        for move in moves:
            groups = dict(point.groups) | {group: (*move, length)}
            if groups != point.groups:
                found.append(check_point(Point(point_name(groups), groups)))
    unique = {}
    for candidate in found:
        unique.setdefault(tuple(sorted(candidate.groups.items())), candidate)
    return sorted(unique.values(), key=lambda candidate: candidate.name)


def optimise(points, out, data, jobs, rounds, source="build/sizing/devices.json", echo=print):
    """The points, then up to rounds - 1 rounds of the best point's neighbours; every record comes back."""
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 1:
        raise SweepError(f"rounds must be a whole number of at least 1, not {rounds!r}")
    pool = [check_point(point) for point in points]
    for number_of_round in range(1, rounds + 1):
        echo(f"round {number_of_round}: {len(pool)} points")
        records = sweep(pool, out, data, jobs, source=source, echo=echo)
        chosen = best(records)
        if chosen is None or number_of_round == rounds:
            break
        known = {tuple(sorted(point.groups.items())) for point in pool}
        fresh = [point for point in neighbours(point_of(chosen)) if tuple(sorted(point.groups.items())) not in known]
        echo(f"round {number_of_round}: best {chosen['name']}, score {score(chosen):.3f}, "
             f"{len(fresh)} new neighbours")
        if not fresh:
            break
        pool += fresh
    return records


# ADOPT
def point_text(record, source):
    lines = [
        f"# Generated by {GENERATOR} from {source} (make reach). Edit the points and run the sweep again, "
        f"not this file.",
        f"# Score {score(record):.3f}: {show(delay_of(record))} ps at {DELAY_CORNER}, "
        f"{show(energy_of(record))} fJ at {ENERGY_CORNER}, {record['measured_sigma_mv']:.2f} mV offset sigma "
        f"measured at {OFFSET_CORNER} ({predicted_of(record):.2f} mV predicted), {record['area_um2']:.1f} um2.",
        "",
        "[point]",
        f'name = "{record["name"]}"',
    ]
    for group in strongarm.GROUPS:
        entry = record["groups"][group]
        lines += ["", f"[group.{group}]", f"finger_w = {float(entry['finger_w'])}", f"units = {int(entry['units'])}",
                  f"l = {float(entry['l'])}"]
    lines += ["", f"# Sample sigma of the extracted block's offset over {record['measured_samples']} mismatch seeds "
              f"at {OFFSET_CM} V common mode, from {source}",
              "[offset]", f"measured_sigma_mv = {record['measured_sigma_mv']:.3f}",
              f"samples = {int(record['measured_samples'])}", f'corner = "{OFFSET_CORNER}"']
    return "\n".join(lines) + "\n"


def adopt(records_path, out):
    records = load_records(records_path)
    chosen = best(records)
    if chosen is None:
        raise SweepError(f"no ok point in {records_path} keeps {', '.join(KEPT_ROWS)}, so none can be adopted")
    write_atomic(out, point_text(chosen, Path(records_path).as_posix()))
    # Read back as strongarm reads it, so a file it would refuse is never left as adopted.
    try:
        strongarm.load_point(out)
    except strongarm.SizingError as error:
        Path(out).unlink()
        raise SweepError(f"the adopted point does not read back: {error}") from None
    return chosen


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Reach study of the StrongARM comparator.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="build, extract and simulate every point")
    run.add_argument("--points", required=True, help="TOML file of [[point]] tables")
    run.add_argument("--data", default="build/sizing/devices.json")
    run.add_argument("--out", default="build/reach")
    run.add_argument("--jobs", type=int, default=spice.workers())
    run.add_argument("--limit", type=int, help="run at most this many points that can't be reused")
    shown = commands.add_parser("report", help="print the table, the front and the best point")
    shown.add_argument("--records", default="build/reach/records.jsonl")
    search = commands.add_parser("optimise", help="run the points, then rounds of the best point's neighbours")
    search.add_argument("--points", required=True, help="TOML file of [[point]] tables")
    search.add_argument("--data", default="build/sizing/devices.json")
    search.add_argument("--out", default="build/reach")
    search.add_argument("--jobs", type=int, default=spice.workers())
    search.add_argument("--rounds", type=int, default=12, help="rounds, the first being the points themselves")
    chosen = commands.add_parser("adopt", help="write the best point as a point file")
    chosen.add_argument("--records", default="build/reach/records.jsonl")
    chosen.add_argument("--out", default="designs/strongarm/reach_point.toml")
    args = parser.parse_args(argv)

    try:
        if args.command in ("run", "optimise"):
            points, data = load_points(args.points), devices.load(args.data)
            source = Path(args.data).as_posix()
            if args.command == "run":
                records = sweep(points, args.out, data, args.jobs, source=source, limit=args.limit)
            else:
                records = optimise(points, args.out, data, args.jobs, args.rounds, source=source)
            failed = [record["name"] for record in records if record["status"] != "ok"]
            print(f"sweep: {len(records) - len(failed)} of {len(records)} points ok, "
                  f"records in {Path(args.out) / 'records.jsonl'}")
            if failed:
                print(f"sweep: error: failed points: {', '.join(failed)}", file=sys.stderr)
                return 1
        elif args.command == "report":
            print("\n".join(report(load_records(args.records))))
        else:
            record = adopt(args.records, args.out)
            print(f"sweep: adopted {record['name']} into {args.out}")
    except (SweepError, devices.DeviceDataError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
