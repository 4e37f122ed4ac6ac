#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py    tuning curves from vco bench logs
# ------------------------------------------------------------------------------
"""Plot the oscillator's tuning curve per band from vco bench run logs.

    python3 model/plot_tuning.py OUT.png CORNER=RUN.LOG [CORNER=RUN.LOG ...]
"""

import re
import sys

FIGURE = re.compile(r"^f_b(\d+)_(lo|mid|hi)_ghz = ([-+0-9.eE]+)$")
WINDOW = re.compile(r"^(vwin_lo|vmid|vwin_hi)_v = ([-+0-9.eE]+)$")
POINTS = {"lo": "vwin_lo", "mid": "vmid", "hi": "vwin_hi"}


def read_curves(path):
    """Band -> [(vctrl, GHz)] from one run log; every band needs all three points and the window."""
    curves, window = {}, {}
    with open(path) as stream:
        for line in stream:
            match = FIGURE.match(line.strip())
            if match:
                curves.setdefault(int(match.group(1)), {})[match.group(2)] = float(match.group(3))
            match = WINDOW.match(line.strip())
            if match:
                window[match.group(1)] = float(match.group(2))
    if len(window) != 3:
        raise ValueError(f"{path} does not hold the control window")
    if sorted(curves) != list(range(16)) or any(len(points) != 3 for points in curves.values()):
        raise ValueError(f"{path} does not hold three points for each of 16 bands")
    return {band: sorted((window[POINTS[point]], ghz) for point, ghz in points.items())
            for band, points in curves.items()}


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    runs = [argument.split("=", 1) for argument in arguments[1:]]
    figure, axes = pyplot.subplots(1, len(runs), figsize=(3.2 * len(runs), 3.6), sharey=True, squeeze=False)
    for axis, (corner, path) in zip(axes[0], runs):
        try:
            curves = read_curves(path)
        except (OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for band, points in curves.items():
            volts, ghz = zip(*points)
            axis.plot(volts, ghz, marker=".", linewidth=0.8, color=pyplot.cm.viridis(band / 15))
        axis.axhspan(0.8, 1.2, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0][0].set_ylabel("frequency (GHz), bands 0 to 15")
    figure.suptitle("Oscillator tuning, signoff sim of the vco bench, transistor schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments[0], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
