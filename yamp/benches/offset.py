"""Reads the offset bench's record of its search and prints offset_mv."""

import math
import re
import sys
from dataclasses import dataclass

from yamp import benches

BOUND_MV = 50.0
FIRST_STEP_MV = 25.0
SEARCH_CYCLES = 10
CYCLES = 2 + SEARCH_CYCLES
TOLERANCE_MV = 1e-3  # the holding switches settle to well under 1 uV
RECORD = re.compile(r"^\s*(diff|dec|vid)(\d\d)\s*=\s*(\S+)\s*$")


class SearchError(RuntimeError):
    """A record that gives no offset: missing, garbled, or a search that did not work."""


@dataclass
class Search:
    offset_mv: float
    unresolved: list  # cycles whose |outp - outn| was below VDD/2 when the sign was read
    inverted: bool = False  # +50 mV left outp below outn at the end of evaluation


def read_record(text):
    """{'diff': {cycle: V}, 'dec': {cycle: sign}, 'vid': {cycle: V}} from the lines the bench printed."""
    record = {"diff": {}, "dec": {}, "vid": {}}
    for line in text.split("\n"):
        if re.match(r"^\s*\.?meas\w*\s.*failed!", line, re.I):
            raise SearchError(f"a measure failed: {line.strip()}")
        match = RECORD.match(line)
        if not match:
            continue
        kind, cycle, word = match[1], int(match[2]), match[3]
        try:
            value = float(word)
        except ValueError:
            raise SearchError(f"{kind}{match[2]} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise SearchError(f"{kind}{match[2]} is not finite: {line.strip()}")
        if cycle in record[kind]:
            raise SearchError(f"{kind}{match[2]} is printed twice")
        record[kind][cycle] = value
    wanted = [f"{kind}{cycle:02d}" for kind in ("diff", "dec") for cycle in range(1, CYCLES + 1)]
    wanted += [f"vid{cycle:02d}" for cycle in range(1, CYCLES + 2)]
    missing = [name for name in wanted if int(name[-2:]) not in record[name[:-2]]]
    if missing:
        raise SearchError(f"the record lacks {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return record


def decision(record, cycle):
    """The sign the bench sampled at the end of evaluation, +1 or -1."""
    value = record["dec"][cycle]
    if abs(abs(value) - 1) > 1e-6:
        raise SearchError(f"cycle {cycle}: the sampled decision is {value:g}, not +1 or -1")
    return 1 if value > 0 else -1


def check_input(record, cycle, expected_mv):
    found_mv = record["vid"][cycle] * 1e3
    if abs(found_mv - expected_mv) > TOLERANCE_MV:
        raise SearchError(f"cycle {cycle}: the input was {found_mv:.4f} mV where the decisions before it "
                          f"give {expected_mv:.4f} mV")


def search(record, vdd):
    """The trip point in mV, from the bound cycles and the successive-approximation cycles."""
    if not (vdd > 0 and math.isfinite(vdd)):
        raise SearchError(f"vdd must be a positive voltage, not {vdd!r}")

    # BOUNDS
    check_input(record, 1, -BOUND_MV)
    check_input(record, 2, BOUND_MV)
    low, high = decision(record, 1), decision(record, 2)
    if low == high:
        word = "positive" if low > 0 else "negative"
        raise SearchError(f"-{BOUND_MV:g} mV and +{BOUND_MV:g} mV both decide {word}, so the offset lies "
                          f"beyond the search's bounds or the comparator does not decide")

    # SEARCH
    # The bench takes the sense of the decision from the +50 mV cycle.
    expected, step = 0.0, FIRST_STEP_MV
    for cycle in range(3, CYCLES + 1):
        check_input(record, cycle, expected)
        expected -= step * decision(record, cycle) * high
        step /= 2
    check_input(record, CYCLES + 1, expected)

    unresolved = [cycle for cycle in range(1, CYCLES + 1) if abs(record["diff"][cycle]) < vdd / 2]
    return Search(expected, unresolved, inverted=high < 0)


def main(argv=None):
    args = benches.parser(__doc__).parse_args(argv)
    try:
        text, vdd = benches.log_and_vdd(args, SearchError)
        result = search(read_record(text), vdd)
    except SearchError as error:
        print(f"offset search failed: {error}", file=sys.stderr)
        return 1
    if result.inverted:
        print("offset search: +50 mV left outp below outn at the end of evaluation, so the search used the "
              "opposite sense; with the cycles unresolved this is the gate coupling from P and Q before the "
              "latch takes over, and with them resolved the outputs or inputs are swapped")
    if result.unresolved:
        cycles = ", ".join(str(cycle) for cycle in result.unresolved)
        print(f"offset search: cycles {cycles} did not resolve to VDD/2 and were read by the sign of outp - outn")
    print(f"offset_unresolved = {len(result.unresolved)}")
    print(f"offset_mv = {result.offset_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
