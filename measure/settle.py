# ==============================================================================
# measure/settle.py
# Settle time and glitch of an error signal after a step
# ==============================================================================

import argparse
import sys

import numpy as np

from measure import MeasureError, print_figure
from measure import wrdata

GATES = ("g1p", "g1n", "g2p", "g2n")
REST_WINDOW = 0.5
RST_LOW = 0.3


def check_step(time, step):
    if not time[0] < step < time[-1]:
        raise MeasureError(f"the step at {step:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")


def settle_time(time, error, step, band):
    """(seconds from the step until |error| stays below band, settled?).

    The time is that of the crossing back into the band after the last sample
    outside it, by linear interpolation. A record that ends outside the band
    gives its length after the step and False.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if band <= 0:
        raise MeasureError(f"the band must be positive, not {band:g}")
    check_step(time, step)
    after = time >= step
    outside = np.nonzero(after & (np.abs(error) >= band))[0]
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1] - step, False
    # |error| falls from at least band at last to under band at last + 1
    a, b = abs(error[last]), abs(error[last + 1])
    fraction = (a - band) / (a - b) if a != b else 0.0
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return crossing - step, True


def glitch(time, error, step):
    """The error of greatest magnitude after the step, with its sign."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    check_step(time, step)
    after = error[time >= step]
    return after[np.argmax(np.abs(after))]


def rest_mean(time, vector, step, window):
    """Mean of a vector over the window just before the step, from the samples held there."""
    time = np.asarray(time, dtype=float)
    start = step - window
    if start < time[0]:
        raise MeasureError(f"the rest window of {window:.4g} s before the step starts before the record")
    inside = (time >= start) & (time < step)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples in the rest window of {window:.4g} s before the step")
    return float(np.mean(np.asarray(vector, dtype=float)[inside]))


def measure(table, step, band):
    """{figure: value} of one step's record."""
    time, error = table.scale, table["err"]
    window = REST_WINDOW * step
    seconds, settled = settle_time(time, error, step, band)
    figures = {
        "settle_us": 1e6 * seconds,
        "settled": float(settled),
        "glitch_mv": 1e3 * glitch(time, error, step),
        "before_mv": 1e3 * rest_mean(time, error, step, window),
        "final_mv": 1e3 * error[-1],
        "rst_max_mv": 1e3 * float(np.max(table["rst"])),
    }
    moves = [abs(table[gate][-1] - rest_mean(time, table[gate], step, window)) for gate in GATES]
    figures["qf_move_mv"] = 1e3 * max(moves)
    return figures


def seconds(text):
    units = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    try:
        if text and text[-1] in units:
            return float(text[:-1]) * units[text[-1]]
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number (suffixes m, u, n)") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.settle",
        description="Settle time, glitch and rest error of err after a step at --step, "
                    "with rst and the QF gates g1p g1n g2p g2n of the same record.")
    parser.add_argument("file", help="wrdata table of time, err, rst, g1p, g1n, g2p and g2n")
    parser.add_argument("--step", type=seconds, required=True, help="time of the step, in s (10u)")
    parser.add_argument("--band", type=seconds, default=10e-3, help="settled band of |err|, in V (default 10m)")
    parser.add_argument("--min-record", type=seconds, required=True,
                        help="least record after the step, in s: a record that never settles reads its "
                             "length, so this must exceed the row's limit")
    args = parser.parse_args(argv)

    try:
        table = wrdata.read(args.file)
        length = table.scale[-1] - args.step
        if length < args.min_record:
            raise MeasureError(f"{args.file}: {1e6 * length:.4g} us recorded after the step, "
                               f"under the {1e6 * args.min_record:.4g} us asked for")
        figures = measure(table, args.step, args.band)
    except MeasureError as error:
        sys.exit(f"measure.settle: {error}")

    if not figures["settled"]:
        print(f"measure.settle: |err| is still {abs(figures['final_mv']):.3g} mV at the end, "
              f"so settle_us is the record's length after the step")
    for name, value in figures.items():
        print_figure(name, value)
    if figures["rst_max_mv"] > 1e3 * RST_LOW:
        sys.exit(f"measure.settle: rst rose to {figures['rst_max_mv']:.4g} mV during the record")


if __name__ == "__main__":
    main()
