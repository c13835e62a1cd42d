"""Probes of the offset relation's terms with the kit's mismatch: the input pair alone, and the block's offset bench."""

import argparse
import json
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yamp import spice  # noqa: E402
from yamp.benches import offset  # noqa: E402

BENCH = ROOT / "designs" / "strongarm" / "benches" / "offset.sp"
NETLIST = ROOT / "designs" / "strongarm" / "strongarm.spice"
CORNERS = {"ff_1v32_125": spice.Corner("ff", 1.32, 125), "tt": spice.Corner("tt", 1.2, 27),
           "ss_1v08_m40": spice.Corner("ss", 1.08, -40)}
JOBS = 3  # ngspice runs at once
CM = 0.6  # V
LOOP_GAIN = 1e6  # V/A from the current difference to the balancing gate
CLAMP = 0.2  # V, the balancing gate's largest shift, which keeps the operating point from a far solution

# The kit's mismatch terms; a probe keeps some and sets the rest to zero.
TERMS = {"all": (), "delvto": ("factuo", "dw", "dl"), "factuo": ("delvto", "dw", "dl"),
         "length_width": ("delvto", "factuo"), "none": ("delvto", "factuo", "dw", "dl")}

# Device groups of the block, by the leading name of their instances
BLOCK_GROUPS = {"input": ("M1", "M2"), "latch_n": ("M3", "M4"), "latch_p": ("M5", "M6"),
                "latch": ("M3", "M4", "M5", "M6"), "tail": ("M0",), "reset": ("M7", "M8", "M9", "M10"),
                "second": ("MC1", "MC2", "MP0", "MP1", "MP2", "MP3", "MP4", "MA1", "MA2")}


class ProbeError(RuntimeError):
    """A probe that gave no figure."""


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


# NOMINAL BLOCK
def nominal_deck(corner, netlist, fall):
    """One decision of the block without mismatch, read when P has fallen by fall volts."""
    device = "@n.xdut.xm1_0.nsg13_lv_nmos"
    vdd = corner.vdd
    lines = ["strongarm nominal integration", *spice.model_lines(corner), f".temp {corner.temp:g}",
             f'.include "{Path(netlist).resolve()}"', f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
             f"vclk clk 0 pulse(0 {vdd:g} 1n 30p 30p 970p 2n)",
             "xdut clk inp inn outp outn vdd vss strongarm", "cp outp 0 5f", "cn outn 0 5f",
             f"vinp inp 0 {CM + 0.5e-3:g}", f"vinn inn 0 {CM - 0.5e-3:g}"]
    control = [".control", f"save v(xdut.tail) v(xdut.p) {device}[gm] {device}[ids]", "tran 1p 1.6n",
               "set numdgt=8",
               f"meas tran when_p when v(xdut.p)={vdd - fall:.6g} fall=1",
               "meas tran tail find v(xdut.tail) when v(xdut.p)=" + f"{vdd - fall:.6g} fall=1",
               f"meas tran gm find {device}[gm] when v(xdut.p)={vdd - fall:.6g} fall=1",
               f"meas tran ids find {device}[ids] when v(xdut.p)={vdd - fall:.6g} fall=1",
               ".endc", ".end", ""]
    return "\n".join(lines + control)


def nominal(corner_name, netlist, fall, folder):
    corner = CORNERS[corner_name]
    found = spice.values(spice.run(nominal_deck(corner, netlist, fall), Path(folder) / "nominal"))
    for name in ("when_p", "tail", "gm", "ids"):
        if name not in found:
            raise ProbeError(f"the nominal run printed no {name}")
    return {"time_ns": found["when_p"] * 1e9, "tail": found["tail"], "drain": corner.vdd - fall,
            "gm_id": found["gm"] / found["ids"], "ids": found["ids"]}


# ONE PAIR ALONE
def pair_deck(corner, flavour, seed, copies, instances, finger, length, gate, source, drain, zeroed):
    """Copies of a pair, instances per side, with gate, source and drain held (V to ground).

    A loop sets each copy's second gate so that both sides carry the same current, and that
    gate's shift from the first is the copy's input-referred offset. The bulk sits on its rail.
    """
    model, bulk = {"lv_nmos": ("sg13_lv_nmos", "0"), "lv_pmos": ("sg13_lv_pmos", "vdd")}[flavour]
    lines = [f"{flavour} pair alone", *spice.model_lines(corner, seed), f".temp {corner.temp:g}",
             *(f".param sg13g2_{flavour}_{term}_mm = 0" for term in zeroed),
             f"vdd vdd 0 {corner.vdd:g}", f"vsource source 0 {source:.6g}", f"vgate ga 0 {gate:.6g}"]
    report = ["op"]
    for copy in range(copies):
        # The drain sources' branch currents carry opposite signs for the two flavours, and so
        # does the gate's pull on the current, so one expression closes the loop for both.
        lines += [f"vda{copy} da{copy} 0 {drain:.6g}", f"vdb{copy} db{copy} 0 {drain:.6g}",
                  f"bgb{copy} gb{copy} 0 v = {gate:.6g} + {CLAMP:g} * tanh({LOOP_GAIN / CLAMP:g} * "
                  f"(i(vdb{copy}) - i(vda{copy})))"]
        for side in ("a", "b"):
            node = "ga" if side == "a" else f"gb{copy}"
            for index in range(instances):
                lines.append(f"x{side}{copy}_{index} d{side}{copy} {node} source {bulk} {model} "
                             f"w={finger:g}u l={length:g}u ng=1 m=1")
        report += [f"let off{copy} = v(gb{copy}) - v(ga)", f"print off{copy}"]
    return "\n".join(lines + [".control", "set numdgt=10", *report, ".endc", ".end", ""])


def pair(corner_name, flavour, terms, seed, copies, instances, finger, length, gate, source, drain, folder):
    deck = pair_deck(CORNERS[corner_name], flavour, seed, copies, instances, finger, length, gate, source, drain,
                     TERMS[terms])
    found = spice.values(spice.run(deck, Path(folder) / f"pair_{flavour}_{terms}_{source:.3f}_{drain:.3f}_{seed}"))
    offsets = [found.get(f"off{copy}") for copy in range(copies)]
    if None in offsets:
        raise ProbeError(f"the pair run printed {copies - offsets.count(None)} of {copies} offsets")
    pinned = [copy for copy, value in enumerate(offsets) if abs(value) > CLAMP / 2]
    if pinned:
        raise ProbeError(f"copies {pinned[:4]} balance beyond {CLAMP / 2:g} V, so the loop did not settle")
    return [value * 1e3 for value in offsets]


# BLOCK
def masked_netlist(netlist, keep, folder):
    """The cell with the kit's mismatch switched off (mm_ok=0) on every instance outside the kept groups."""
    names = [name for group in keep for name in BLOCK_GROUPS[group]]
    text = Path(netlist).read_text()
    lines, switched = [], 0
    for line in text.split("\n"):
        match = re.match(r"^X(M[A-Z]?\d+)_\d+\s", line)
        if match and match[1] not in names:
            line += " mm_ok=0"
            switched += 1
        lines.append(line)
    kept = sum(1 for line in lines if re.match(r"^X(M[A-Z]?\d+)_\d+\s", line) and not line.endswith(" mm_ok=0"))
    if not (switched and kept):
        raise ProbeError(f"{netlist} has {kept} instances to keep and {switched} to switch off; the groups are "
                         f"found by the schematic's instance names (XM1_0 and so on)")
    path = Path(folder) / f"strongarm_{'_'.join(keep)}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path, switched


def block_sample(corner_name, netlist, seed, folder):
    corner = CORNERS[corner_name]
    deck = spice.bench_deck(BENCH, netlist, corner, {"cm": CM}, seed=seed)
    text = spice.run(deck, Path(folder) / f"seed{seed}")
    return offset.search(offset.read_record(text), corner.vdd).offset_mv


def block(corner_name, netlist, seeds, folder):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda seed: block_sample(corner_name, netlist, seed, folder), seeds))


# COMMAND LINE
def seeds(text):
    first, _, last = text.partition("-")
    return range(int(first), int(last or first) + 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff_1v32_125", choices=CORNERS)
    parser.add_argument("--out", required=True, help="folder of the runs and of the JSON record")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("nominal", help="tail voltage and gm/Id of the input device in the block")
    step.add_argument("--fall", type=float, required=True, help="V that P has fallen by when read")
    step.add_argument("--netlist", default=str(NETLIST))

    step = commands.add_parser("pair", help="input-referred offset of one pair alone")
    step.add_argument("--flavour", default="lv_nmos", choices=("lv_nmos", "lv_pmos"))
    step.add_argument("--terms", default="all", choices=TERMS)
    step.add_argument("--seed", type=int, default=1)
    step.add_argument("--copies", type=int, default=200)
    step.add_argument("--instances", type=int, default=8, help="instances per side")
    step.add_argument("--finger", type=float, default=3.85, help="um")
    step.add_argument("--length", type=float, default=0.13, help="um")
    step.add_argument("--gate", type=float, default=CM, help="V on the gates")
    step.add_argument("--source", type=float, required=True, help="V on the sources")
    step.add_argument("--drain", type=float, required=True, help="V on the drains")

    step = commands.add_parser("block", help="offset bench of the block over seeds")
    step.add_argument("--seeds", type=seeds, default=seeds("1-100"), help="first-last")
    step.add_argument("--netlist", default=str(NETLIST))
    step.add_argument("--mismatch", nargs="+", choices=BLOCK_GROUPS, help="groups that keep the kit's mismatch")

    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.command == "nominal":
            record = nominal(args.corner, args.netlist, args.fall, out)
        elif args.command == "pair":
            offsets = pair(args.corner, args.flavour, args.terms, args.seed, args.copies, args.instances, args.finger,
                           args.length, args.gate, args.source, args.drain, out)
            record = {"flavour": args.flavour, "terms": args.terms, "instances": args.instances, "finger": args.finger,
                      "length": args.length, "gate": args.gate, "source": args.source, "drain": args.drain,
                      "samples": len(offsets),
                      "mean_mv": statistics.mean(offsets), "sigma_mv": statistics.stdev(offsets),
                      "rms_mv": rms(offsets)}
        else:
            netlist, switched = Path(args.netlist), 0
            if args.mismatch:
                netlist, switched = masked_netlist(netlist, args.mismatch, out)
            tag = f"block_{args.corner}_{Path(args.netlist).stem}_{'_'.join(args.mismatch or ['all'])}"
            offsets = block(args.corner, netlist, args.seeds, out / tag)
            record = {"netlist": str(args.netlist), "mismatch": args.mismatch or ["all"], "switched_off": switched,
                      "seeds": f"{args.seeds[0]}-{args.seeds[-1]}", "samples": len(offsets),
                      "mean_mv": statistics.mean(offsets), "sigma_mv": statistics.stdev(offsets),
                      "offsets_mv": offsets}
    except (ProbeError, spice.SpiceError, offset.SearchError) as error:
        print(f"offset probe: error: {error}", file=sys.stderr)
        return 1
    record = {"command": args.command, "corner": args.corner} | record
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "records.jsonl", "a") as handle:
        handle.write(json.dumps(record) + "\n")
    print(json.dumps({key: value for key, value in record.items() if key != "offsets_mv"}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
