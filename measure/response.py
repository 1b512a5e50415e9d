# ==============================================================================
# measure/response.py
# Low-pass f0 and Q, gain and phase at a frequency
# ==============================================================================

import argparse
import sys

import numpy as np

from measure import MeasureError, print_figure
from measure import wrdata
from measure.margin import labelled_files


def _at(frequency, values, hz):
    if not frequency[0] <= hz <= frequency[-1]:
        raise MeasureError(
            f"{hz:.4g} Hz is outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return np.interp(np.log10(hz), np.log10(frequency), values)


def gain_phase(frequency, h, hz):
    """Return (gain in dB, phase in deg unwrapped from the first point) at hz."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = 20 * np.log10(np.abs(h))
    phase = np.degrees(np.unwrap(np.angle(h)))
    return _at(frequency, gain_db, hz), _at(frequency, phase, hz)


def lowpass_f0_q(frequency, h, reference_hz=None):
    """Return (f0 in Hz at -90 deg from the first point, Q = |h(f0)| / reference gain)."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = 20 * np.log10(np.abs(h))
    # The lag at the first point is taken as zero, so the sweep must start far
    # below f0 (a start at f0 / 500 reads f0 0.3 % high at Q = 0.6).
    phase = np.degrees(np.unwrap(np.angle(h)))
    phase -= phase[0]

    reached = np.nonzero(phase <= -90)[0]
    if reached.size == 0:
        raise MeasureError(
            f"phase never reaches -90 deg below {frequency[-1]:.4g} Hz "
            f"(lowest {phase.min():.1f} deg)")

    k = reached[0]
    fraction = (-90 - phase[k - 1]) / (phase[k] - phase[k - 1])
    log_f0 = np.log10(frequency[k - 1]) + fraction * np.log10(frequency[k] / frequency[k - 1])
    peak_db = gain_db[k - 1] + fraction * (gain_db[k] - gain_db[k - 1])

    reference_db = gain_db[0] if reference_hz is None else _at(frequency, gain_db, reference_hz)
    return 10 ** log_f0, 10 ** ((peak_db - reference_db) / 20)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.response",
        description="Low-pass f0 and Q of a complex h, or its gain and phase at one frequency.")
    parser.add_argument("cases", nargs="+", metavar="LABEL=FILE")
    parser.add_argument("--vector", default="h", help="complex transfer vector (default h)")
    parser.add_argument("--reference-hz", type=float,
                        help="frequency of the reference gain (default the first point)")
    parser.add_argument("--at", type=float, metavar="HZ",
                        help="print gain and phase at HZ instead of f0 and Q")
    args = parser.parse_args(argv)

    lines = []
    try:
        for label, path in labelled_files(args.cases).items():
            table = wrdata.read(path)
            h = table.complex_vector(args.vector)
            try:
                if args.at is None:
                    f0, q = lowpass_f0_q(table.scale, h, args.reference_hz)
                    lines += [(f"f0_{label}_khz", f0 / 1e3), (f"q_{label}", q)]
                else:
                    gain_db, phase_deg = gain_phase(table.scale, h, args.at)
                    lines += [(f"gain_{label}_db", gain_db), (f"phase_{label}_deg", phase_deg)]
            except MeasureError as error:
                raise MeasureError(f"{label} ({path}): {error}") from None
    except MeasureError as error:
        sys.exit(f"measure.response: {error}")

    for name, value in lines:
        print_figure(name, value)


if __name__ == "__main__":
    main()
