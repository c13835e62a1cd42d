"""StrongARM comparator sizing from the noise and offset relations and the kit's device data."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from yamp import circuit as connectivity
from yamp.sizing import devices

GENERATOR = "designs.strongarm.sizing.strongarm"
CIRCUIT_FILE = Path(__file__).resolve().parents[1] / "circuit.toml"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GAMMA = 1.0  # channel noise factor; 2/3 is the long-channel value, and short channels run higher
FINGERS = 2  # every unit is S D S
LENGTH = 0.13  # um, the kit's shortest gate, for a group given no length
LENGTH_RANGE = (0.13, 10.0)  # um
LENGTH_GRID = 0.01  # um

# TARGETS
# The offset sigma is held under 3.5 mV against the 4 mV limit, since the reach sweep's 24
# mismatch samples estimate a sigma to about 14% (one over the square root of 46). A point
# file's measured figure is held to it where there is one, and the relation's prediction
# otherwise, because the latch term of the relation reads high at ff_1v32_125.
OFFSET_TARGET_MV = 3.5
MEASURED_KEYS = ("measured_sigma_mv", "samples", "corner")
TAIL_VDS = devices.OPS["tail"][2][0]  # V across the tail at its operating point
TAIL_CORNER = "tt"

# CIRCUIT
# Groups and devices in the connectivity table's order. A point sets each group's finger
# width, unit count and gate length, and a group's devices are drawn alike.
CIRCUIT = connectivity.load(CIRCUIT_FILE)
GROUPS = CIRCUIT.groups
ROLES = {name: (device.role, device.flavour) for name, device in CIRCUIT.devices.items()}

# The relations hold the NMOS StrongARM core alone. The least-width search keeps these unit
# counts and chooses the core's finger widths.
CORE_UNITS = {"tail": 2, "input": 4, "latch_n": 2, "latch_p": 2, "reset_pq": 1, "reset_out": 1}
UNITS = {name: units for group, units in CORE_UNITS.items() for name in GROUPS[group]}

# The ladder holds both flavours at the input op's bias (0.6 V gate, half the supply on the
# drain), so the latch ops read from it are taken at that bias too. The latch sits at half
# the supply on both, so this is exact at tt and an approximation at the other corners.
LADDER_GROUPS = ("input", "latch_n", "latch_p")

# GRIDS (um)
# Input fingers are multiples of 50 nm, so that 80% of one is still on the kit's 10 nm grid.
INPUT_FINGERS = [round(0.05 * step, 2) for step in range(20, 81)]
LATCH_FINGERS = [round(0.1 * step, 1) for step in range(4, 31)]
TAIL_FINGERS = [round(0.1 * step, 1) for step in range(4, 41)]

# RESET SWITCHES
# Neither relation holds the reset devices. An RC estimate from the device data accepted
# 0.5 um fingers on the output resets, and those left enough of the last decision to turn
# +1 mV the wrong way at 0.95 and 1.0 V common mode at ss_1v08_m40 in the decide bench,
# while 1.0 um fingers decided every such cycle right. They stay at 1.0 um.
RESET_FINGER = 1.0


class SizingError(RuntimeError):
    """The relations can't be met on the grids, or the device data can't be used."""


@dataclass(frozen=True)
class Measured:
    sigma_mv: float
    samples: int
    corner: str


@dataclass(frozen=True)
class Prediction:
    corner: str
    offset_mv: float
    preamp_mv: float
    latch_mv: float  # at the latch's own input, before division by the gain
    gain: float
    noise_uv: float
    integration_ps: float


def lead(group):
    """The first device of a group, whose finger width and unit count stand for the group's."""
    return GROUPS[group][0]


def width(finger, units):
    return finger * FINGERS * units


def instances(units):
    return FINGERS * units


def pair_variance(avt, terms, op, finger, units, length=LENGTH):
    """Variance (V^2) of the input-referred difference of two devices, each of units two-finger units.

    The op must be the one measured at the same gate length (um).
    """
    total = width(finger, units)
    area = avt ** 2 / (total * length)
    shift = (op["s_l"] * terms["dl"] / length) ** 2
    breadth = (op["s_w"] * terms["dw"] / finger) ** 2
    # Every finger is an instance with its own L and W draw, so these terms fall with the instance count.
    per_instance = (shift + breadth) / (instances(units) * op["gm_id"] ** 2)
    return 2 * (area + per_instance)


def gain(data):
    """Gain from the input to the outputs when the PMOS latch takes over.

    The input pair's difference current first integrates on P and Q while they fall by a
    latch NMOS threshold, and then, passed by the latch NMOS as cascodes, on the outputs
    while they fall by a PMOS threshold. The latch pairs' own mismatch counts from there.

    The gain is taken at the input op, so it reads low in the block. At ff_1v32_125 the tail
    node sits near 0.13 V and the pair runs at gm/Id near 9 against the op's 6.5, and the PMOS
    latch's mismatch enters only after the NMOS latch has regenerated. The latch term therefore
    reads high, on the safe side.
    """
    ops = data["ops"]
    return ops["input"]["gm_id"] * (ops["latch_n"]["vth"] + ops["latch_p"]["vth"])


def node_capacitance(data, input_finger, latch_n_finger, reset_finger, units=UNITS):
    """P (or Q): the input device's drain, the latch NMOS source with its gate over the channel, the reset drain."""
    ops = data["ops"]
    return (ops["input"]["cdd_per_um"] * width(input_finger, units[lead("input")])
            + (ops["latch_n"]["cdd_per_um"] + ops["latch_n"]["cgg_per_um"])
            * width(latch_n_finger, units[lead("latch_n")])
            + ops["reset_p"]["cdd_per_um"] * width(reset_finger, units[lead("reset_pq")]))


def integration_time(data, input_finger, latch_n_finger, reset_finger, units=UNITS):
    """Seconds for P to fall by a latch NMOS threshold at the input device's current."""
    current = data["ops"]["input"]["id_per_um"] * width(input_finger, units[lead("input")])
    return (node_capacitance(data, input_finger, latch_n_finger, reset_finger, units)
            * data["ops"]["latch_n"]["vth"] / current)


def noise_density(temp_c, gm_input, gm_load):
    """Input-referred thermal noise density (V^2/Hz) of one side, the reference thesis's relation (4.6)."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * GAMMA * (1 / gm_input + gm_load / gm_input ** 2)


def noise_rms(temp_c, gm_input, gm_load, integration_s):
    """rms input noise (V) of the pair after integrating for integration_s, whose noise bandwidth is 1/(2T)."""
    return math.sqrt(2 * noise_density(temp_c, gm_input, gm_load) / (2 * integration_s))


def check_length(group, length):
    """A group's gate length rounded to the grid; a length the kit can't draw raises SizingError."""
    low, high = LENGTH_RANGE
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not low <= length <= high:
        raise SizingError(f"{group} l must be a gate length of {low:g} to {high:g} um, not {length!r}")
    steps = length / LENGTH_GRID
    if abs(steps - round(steps)) > 1e-6:
        raise SizingError(f"{group} l {length} um is off the kit's {LENGTH_GRID * 1e3:g} nm grid")
    return round(float(length), 2)


def group_lengths(lengths=None):
    """{group: L in um} of every group, LENGTH where not given."""
    lengths = lengths or {}
    strange = sorted(set(lengths) - set(GROUPS))
    if strange:
        raise SizingError(f"{strange[0]!r} is not a device group ({', '.join(GROUPS)})")
    return {group: check_length(group, lengths.get(group, LENGTH)) for group in GROUPS}


def at_lengths(data, lengths):
    """A corner's data with the input and latch ops read from the ladder at the given groups' gate lengths."""
    ops = dict(data["ops"])
    for group in LADDER_GROUPS:
        if group not in lengths:
            continue
        try:
            ops[group] = devices.at_length(data, ROLES[lead(group)][1], lengths[group])
        except devices.DeviceDataError as error:
            raise SizingError(f"{group} pair: {error}") from None
    return dict(data, ops=ops)


def at_input_length(data, length):
    """A corner's data with the input op read from the ladder at the input pair's gate length."""
    return at_lengths(data, {"input": length})


def predict(name, data, mismatch, fingers, units=UNITS, lengths=None):
    lengths = group_lengths(lengths)
    data = at_lengths(data, lengths)
    ops, avt = data["ops"], data["avt"]

    def variance(group):
        device = lead(group)
        flavour = ROLES[device][1]
        return pair_variance(avt[flavour], mismatch[flavour], ops[group], fingers[device], units[device],
                             lengths[group])

    preamp = variance("input")
    latch = variance("latch_n") + variance("latch_p")
    amplification = gain(data)
    offset = math.sqrt(preamp + latch / amplification ** 2)

    input_device, load_device = lead("input"), lead("latch_p")
    gm_input = ops["input"]["gm_id"] * ops["input"]["id_per_um"] * width(fingers[input_device], units[input_device])
    gm_load = ops["latch_p"]["gm_id"] * ops["latch_p"]["id_per_um"] * width(fingers[load_device], units[load_device])
    integration = integration_time(data, fingers[input_device], fingers[lead("latch_n")], fingers[lead("reset_pq")],
                                   units)
    noise = noise_rms(data["temp"], gm_input, gm_load, integration)
    return Prediction(name, offset * 1e3, math.sqrt(preamp) * 1e3, math.sqrt(latch) * 1e3, amplification,
                      noise * 1e6, integration * 1e12)


def smallest(grid, accept, what):
    for finger in grid:
        if accept(finger):
            return finger
    raise SizingError(f"no {what} finger up to {grid[-1]} um meets its relation")


def tail_finger(corners, input_finger):
    """The least tail finger that sinks both input devices' current with at most TAIL_VDS across it.

    This holds at the typical corner only. At ff_1v32_125 the pair draws about 2.4 times as
    much at 0.6 V, and there the tail is left to limit the current, which also limits the energy.
    """
    if TAIL_CORNER not in corners:
        raise SizingError(f"the device data has no {TAIL_CORNER} corner to size the tail at")
    data = corners[TAIL_CORNER]

    def sinks(finger):
        return (data["ops"]["tail"]["id_per_um"] * width(finger, UNITS[lead("tail")])
                >= 2 * data["ops"]["input"]["id_per_um"] * width(input_finger, UNITS[lead("input")]))

    return smallest(TAIL_FINGERS, sinks, "tail")


def size(data):
    """Finger widths of the core's devices and predictions. The least pair width that meets the offset target wins.

    Noise is predicted and not held, since its row is a stretch one. Its relation still
    favours this choice, because the least PMOS latch has the least load gm.
    """
    corners, mismatch = data["corners"], data["mismatch"]
    if TAIL_CORNER not in corners:
        raise SizingError(f"the device data has no {TAIL_CORNER} corner to size the tail at")
    candidates = sorted(
        (width(input_finger, CORE_UNITS["input"]) + width(latch_n_finger, CORE_UNITS["latch_n"])
         + width(latch_p_finger, CORE_UNITS["latch_p"]),
         input_finger, latch_n_finger, latch_p_finger)
        for input_finger in INPUT_FINGERS for latch_n_finger in LATCH_FINGERS for latch_p_finger in LATCH_FINGERS)
    tails = {}
    for _, input_finger, latch_n_finger, latch_p_finger in candidates:
        if input_finger not in tails:
            try:
                tails[input_finger] = tail_finger(corners, input_finger)
            except SizingError:
                tails[input_finger] = None
        if tails[input_finger] is None:
            continue
        chosen = {"tail": tails[input_finger], "input": input_finger, "latch_n": latch_n_finger,
                  "latch_p": latch_p_finger, "reset_pq": RESET_FINGER, "reset_out": RESET_FINGER}
        fingers = {name: chosen[group] for group in CORE_UNITS for name in GROUPS[group]}
        predictions = [predict(name, corner, mismatch, fingers) for name, corner in corners.items()]
        if all(prediction.offset_mv <= OFFSET_TARGET_MV for prediction in predictions):
            return fingers, predictions
    raise SizingError(f"no sizes on the grids meet {OFFSET_TARGET_MV} mV offset at every sizing corner")


# STUDY POINT
def check_group(group, finger, units):
    """(finger_w rounded to the grid, units) of a group; a value the kit or the layout can't take raises SizingError."""
    if isinstance(finger, bool) or not isinstance(finger, (int, float)) or not 0.15 <= finger <= 10:
        raise SizingError(f"{group} finger_w must be 0.15 to 10 um, not {finger!r}")
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise SizingError(f"{group} finger_w {finger} um is off the kit's 10 nm grid")
    if isinstance(units, bool) or not isinstance(units, int) or not 1 <= units <= 16:
        raise SizingError(f"{group} units must be a whole number from 1 to 16, not {units!r}")
    return round(float(finger), 2), units


def expand(groups):
    """Finger widths and unit counts of every device, from {group: (finger_w, units)}."""
    finger_w, units = {}, {}
    for group, (finger, count) in groups.items():
        for name in GROUPS[group]:
            finger_w[name], units[name] = finger, count
    return finger_w, units


def check_measured(path, table):
    """The [offset] table of a point file as a Measured; a garbled table raises SizingError."""
    if not isinstance(table, dict):
        raise SizingError(f"{path}: offset must be a table of {', '.join(MEASURED_KEYS)}")
    unknown = sorted(set(table) - set(MEASURED_KEYS))
    if unknown:
        raise SizingError(f"{path}: offset has an unknown key {unknown[0]!r}")
    missing = [key for key in MEASURED_KEYS if key not in table]
    if missing:
        raise SizingError(f"{path}: offset gives no {missing[0]}")
    sigma, samples, corner = (table[key] for key in MEASURED_KEYS)
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not 0 < sigma < math.inf:
        raise SizingError(f"{path}: offset measured_sigma_mv must be a sigma in mV, not {sigma!r}")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise SizingError(f"{path}: offset samples must be a whole number of at least 2, not {samples!r}")
    if corner not in devices.SIZING_CORNERS:
        raise SizingError(f"{path}: offset corner must be one of {', '.join(devices.SIZING_CORNERS)}, "
                          f"not {corner!r}")
    return Measured(float(sigma), samples, corner)


def load_point(path):
    """(name, finger widths, unit counts, {group: gate length}, Measured or None) from a point file.

    The sizes come from the [group.NAME] tables, and the measured offset sigma from the
    [offset] table where the reach sweep wrote one.
    """
    try:
        with open(path, "rb") as handle:
            point = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"can't read the point in {path}: {error}") from None
    groups = point.get("group")
    if not isinstance(groups, dict) or sorted(groups) != sorted(GROUPS):
        given = sorted(groups) if isinstance(groups, dict) else []
        missing, extra = sorted(set(GROUPS) - set(given)), sorted(set(given) - set(GROUPS))
        detail = "; ".join(part for part in (missing and f"missing {', '.join(missing)}",
                                             extra and f"not in the circuit: {', '.join(extra)}") if part)
        raise SizingError(f"{path} must give exactly the groups {', '.join(GROUPS)} ({detail})")
    checked, lengths = {}, {}
    for group in GROUPS:
        entry = groups[group]
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: group.{group} must be a table of finger_w, units and l")
        unknown = sorted(set(entry) - {"finger_w", "units", "l"})
        if unknown:
            raise SizingError(f"{path}: group.{group} has an unknown key {unknown[0]!r}")
        if "l" not in entry:
            raise SizingError(f"{path}: group.{group} gives no l, the gate length in um")
        try:
            checked[group] = check_group(group, entry.get("finger_w"), entry.get("units"))
            lengths[group] = check_length(group, entry["l"])
        except SizingError as error:
            raise SizingError(f"{path}: {error}") from None
    measured = check_measured(path, point["offset"]) if "offset" in point else None
    name = point.get("point", {}).get("name", Path(path).stem)
    return (name, *expand(checked), lengths, measured)


def size_point(data, finger_w, units, name, lengths=None, measured=None):
    """Predictions for a point's sizes, whose offset must meet the target.

    A measured sigma is held to the target where the point carries one, and otherwise the
    prediction at every sizing corner is.
    """
    corners, mismatch = data["corners"], data["mismatch"]
    predictions = [predict(corner, values, mismatch, finger_w, units, lengths)
                   for corner, values in corners.items()]
    if measured is not None:
        if measured.sigma_mv > OFFSET_TARGET_MV:
            raise SizingError(f"point {name} measured {measured.sigma_mv:.2f} mV offset sigma at {measured.corner} "
                              f"over {measured.samples} samples, over the {OFFSET_TARGET_MV} mV target")
        return predictions
    over = [prediction for prediction in predictions if prediction.offset_mv > OFFSET_TARGET_MV]
    if over:
        worst = max(over, key=lambda prediction: (prediction.offset_mv, prediction.corner))
        raise SizingError(f"point {name} predicts {worst.offset_mv:.2f} mV offset sigma at {worst.corner}, "
                          f"over the {OFFSET_TARGET_MV} mV target")
    return predictions


def render(finger_w, predictions, source, units, lengths=None, measured=None):
    lengths = group_lengths(lengths)
    unsized = [name for name in ROLES if name not in finger_w or name not in units]
    if unsized:
        raise SizingError(f"{unsized[0]} has no finger width or unit count, so the sizes can't be written")
    lines = [
        f"# Generated by {GENERATOR} from {source} (make sizes). Edit the sizing code, not this file.",
        "# Every device is built from identical two-finger units (S D S); w = 2 * finger_w * units.",
        "",
        "[block]",
        f'name = "{CIRCUIT.name}"',
        "vdd = 1.2",
    ]
    for name, device in CIRCUIT.devices.items():
        lines += ["", f"[device.{name}]", f'role = "{device.role}"', f'flavour = "{device.flavour}"',
                  f"l = {lengths[device.group]}", f"finger_w = {finger_w[name]}", f"units = {units[name]}"]
    lines += ["", "# PREDICTIONS", "# Offset and noise from the sizing relations at each sizing corner, input-referred."]
    for prediction in predictions:
        lines += ["", f"[prediction.{prediction.corner}]",
                  f"offset_sigma_mv = {prediction.offset_mv:.2f}",
                  f"preamp_sigma_mv = {prediction.preamp_mv:.2f}",
                  f"latch_sigma_mv = {prediction.latch_mv:.2f}",
                  f"gain = {prediction.gain:.2f}",
                  f"noise_uv = {prediction.noise_uv:.0f}",
                  f"integration_ps = {prediction.integration_ps:.1f}"]
    if measured is not None:
        lines += ["", "# MEASURED", "# Offset sigma of the extracted block's mismatch samples in the reach sweep, "
                  "input-referred. The offset target is held on this figure.",
                  "", "[measured]", f"offset_sigma_mv = {measured.sigma_mv:.2f}", f"samples = {measured.samples}",
                  f'corner = "{measured.corner}"']
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the StrongARM comparator from the kit's device data.")
    parser.add_argument("--data", default="build/sizing/devices.json")
    parser.add_argument("--out", default="build/sizing/sizes.toml")
    parser.add_argument("--point", help="the point file of the reach study whose sizes are written")
    args = parser.parse_args(argv)
    if not args.point:
        print("sizing: error: --point is required, because the complementary StrongARM is sized from a point file "
              "and the relations hold only its core, not the second path", file=sys.stderr)
        return 1
    try:
        data = devices.load(args.data)
        name, finger_w, units, lengths, measured = load_point(args.point)
        predictions = size_point(data, finger_w, units, name, lengths, measured)
        text = render(finger_w, predictions, f"{Path(args.data).as_posix()} and {Path(args.point).as_posix()}",
                      units, lengths, measured)
    except (devices.DeviceDataError, SizingError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for prediction in predictions:
        print(f"{prediction.corner}: offset sigma {prediction.offset_mv:.2f} mV, noise {prediction.noise_uv:.0f} uV")
    if measured is not None:
        print(f"{measured.corner}: measured offset sigma {measured.sigma_mv:.2f} mV over {measured.samples} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
