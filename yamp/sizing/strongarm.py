"""StrongARM comparator sizing from the noise and offset relations and the kit's device data."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from yamp.sizing import devices

GENERATOR = "yamp.sizing.strongarm"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GAMMA = 1.0  # channel noise factor; 2/3 is the long-channel value, and short channels run higher
FINGERS = 2  # every unit is S D S
LENGTH = 0.13  # um, every device at the kit's shortest gate for speed

# TARGETS
# Forty samples estimate a sigma to about 11% (one over the square root of 80), so the
# prediction is held under 3.5 mV to leave the 4 mV limit that margin.
OFFSET_TARGET_MV = 3.5
TAIL_VDS = devices.OPS["tail"][2][0]  # V across the tail at its operating point
TAIL_CORNER = "tt"

# FLOORPLAN
# The least-width search keeps these unit counts and chooses the finger widths. A point of
# the reach study sets both, group by group; a group's devices are drawn alike.
UNITS = {"M0": 2, "M1": 4, "M2": 4, "M3": 2, "M4": 2, "M5": 2, "M6": 2, "M7": 1, "M8": 1, "M9": 1, "M10": 1}
GROUPS = {"tail": ("M0",), "input": ("M1", "M2"), "latch_n": ("M3", "M4"), "latch_p": ("M5", "M6"),
          "reset_pq": ("M7", "M8"), "reset_out": ("M9", "M10")}
DEFAULT_LENGTHS = {group: LENGTH for group in GROUPS}
ROLES = {
    "M0": ("tail", "lv_nmos"),
    "M1": ("input pair, inp side", "lv_nmos"),
    "M2": ("input pair, inn side", "lv_nmos"),
    "M3": ("latch NMOS, outn side", "lv_nmos"),
    "M4": ("latch NMOS, outp side", "lv_nmos"),
    "M5": ("latch PMOS, outn side", "lv_pmos"),
    "M6": ("latch PMOS, outp side", "lv_pmos"),
    "M7": ("reset of P", "lv_pmos"),
    "M8": ("reset of Q", "lv_pmos"),
    "M9": ("reset of outn", "lv_pmos"),
    "M10": ("reset of outp", "lv_pmos"),
}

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
class Prediction:
    corner: str
    offset_mv: float
    preamp_mv: float
    latch_mv: float  # at the latch's own input, before division by the gain
    gain: float
    noise_uv: float
    integration_ps: float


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
    return (ops["input"]["cdd_per_um"] * width(input_finger, units["M1"])
            + (ops["latch_n"]["cdd_per_um"] + ops["latch_n"]["cgg_per_um"]) * width(latch_n_finger, units["M3"])
            + ops["reset_p"]["cdd_per_um"] * width(reset_finger, units["M7"]))


def integration_time(data, input_finger, latch_n_finger, reset_finger, units=UNITS):
    """Seconds for P to fall by a latch NMOS threshold at the input device's current."""
    current = data["ops"]["input"]["id_per_um"] * width(input_finger, units["M1"])
    return (node_capacitance(data, input_finger, latch_n_finger, reset_finger, units)
            * data["ops"]["latch_n"]["vth"] / current)


def noise_density(temp_c, gm_input, gm_load):
    """Input-referred thermal noise density (V^2/Hz) of one side, the reference thesis's relation (4.6)."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * GAMMA * (1 / gm_input + gm_load / gm_input ** 2)


def noise_rms(temp_c, gm_input, gm_load, integration_s):
    """rms input noise (V) of the pair after integrating for integration_s, whose noise bandwidth is 1/(2T)."""
    return math.sqrt(2 * noise_density(temp_c, gm_input, gm_load) / (2 * integration_s))


def group_lengths(lengths=None):
    """{group: L in um}, LENGTH where not given.

    Only the input pair may take another length, since the ladder holds the input op's bias alone.
    """
    if not lengths:
        return DEFAULT_LENGTHS
    strange = sorted(set(lengths) - set(GROUPS))
    if strange:
        raise SizingError(f"{strange[0]!r} is not a device group ({', '.join(GROUPS)})")
    found = {group: lengths.get(group, LENGTH) for group in GROUPS}
    for group, length in found.items():
        if isinstance(length, bool) or not isinstance(length, (int, float)):
            raise SizingError(f"{group} length must be a number of um, not {length!r}")
        if group != "input" and not abs(length - LENGTH) < 1e-6:
            raise SizingError(f"{group} must stay at {LENGTH} um, because the device data hold its op at that "
                              f"length only, not {length!r}")
    return found


def at_input_length(data, length):
    """A corner's data with the input op read from the ladder at the input pair's gate length."""
    try:
        op = devices.at_length(data, "lv_nmos", length)
    except devices.DeviceDataError as error:
        raise SizingError(f"input pair: {error}") from None
    return dict(data, ops=dict(data["ops"], input=op))


def predict(name, data, mismatch, fingers, units=UNITS, lengths=None):
    lengths = group_lengths(lengths)
    data = at_input_length(data, lengths["input"])
    ops, avt = data["ops"], data["avt"]
    preamp = pair_variance(avt["lv_nmos"], mismatch["lv_nmos"], ops["input"], fingers["M1"], units["M1"],
                           lengths["input"])
    latch = (pair_variance(avt["lv_nmos"], mismatch["lv_nmos"], ops["latch_n"], fingers["M3"], units["M3"])
             + pair_variance(avt["lv_pmos"], mismatch["lv_pmos"], ops["latch_p"], fingers["M5"], units["M5"]))
    amplification = gain(data)
    offset = math.sqrt(preamp + latch / amplification ** 2)

    gm_input = ops["input"]["gm_id"] * ops["input"]["id_per_um"] * width(fingers["M1"], units["M1"])
    gm_load = ops["latch_p"]["gm_id"] * ops["latch_p"]["id_per_um"] * width(fingers["M5"], units["M5"])
    integration = integration_time(data, fingers["M1"], fingers["M3"], fingers["M7"], units)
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
        return (data["ops"]["tail"]["id_per_um"] * width(finger, UNITS["M0"])
                >= 2 * data["ops"]["input"]["id_per_um"] * width(input_finger, UNITS["M1"]))

    return smallest(TAIL_FINGERS, sinks, "tail")


def size(data):
    """Finger widths and predictions. The least width of the pairs that meets the offset target wins.

    Noise is predicted and not held, since its row is a stretch one. Its relation still
    favours this choice, because the least PMOS latch has the least load gm.
    """
    corners, mismatch = data["corners"], data["mismatch"]
    if TAIL_CORNER not in corners:
        raise SizingError(f"the device data has no {TAIL_CORNER} corner to size the tail at")
    candidates = sorted(
        (width(input_finger, UNITS["M1"]) + width(latch_n_finger, UNITS["M3"]) + width(latch_p_finger, UNITS["M5"]),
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
        fingers = {"M0": tails[input_finger], "M1": input_finger, "M3": latch_n_finger, "M5": latch_p_finger,
                   "M7": RESET_FINGER, "M9": RESET_FINGER}
        predictions = [predict(name, corner, mismatch, fingers) for name, corner in corners.items()]
        if all(prediction.offset_mv <= OFFSET_TARGET_MV for prediction in predictions):
            pairs = {"M2": "M1", "M4": "M3", "M6": "M5", "M8": "M7", "M10": "M9"}
            return fingers | {name: fingers[partner] for name, partner in pairs.items()}, predictions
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


def load_point(path):
    """Finger widths and unit counts of every device from a point file's [group.NAME] tables."""
    try:
        with open(path, "rb") as handle:
            point = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"can't read the point in {path}: {error}") from None
    groups = point.get("group")
    if not isinstance(groups, dict) or sorted(groups) != sorted(GROUPS):
        raise SizingError(f"{path} must give exactly the groups {', '.join(GROUPS)}")
    checked = {}
    for group in GROUPS:
        entry = groups[group]
        try:
            checked[group] = check_group(group, entry.get("finger_w"), entry.get("units"))
        except SizingError as error:
            raise SizingError(f"{path}: {error}") from None
    return (point.get("point", {}).get("name", Path(path).stem), *expand(checked))


def size_point(data, finger_w, units, name, lengths=None):
    """Predictions for a point's sizes, which must still meet the offset target at every sizing corner."""
    corners, mismatch = data["corners"], data["mismatch"]
    predictions = [predict(corner, values, mismatch, finger_w, units, lengths)
                   for corner, values in corners.items()]
    over = [prediction for prediction in predictions if prediction.offset_mv > OFFSET_TARGET_MV]
    if over:
        worst = max(over, key=lambda prediction: (prediction.offset_mv, prediction.corner))
        raise SizingError(f"point {name} predicts {worst.offset_mv:.2f} mV offset sigma at {worst.corner}, "
                          f"over the {OFFSET_TARGET_MV} mV target")
    return predictions


def render(finger_w, predictions, source, units=UNITS, lengths=None):
    lengths = group_lengths(lengths)
    group_of = {name: group for group, names in GROUPS.items() for name in names}
    lines = [
        f"# Generated by {GENERATOR} from {source} (make sizes). Edit the sizing code, not this file.",
        "# Every device is built from identical two-finger units (S D S); w = 2 * finger_w * units.",
        "",
        "[block]",
        'name = "strongarm"',
        "vdd = 1.2",
    ]
    for name, (role, flavour) in ROLES.items():
        lines += ["", f"[device.{name}]", f'role = "{role}"', f'flavour = "{flavour}"',
                  f"l = {lengths[group_of[name]]}", f"finger_w = {finger_w[name]}", f"units = {units[name]}"]
    lines += ["", "# PREDICTIONS", "# Offset and noise from the sizing relations at each sizing corner, input-referred."]
    for prediction in predictions:
        lines += ["", f"[prediction.{prediction.corner}]",
                  f"offset_sigma_mv = {prediction.offset_mv:.2f}",
                  f"preamp_sigma_mv = {prediction.preamp_mv:.2f}",
                  f"latch_sigma_mv = {prediction.latch_mv:.2f}",
                  f"gain = {prediction.gain:.2f}",
                  f"noise_uv = {prediction.noise_uv:.0f}",
                  f"integration_ps = {prediction.integration_ps:.1f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the StrongARM comparator from the kit's device data.")
    parser.add_argument("--data", default="build/sizing/devices.json")
    parser.add_argument("--out", default="build/sizing/sizes.toml")
    parser.add_argument("--point", help="a point file of the reach study, whose sizes replace the least-width search")
    args = parser.parse_args(argv)
    try:
        data = devices.load(args.data)
        if args.point:
            name, finger_w, units = load_point(args.point)
            predictions = size_point(data, finger_w, units, name)
            source = f"{Path(args.data).as_posix()} and {Path(args.point).as_posix()}"
        else:
            finger_w, predictions = size(data)
            units, source = UNITS, Path(args.data).as_posix()
    except (devices.DeviceDataError, SizingError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(finger_w, predictions, source, units))
    for prediction in predictions:
        print(f"{prediction.corner}: offset sigma {prediction.offset_mv:.2f} mV, noise {prediction.noise_uv:.0f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
