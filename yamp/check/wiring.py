import argparse
import math
import re
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

from yamp.check import CheckError

CAPACITOR = re.compile(r"C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", re.I)
SCALE = {"": Fraction(1), "f": Fraction(1, 10**15), "a": Fraction(1, 10**18), "p": Fraction(1, 10**12),
         "n": Fraction(1, 10**9), "u": Fraction(1, 10**6)}
FEMTO = SCALE["f"]


# NETLIST

def farads(text):
    """The value of a capacitor, or None for anything but a plain number with a scale suffix."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    suffix = match[2][:1].lower()
    if suffix not in SCALE:
        return None
    return Fraction(match[1]) * SCALE[suffix]


def read_netlist(text, name="the netlist"):
    """{net: F} of every net that a capacitor touches, as exact fractions.

    A node's net is its name up to the first "__", in lower case. Every capacitor counts in full on
    each net it touches, and once on a net that holds both its ends.
    """
    totals = {}
    count = 0
    capacitor_above = False
    for number, line in enumerate(text.splitlines(), 1):
        card = line.strip()

        # A continuation could carry a multiplier, so it is refused rather than skipped.
        if card.startswith("+"):
            if capacitor_above:
                raise CheckError(f"line {number} of {name} continues a capacitor, which the check can't read: {card}")
            continue
        capacitor_above = card[:1] in ("C", "c")
        if not capacitor_above:
            continue

        match = CAPACITOR.fullmatch(card)
        if not match:
            raise CheckError(f"line {number} of {name} is not a two-terminal capacitor: {card}")
        value = farads(match[3])
        if value is None or value < 0:
            raise CheckError(f"line {number} of {name} has no capacitance of 0 or more: {card}")
        count += 1
        for net in {node.split("__")[0].lower() for node in (match[1], match[2])}:
            totals[net] = totals.get(net, 0) + value

    if not count:
        raise CheckError(f"{name} holds no capacitor")
    return totals


def load_netlist(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"netlist {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"can't read netlist {path}: {error}") from error
    return read_netlist(text, name=str(path))


# BUDGET

def check_budget(budget_ff, where):
    if not budget_ff:
        raise CheckError(f"{where} names no node")
    nets = {}
    for node, value in budget_ff.items():
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not number or not math.isfinite(value) or value < 0:
            raise CheckError(f"{where}: {node} = {value!r} is not a finite number of fF, 0 or more")
        if node.lower() in nets:
            raise CheckError(f"{where} names both {nets[node.lower()]} and {node}, which are one net")
        nets[node.lower()] = node


def load_budget(path, table):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise CheckError(f"budget file {path} not found") from None
    except (OSError, ValueError) as error:
        raise CheckError(f"can't read {path} as TOML: {error}") from error

    budget = data
    for key in table.split("."):
        budget = budget.get(key) if isinstance(budget, dict) else None
    if not isinstance(budget, dict):
        raise CheckError(f"{path} has no table [{table}]")
    check_budget(budget, f"[{table}] in {path}")
    return budget


def judge(totals, budget_ff, netlist="the netlist"):
    """Rows of (node, extracted fF, budget fF, within budget) in the budget's order."""
    check_budget(budget_ff, "the budget")
    rows = []
    for node, limit in budget_ff.items():
        net = node.lower()
        if net not in totals:
            raise CheckError(f"no capacitor in {netlist} touches {node}")
        extracted = Fraction(totals[net]) / FEMTO
        rows.append((node, float(extracted), limit, extracted <= Fraction(str(limit))))
    return rows


# COMMAND LINE

def shown(extracted, limit, within):
    """fF to two decimals, or more where two would round an overrun down onto the budget."""
    for digits in range(2, 16):
        text = f"{extracted:.{digits}f}"
        if within or float(text) > limit:
            break
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m yamp.check.wiring",
        description="Compare the extracted wiring capacitance of each node with its budget in fF. Every "
                    "capacitor counts in full on each net it touches, and a budget node is the extracted "
                    "net of the same name in any case. A node exactly at its budget passes.")
    parser.add_argument("netlist", help="SPICE netlist from the RC extraction")
    parser.add_argument("--budget", required=True, help="TOML file holding the budget")
    parser.add_argument("--table", default="wiring", help="dotted key of the budget's table (default wiring)")
    args = parser.parse_args(argv)

    try:
        totals = load_netlist(args.netlist)
        budget = load_budget(args.budget, args.table)
        rows = judge(totals, budget, netlist=args.netlist)
    except CheckError as error:
        print(f"WIRING FAIL: {error}")
        return 2

    failed = []
    for node, extracted, limit, within in rows:
        value = shown(extracted, limit, within)
        if within:
            print(f"WIRING PASS {node}: {value} fF of {limit:g} fF")
        else:
            print(f"WIRING FAIL {node}: {value} fF over its {limit:g} fF budget")
            failed.append(node)
    if failed:
        print(f"WIRING FAIL: {', '.join(failed)}")
        return 1
    print("WIRING PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
