"""Own ngspice runs of a bench deck at one corner, each in a run folder of its own."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from yamp import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAILED = re.compile(r"^\s*(?:\.?meas\w*\s+\w+\s+(\w+)\s.*failed!|error: measure\s+(\w+))", re.I)
TROUBLE = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                     r"Undefined parameter|Unable to open|no such vector|could not find a valid modelname", re.I)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpiceError(RuntimeError):
    """An own ngspice run that failed or printed what it must not."""


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SpiceError(f"process {self.process!r} is not one of {', '.join(PROCESSES)}")


def workers():
    """The cores this process may run on, as nproc counts them."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def model_lines(corner, seed=None):
    """The kit's MOS models at the corner; a seed (1 or more) draws one mismatch sample."""
    folder = Path(kit.pdk_root(), kit.KIT, "libs.tech", "ngspice", "models")
    if seed is None:
        section = f"mos_{corner.process}"
    elif isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SpiceError(f"a mismatch seed is a whole number of at least 1, not {seed!r}")
    else:
        section = f"mos_{corner.process}_mismatch"
    lines = [f".lib {folder / 'cornerMOSlv.lib'} {section}", f".lib {folder / 'cornerMOShv.lib'} {section}"]
    return lines + [f".option seed={seed}"] * (seed is not None)


def spiceinit():
    """The kit's OSDI lines, since a run under an empty HOME finds no start-up file of its own."""
    folder = Path(kit.pdk_root(), kit.KIT, "libs.tech", "ngspice", "osdi")
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise SpiceError(f"{folder} holds no compiled OSDI models")
    return "\n".join(["set num_threads=1", *(f"osdi '{path}'" for path in models)]) + "\n"


def bench_deck(bench, netlist, corner, params=None, seed=None):
    """A whole deck: the bench with its title, the kit's models at the corner, and the cell's netlist."""
    bench, netlist = Path(bench), Path(netlist)
    for path in (bench, netlist):
        if not path.is_file():
            raise SpiceError(f"{path} is not there")
    lines = bench.read_text().split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    head = [lines[0], *model_lines(corner, seed), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
            f'.include "{netlist.resolve()}"']
    # The last .param wins, as in signoff's runs, so the bench's own defaults give way.
    tail = [f".param {name}={float(value):.12g}" for name, value in (params or {}).items()]
    return "\n".join(head + body + tail + [".end", ""])


def run(deck, folder, may_fail=()):
    """Run a deck in its own folder and return the log text; any error raises SpiceError.

    A failed measure named in may_fail (lower case) is let through, as a bench's may_fail
    list does in signoff, and the post must then read it as missing.
    """
    if isinstance(may_fail, str):
        raise SpiceError(f"may_fail is a collection of measure names, not the string {may_fail!r}")
    allowed = {name.lower() for name in may_fail}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=kit.KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    lines = [line for line in text.split("\n") if not excused(line, allowed)]
    trouble = [line.strip() for line in lines if TROUBLE.search(line)]
    failed = [match[1] or match[2] for match in map(FAILED.match, lines) if match]
    if done.returncode != 0 or trouble or failed:
        why = trouble[:2] or [f"measure {name} failed" for name in failed[:2]] or [f"exit code {done.returncode}"]
        raise SpiceError(f"ngspice failed in {folder}: {'; '.join(why)}")
    if "Doing analysis at TEMP" not in text:
        raise SpiceError(f"ngspice ran no analysis in {folder}")
    return text


def excused(line, may_fail):
    """True where the line reports the failure of a measure that may fail."""
    match = FAILED.match(line)
    return bool(match) and (match[1] or match[2]).lower() in may_fail


def values(text):
    """{name: value} of the lines 'name = number'; a name printed twice keeps its last value."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            number = float(match[2])
            if not math.isfinite(number):
                raise SpiceError(f"{match[1]} is not finite: {line.strip()}")
            found[match[1].lower()] = number
    return found
