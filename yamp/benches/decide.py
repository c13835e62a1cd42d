"""Reads the decide bench's record and prints its decisions, delay and energy."""

import math
import re
import sys
from dataclasses import dataclass

from yamp import benches

CYCLES = 38
MEMORY = (1, 3)  # the memory row's pairs, at 0.6 V
DELAY = (4, 5)
SWEEP = tuple(range(6, 30))
MEMORY_RANGE = MEMORY + (31, 33, 35, 37)  # the pairs at 0.6, 1.0 and 0.45 V
# Each common mode of the sweep takes +1 then -1 mV where the one before took -1 then +1, so two
# decisions of one sign follow each other at every step and a comparator that only toggles fails.
INPUTS_MV = ((-100, 1, 100, -1, 1, -1) + tuple(sign for step in range(len(SWEEP) // 2)
                                              for sign in ((1, -1) if step % 2 == 0 else (-1, 1)))
             + (-100, 1, 100, -1) * 2)
COMMON_MODES_MV = ((600,) * SWEEP[0] + tuple(450 + 50 * (step // 2) for step in range(len(SWEEP)))
                   + (1000,) * 4 + (450,) * 4)
EVALUATION_PS = 985.0  # from the 50% point of the rising clock to the falling edge
RESOLVED = 0.5  # of VDD, for |outp - outn|
RESET = 0.9  # of VDD, for the lower output just before the clock rises
TOLERANCE_MV = 1e-3
KINDS = ("reset", "diff", "vid", "cm", "delay", "qvdd", "qclk")
RECORD = re.compile(rf"^\s*({'|'.join(KINDS)})(\d\d)\s*=\s*(\S+)(?:\s.*)?$")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+)\s.*failed!)", re.I)
DELAY_NAME = re.compile(r"delay(\d\d)")
NO_VALUE = re.compile(r"^\s*(\w+)\s*=\s*failed\s*$", re.I)


class DecideError(RuntimeError):
    """A record that the post can't judge: missing, garbled, or not the sequence the post expects."""


@dataclass
class Cycle:
    index: int
    vid_mv: float
    cm_mv: float
    correct: bool
    reason: str  # why a decision is wrong, empty when it is correct
    delay_ps: float | None  # None where |outp - outn| did not reach VDD/2 within the evaluation
    energy_fj: float
    clock_fj: float


@dataclass
class Verdict:
    wrong: int
    memory_wrong: int
    memory_range_wrong: int
    memory_cm_wrong: dict  # common mode in mV: wrong memory decisions there
    delay_ps: float | None
    energy_fj: float
    clock_fj: float
    cycles: list
    delay_cm_ps: dict  # common mode in mV: the slower delay, only where both cycles resolved
    energy_cm_fj: dict  # common mode in mV: the larger energy


# RECORD
def read_record(text):
    """{kind: {cycle: value}} of the bench's measures; a delay whose measure failed is None."""
    record = {kind: {} for kind in KINDS}
    for line in text.split("\n"):
        failed = FAILED.match(line) or NO_VALUE.match(line)
        if failed:
            name = next(group for group in failed.groups() if group).lower()
            match = DELAY_NAME.fullmatch(name)
            if not match:
                raise DecideError(f"the measure {name} failed: {line.strip()}")
            cycle = int(match[1])
            if cycle >= CYCLES:
                raise DecideError(f"{name} names a cycle the bench does not run")
            if record["delay"].get(cycle) is not None:
                raise DecideError(f"{name} is printed and also failed")
            record["delay"][cycle] = None
            continue

        match = RECORD.match(line)
        if not match:
            continue
        kind, name = match[1], match[1] + match[2]
        cycle = int(match[2])
        if cycle >= CYCLES:
            raise DecideError(f"{name} names a cycle the bench does not run")
        try:
            value = float(match[3])
        except ValueError:
            raise DecideError(f"{name} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise DecideError(f"{name} is not finite: {line.strip()}")
        if cycle in record[kind]:
            raise DecideError(f"{name} is printed twice" if record[kind][cycle] is not None
                              else f"{name} is printed and also failed")
        record[kind][cycle] = value

    missing = [f"{kind}{cycle:02d}" for kind in KINDS for cycle in range(CYCLES) if cycle not in record[kind]]
    if missing:
        raise DecideError(f"the record lacks {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return record


# JUDGE
def describe(cycle):
    return f"cycle {cycle} ({INPUTS_MV[cycle]:+g} mV at {COMMON_MODES_MV[cycle] / 1e3:.2f} V)"


def check_inputs(record):
    for cycle in range(CYCLES):
        for kind, expected in (("vid", INPUTS_MV[cycle]), ("cm", COMMON_MODES_MV[cycle])):
            found = record[kind][cycle] * 1e3
            if abs(found - expected) > TOLERANCE_MV:
                raise DecideError(f"{kind}{cycle:02d} is {found:.4f} mV where the post expects {expected} mV, "
                                  f"so the deck and the post disagree on the input sequence")


def judge_cycle(record, cycle, vdd):
    diff, reset, vid = record["diff"][cycle], record["reset"][cycle], record["vid"][cycle]
    if reset < RESET * vdd:
        reason = f"the lower output was {reset:.3f} V before the clock rose, under {RESET:g} VDD"
    elif abs(diff) < RESOLVED * vdd:
        reason = f"unresolved, outp - outn is {diff:+.4f} V"
    elif diff * vid <= 0:
        reason = f"the wrong sign, outp - outn is {diff:+.4f} V"
    else:
        reason = ""

    delay = record["delay"][cycle]
    if delay is not None:
        delay *= 1e12
        if delay <= 0:
            raise DecideError(f"delay{cycle:02d} is {delay:g} ps, but the measure starts at the clock edge")
        if delay > EVALUATION_PS:
            delay = None

    # A source that delivers charge reads a negative current.
    supply, clock = -record["qvdd"][cycle] * vdd * 1e15, -record["qclk"][cycle] * vdd * 1e15
    for name, value in (("qvdd", supply), ("qclk", clock)):
        if value <= 0:
            raise DecideError(f"{name}{cycle:02d} shows no charge delivered, so the deck's current sign "
                              f"is not the post's")
    return Cycle(cycle, INPUTS_MV[cycle], COMMON_MODES_MV[cycle], not reason, reason, delay, supply + clock, clock)


def judge(record, vdd):
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise DecideError(f"vdd must be a positive voltage, not {vdd!r}")
    check_inputs(record)
    cycles = [judge_cycle(record, cycle, vdd) for cycle in range(CYCLES)]

    memory_cm = {cm_mv: sum(not cycles[cycle].correct for cycle in MEMORY_RANGE if COMMON_MODES_MV[cycle] == cm_mv)
                 for cm_mv in sorted({COMMON_MODES_MV[cycle] for cycle in MEMORY_RANGE})}

    delays = [cycles[cycle].delay_ps for cycle in DELAY]
    delay_cm, energy_cm = {}, {}
    for first in SWEEP[::2]:
        pair = cycles[first:first + 2]
        if all(cycle.delay_ps is not None for cycle in pair):
            delay_cm[pair[0].cm_mv] = max(cycle.delay_ps for cycle in pair)
        energy_cm[pair[0].cm_mv] = max(cycle.energy_fj for cycle in pair)

    return Verdict(
        wrong=sum(not cycles[cycle].correct for cycle in SWEEP),
        memory_wrong=sum(not cycles[cycle].correct for cycle in MEMORY),
        memory_range_wrong=sum(not cycles[cycle].correct for cycle in MEMORY_RANGE),
        memory_cm_wrong=memory_cm,
        delay_ps=max(delays) if None not in delays else None,
        energy_fj=max(cycle.energy_fj for cycle in cycles),
        clock_fj=max(cycle.clock_fj for cycle in cycles),
        cycles=cycles,
        delay_cm_ps=delay_cm,
        energy_cm_fj=energy_cm,
    )


# REPORT
def report(verdict):
    """The lines the post prints. Notes carry no '=', so signoff reads them as no figure."""
    lines = [f"decide: {describe(cycle.index)} is wrong, {cycle.reason}"
             for cycle in verdict.cycles if not cycle.correct and cycle.index in SWEEP + MEMORY_RANGE]
    lines += [f"decide: {describe(cycle)} did not reach |outp - outn| of VDD/2 within the evaluation, "
              f"so delay_ps is not printed" for cycle in DELAY if verdict.cycles[cycle].delay_ps is None]
    lines += [f"wrong = {verdict.wrong}", f"memory_wrong = {verdict.memory_wrong}",
              f"memory_range_wrong = {verdict.memory_range_wrong}"]
    lines += [f"memory_wrong_cm{cm_mv} = {count}" for cm_mv, count in verdict.memory_cm_wrong.items()]
    if verdict.delay_ps is not None:
        lines.append(f"delay_ps = {verdict.delay_ps:.2f}")
    lines += [f"energy_fj = {verdict.energy_fj:.2f}", f"clock_fj = {verdict.clock_fj:.2f}"]
    for cm_mv, energy in verdict.energy_cm_fj.items():
        if cm_mv in verdict.delay_cm_ps:
            lines.append(f"delay_cm{cm_mv}_ps = {verdict.delay_cm_ps[cm_mv]:.2f}")
        lines.append(f"energy_cm{cm_mv}_fj = {energy:.2f}")
    return lines


def main(argv=None):
    args = benches.parser(__doc__).parse_args(argv)
    try:
        text, vdd = benches.log_and_vdd(args, DecideError)
        verdict = judge(read_record(text), vdd)
    except DecideError as error:
        print(f"decide post failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(verdict)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
