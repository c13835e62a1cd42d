import argparse
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from yamp.kit import DEVICES  # noqa: E402

CELL = "strongarm"
GENERATOR = "designs/strongarm/schematic.py"
FINGERS = 2  # every unit is S D S

# Magic extracts every finger of a unit as a device of its own, and the kit draws
# mismatch for every instance, so the schematic writes one instance a finger.

# CONNECTIONS
# device: (polarity, drain, gate, source, bulk)
CONNECTIONS = {
    "M0": ("nmos", "tail", "clk", "vss", "vss"),
    "M1": ("nmos", "P", "inp", "tail", "vss"),
    "M2": ("nmos", "Q", "inn", "tail", "vss"),
    "M3": ("nmos", "outn", "outp", "P", "vss"),
    "M4": ("nmos", "outp", "outn", "Q", "vss"),
    "M5": ("pmos", "outn", "outp", "vdd", "vdd"),
    "M6": ("pmos", "outp", "outn", "vdd", "vdd"),
    "M7": ("pmos", "P", "clk", "vdd", "vdd"),
    "M8": ("pmos", "Q", "clk", "vdd", "vdd"),
    "M9": ("pmos", "outn", "clk", "vdd", "vdd"),
    "M10": ("pmos", "outp", "clk", "vdd", "vdd"),
}

# PORTS
PORTS = [
    ("clk", "ipin"),
    ("inp", "ipin"),
    ("inn", "ipin"),
    ("outp", "opin"),
    ("outn", "opin"),
    ("vdd", "iopin"),
    ("vss", "iopin"),
]

# Pin offsets of the kit's symbols at rotation 0, as (x, y) from the origin.
PIN_OFFSETS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}

COLUMN_PITCH = 280
ROW_PITCH = 140


class SizesError(ValueError):
    """sizes.toml can't be turned into a schematic."""


def read_sizes(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"{path}: can't read sizes ({error})") from None

    devices = data.get("device")
    if not isinstance(devices, dict) or not devices:
        raise SizesError(f"{path}: no [device.*] tables")

    missing = [name for name in CONNECTIONS if name not in devices]
    if missing:
        raise SizesError(f"{path}: device.{missing[0]} is missing")
    unknown = [name for name in devices if name not in CONNECTIONS]
    if unknown:
        raise SizesError(f"{path}: device.{unknown[0]} is not a device of the comparator")

    sizes = {}
    for name, (polarity, *_) in CONNECTIONS.items():
        sizes[name] = check_device(path, name, polarity, devices[name])
    return sizes


def number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{path}: {key} must be a number, got {value!r}")
    return float(value)


def check_device(path, name, polarity, entry):
    prefix = f"device.{name}"
    if not isinstance(entry, dict):
        raise SizesError(f"{path}: {prefix} must be a table")
    for key in ("flavour", "l", "finger_w", "units"):
        if key not in entry:
            raise SizesError(f"{path}: {prefix}.{key} is missing")

    flavour = entry["flavour"]
    if flavour not in ("lv_nmos", "lv_pmos"):
        raise SizesError(f"{path}: {prefix}.flavour must be lv_nmos or lv_pmos, got {flavour!r}")
    if not flavour.endswith(polarity):
        raise SizesError(f"{path}: {prefix}.flavour is {flavour}, but {name} is a {polarity} in the comparator")
    _, model, l_min, w_min, _ = DEVICES[flavour]

    length = number(path, f"{prefix}.l", entry["l"])
    if length < l_min - 1e-9:
        raise SizesError(f"{path}: {prefix}.l = {length} um is under the kit's {l_min} um")

    finger_w = number(path, f"{prefix}.finger_w", entry["finger_w"])
    if finger_w < w_min - 1e-9:
        raise SizesError(f"{path}: {prefix}.finger_w = {finger_w} um is under the kit's {w_min} um")
    # The PCell draws no contacts on a narrow finger that is off the 10 nm grid.
    if abs(finger_w * 100 - round(finger_w * 100)) > 1e-6:
        raise SizesError(f"{path}: {prefix}.finger_w = {finger_w} um is not a multiple of 0.01 um")

    units = entry["units"]
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise SizesError(f"{path}: {prefix}.units must be a whole number of at least 1, got {units!r}")

    return {"model": model, "l": length, "finger_w": finger_w, "units": units}


def micron(value):
    return f"{round(value, 6):g}u"


def instance(symbol, x, y, rotation, attributes):
    return f"C {{{symbol}}} {x} {y} {rotation} 0 {{{attributes}}}"


def label(x, y, rotation, name, net):
    return instance("devices/lab_pin.sym", x, y, rotation, f"name={name} sig_type=std_logic lab={net}")


def render(sizes, source):
    lines = [
        "v {xschem version=3.4.6 file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        f"T {{Generated by {GENERATOR} from {source}. Edit the sizes and run make schematic.}} "
        f"-400 -200 0 0 0.4 0.4 {{}}",
    ]

    # PORTS
    for index, (net, kind) in enumerate(PORTS):
        lines.append(instance(f"devices/{kind}.sym", -400, -100 + 40 * index, 0, f"name=p{index} lab={net}"))

    # DEVICES
    label_index = 0
    for column, (name, (polarity, drain, gate, source_net, bulk)) in enumerate(CONNECTIONS.items()):
        size = sizes[name]
        nets = {"D": drain, "G": gate, "S": source_net, "B": bulk}
        for finger in range(FINGERS * size["units"]):
            x = COLUMN_PITCH * column
            y = ROW_PITCH * finger
            attributes = "\n".join([
                f"name={name}_{finger}",
                f"l={micron(size['l'])}",
                f"w={micron(size['finger_w'])}",
                "ng=1",
                "m=1",
                f"model={size['model']}",
                "spiceprefix=X",
            ])
            lines.append(instance(f"sg13g2_pr/sg13_lv_{polarity}.sym", x, y, 0, attributes))
            for pin, (dx, dy) in PIN_OFFSETS[polarity].items():
                rotation = 0 if pin == "G" else 2
                lines.append(label(x + dx, y + dy, rotation, f"l{label_index}", nets[pin]))
                label_index += 1
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def relative(path):
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return Path(path).name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the StrongARM schematic from sizes.toml.")
    parser.add_argument("--sizes", default=str(HERE / "sizes.toml"))
    parser.add_argument("--out", default=str(HERE / f"{CELL}.sch"))
    args = parser.parse_args(argv)

    try:
        sizes = read_sizes(args.sizes)
    except SizesError as error:
        print(f"schematic.py: error: {error}", file=sys.stderr)
        return 1

    write_atomic(args.out, render(sizes, relative(args.sizes)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
