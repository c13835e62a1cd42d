"""Reads the staircase bench's record and prints staircase_mv, the input at which the decision turns."""

import math
import re
import sys
from dataclasses import dataclass, field

from yamp import benches

CYCLES = 41
RECORD = re.compile(r"^\s*(diff|vid)(\d{2,3})\s*=\s*(\S+)\s*$")


class StaircaseError(RuntimeError):
    """A record that gives no offset: missing, garbled, or a staircase without exactly one change."""


@dataclass
class Staircase:
    offset_mv: float
    change: int  # last cycle before the decision turns
    inverted: bool = False  # the decision turned against the direction of the step
    unresolved: list = field(default_factory=list)  # cycles next to the change below VDD/2
    note: str = ""


def read_record(text, cycles=CYCLES):
    """{'diff': {cycle: V}, 'vid': {cycle: V}} from the lines the bench printed."""
    record = {"diff": {}, "vid": {}}
    for line in text.split("\n"):
        if re.match(r"^\s*\.?meas\w*\s.*failed!", line, re.I):
            raise StaircaseError(f"a measure failed: {line.strip()}")
        match = RECORD.match(line)
        if not match:
            continue
        kind, cycle, word = match[1], int(match[2]), match[3]
        name = f"{kind}{match[2]}"
        try:
            value = float(word)
        except ValueError:
            raise StaircaseError(f"{name} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise StaircaseError(f"{name} is not finite: {line.strip()}")
        if not 1 <= cycle <= cycles:
            raise StaircaseError(f"{name} names a cycle outside the {cycles} of the staircase")
        if cycle in record[kind]:
            raise StaircaseError(f"{kind}{cycle:02d} is printed twice")
        record[kind][cycle] = value

    missing = [f"{kind}{cycle:02d}" for kind in ("diff", "vid") for cycle in range(1, cycles + 1)
               if cycle not in record[kind]]
    if missing:
        raise StaircaseError(f"the record lacks {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return record


def staircase(record, vdd):
    """The input in mV halfway between the last cycle of one decision and the first of the other."""
    if not (vdd > 0 and math.isfinite(vdd)):
        raise StaircaseError(f"vdd must be a positive voltage, not {vdd!r}")
    cycles = sorted(record["vid"])
    if len(cycles) < 2:
        raise StaircaseError(f"a staircase needs at least 2 cycles, not {len(cycles)}")
    inputs = {cycle: record["vid"][cycle] * 1e3 for cycle in cycles}

    # DIRECTION
    steps = [inputs[cycle + 1] - inputs[cycle] for cycle in cycles[:-1]]
    direction = 1 if steps[0] > 0 else -1
    for cycle, step in zip(cycles, steps):
        if step * direction <= 0:
            raise StaircaseError(f"the input goes from {inputs[cycle]:.4f} mV in cycle {cycle} to "
                                 f"{inputs[cycle + 1]:.4f} mV in cycle {cycle + 1}, against the staircase")

    # DECISIONS
    signs = {}
    for cycle in cycles:
        if record["diff"][cycle] == 0:
            raise StaircaseError(f"cycle {cycle}: outp - outn is exactly 0 V and gives no decision")
        signs[cycle] = 1 if record["diff"][cycle] > 0 else -1

    # CHANGE
    changes = [cycle for cycle in cycles[:-1] if signs[cycle] != signs[cycle + 1]]
    if not changes:
        word = "positive" if signs[cycles[0]] > 0 else "negative"
        raise StaircaseError(f"every cycle from {inputs[cycles[0]]:.4f} mV to {inputs[cycles[-1]]:.4f} mV "
                             f"decides {word}, so the offset lies outside the staircase")
    if len(changes) > 1:
        after = ", ".join(str(cycle) for cycle in changes)
        raise StaircaseError(f"the decision changes {len(changes)} times (after cycles {after}), so it is not "
                             f"monotonic along the staircase")
    change = changes[0]
    offset_mv = (inputs[change] + inputs[change + 1]) / 2

    unresolved = [cycle for cycle in (change, change + 1) if abs(record["diff"][cycle]) < vdd / 2]
    note = ""
    if unresolved:
        note = "; ".join(f"cycle {cycle} at {inputs[cycle]:.4f} mV left |outp - outn| at "
                         f"{abs(record['diff'][cycle]):.4g} V, below VDD/2" for cycle in unresolved)
    return Staircase(offset_mv, change, signs[change + 1] != direction, unresolved, note)


def main(argv=None):
    args = benches.parser(__doc__).parse_args(argv)
    try:
        text, vdd = benches.log_and_vdd(args, StaircaseError)
        result = staircase(read_record(text), vdd)
    except StaircaseError as error:
        print(f"staircase failed: {error}", file=sys.stderr)
        return 1
    if result.inverted:
        print("staircase: the decision turned against the direction of the step")
    if result.note:
        print(f"staircase: {result.note}")
    print(f"staircase_unresolved = {len(result.unresolved)}")
    print(f"staircase_mv = {result.offset_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
