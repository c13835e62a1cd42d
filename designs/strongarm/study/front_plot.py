"""Energy against delay of the front study's points, drawn from its summary file."""

import argparse
import json
import math
import sys
from pathlib import Path

from designs.strongarm.study.front import number

DELAY_LIMIT_PS = 350.0
ENERGY_LIMIT_FJ = 150.0
LABELLED = ("outside_a", "outside_b")
JUDGED = ("ss_1v08_m40", "ss_1v32_m40", "tt")
WRONG_BANDS = ((0, 0, "0 wrong", "tab:green"), (1, 2, "1 to 2 wrong", "tab:orange"),
               (3, 6, "3 to 6 wrong", "tab:red"), (7, math.inf, "7 or more wrong", "black"))
MARKERS = {0.5: ("o", "wiring x 0.5"), 0.25: ("^", "wiring x 0.25"), 0.0: ("s", "no wiring")}
OTHER_MARKER = ("D", "other wiring")


class PlotError(RuntimeError):
    """A summary that can't be drawn."""


def load_summary(path):
    try:
        content = json.loads(Path(path).read_text())
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    except ValueError as error:
        raise PlotError(f"{path} is not JSON: {error}") from None
    points = content.get("points") if isinstance(content, dict) else None
    if not isinstance(points, list) or not points:
        raise PlotError(f"{path} holds no points")
    if not isinstance(content.get("run"), str):
        raise PlotError(f"{path} names no run")
    for index, point in enumerate(points):
        name = point.get("name") if isinstance(point, dict) else None
        where = f"{path}: point {name or index}"
        if not isinstance(name, str):
            raise PlotError(f"{where} has no name")
        delay, energy, wrong = point.get("delay_ps"), point.get("energy_fj"), point.get("wrong")
        if not (delay is None or number(delay) and delay > 0) or not (number(energy) and energy > 0):
            raise PlotError(f"{where} has no delay and energy to draw: {delay!r}, {energy!r}")
        if not isinstance(wrong, dict) or set(wrong) != set(JUDGED) \
                or not all(isinstance(count, int) and not isinstance(count, bool) and count >= 0
                           for count in wrong.values()):
            raise PlotError(f"{where} has no wrong counts at {', '.join(JUDGED)}")
        if not isinstance(point.get("front"), bool) or not number(point.get("scale")):
            raise PlotError(f"{where} has no front flag or wiring scale")
    return content


def band(wrong):
    total = sum(wrong.values())
    return next(entry for entry in WRONG_BANDS if entry[0] <= total <= entry[1])


def draw(content, out, labelled=LABELLED):
    names = {point["name"] for point in content["points"]}
    missing = [name for name in labelled if name not in names]
    if missing:
        raise PlotError(f"the summary has no point {', '.join(missing)} to label")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.lines import Line2D

    points = content["points"]
    delays = [point["delay_ps"] for point in points if point["delay_ps"] is not None]
    right = max(delays + [DELAY_LIMIT_PS]) * 1.08
    figure, axes = pyplot.subplots(figsize=(9.5, 5.5))

    # POINTS
    unresolved = False
    for point in points:
        _, _, _, colour = band(point["wrong"])
        marker, _ = MARKERS.get(point["scale"], OTHER_MARKER)
        delay = point["delay_ps"]
        if delay is None:
            delay, unresolved = right, True
        axes.scatter(delay, point["energy_fj"], marker=marker, s=28, color=colour,
                     alpha=0.9 if point["front"] else 0.55, edgecolors="none", zorder=3)
        if point["name"] in labelled:
            axes.annotate(point["name"], (delay, point["energy_fj"]), textcoords="offset points", xytext=(6, 4),
                          fontsize=8)

    # FRONT AND LIMITS
    front = sorted((point for point in points if point["front"]), key=lambda point: point["delay_ps"])
    if front:
        axes.plot([point["delay_ps"] for point in front], [point["energy_fj"] for point in front],
                  color="tab:green", linewidth=1.2, zorder=2)
    axes.axvline(DELAY_LIMIT_PS, color="grey", linestyle="--", linewidth=1)
    axes.axhline(ENERGY_LIMIT_FJ, color="grey", linestyle="--", linewidth=1)
    if unresolved:
        axes.axvline(right, color="grey", linestyle=":", linewidth=1)

    handles = [Line2D([], [], linestyle="", marker="o", color=colour, label=label)
               for _, _, label, colour in WRONG_BANDS]
    handles += [Line2D([], [], linestyle="", marker=marker, color="grey", label=label)
                for marker, label in MARKERS.values()]
    handles.append(Line2D([], [], color="tab:green", label="front"))
    handles.append(Line2D([], [], color="grey", linestyle="--", label="limits, 350 ps and 150 fJ"))
    if unresolved:
        handles.append(Line2D([], [], color="grey", linestyle=":", label="unresolved delay, drawn at the right"))
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    axes.set_xlabel("delay at ss_1v08_m40 and 0.6 V (ps)")
    axes.set_ylabel("energy, worst of the ten 1.32 V corners (fJ)")
    axes.set_title("Wrong decisions summed over ss_1v08_m40, ss_1v32_m40 and tt", fontsize=9)
    figure.text(0.01, 0.01, f"Run: {content['run']}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="front_plot", description=__doc__)
    parser.add_argument("--summary", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        draw(load_summary(args.summary), args.out)
    except PlotError as error:
        print(f"front_plot: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
