# ==============================================================================
# measure/margin.py
# Loop-gain phase margin by double injection
# ==============================================================================

import argparse
import sys

import numpy as np

from measure import MeasureError, labelled_files, print_figure
from measure import wrdata


def loop_gain(tv, ti):
    """Loop gain from the voltage- and current-injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase(response):
    # The start is taken in (-270, 90] deg, so a loop with positive feedback at
    # low frequency (phase near 180) reads a negative margin rather than a large one.
    phase = np.degrees(np.unwrap(np.angle(response)))
    if phase[0] > 90:
        phase -= 360
    return phase


def phase_margin(frequency, loop):
    """Return (phase margin in deg, unity-gain frequency in Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = unwrapped_phase(loop)

    falling = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if falling.size == 0:
        raise MeasureError(
            f"|T| never falls through 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz "
            f"(|T| from {abs(loop[0]):.3g} to {abs(loop[-1]):.3g})")

    k = falling[0]
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_f = np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k])
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])

    # The margin is taken in [-180, 180) deg, because a start near -270 deg
    # or a step of over 180 deg between two points puts the unwrapped phase
    # a whole turn off
    margin = (180 + crossing_phase + 180) % 360 - 180
    return margin, 10 ** log_f


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.margin",
        description="Phase margin from tv and ti written against frequency.")
    parser.add_argument("cases", nargs="+", metavar="LABEL=FILE")
    parser.add_argument("--name", default="pm_deg", help="name of the least margin (default pm_deg)")
    args = parser.parse_args(argv)

    lines = []
    margins = []
    try:
        for label, path in labelled_files(args.cases).items():
            table = wrdata.read(path)
            loop = loop_gain(table.complex_vector("tv"), table.complex_vector("ti"))
            try:
                margin, ugf = phase_margin(table.scale, loop)
            except MeasureError as error:
                raise MeasureError(f"{label} ({path}): {error}") from None
            lines += [(f"pm_{label}_deg", margin), (f"ugf_{label}_khz", ugf / 1e3)]
            margins.append(margin)
    except MeasureError as error:
        sys.exit(f"measure.margin: {error}")

    for name, value in lines:
        print_figure(name, value)
    print_figure(args.name, min(margins))


if __name__ == "__main__":
    main()
