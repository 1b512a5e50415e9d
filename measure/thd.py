# ==============================================================================
# measure/thd.py
# Total harmonic distortion of a transient waveform
# ==============================================================================

import argparse
import sys

import numpy as np

from measure import MeasureError, labelled_files, print_figure
from measure import wrdata

SAMPLES_PER_PERIOD = 1024
POINTS_PER_HARMONIC = 10


def thd(time, signal, fundamental_hz, periods=4, harmonics=9):
    """Return (THD in dB, fundamental amplitude) over the last whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if np.iscomplexobj(signal):
        raise MeasureError("THD needs a real transient waveform, not a complex vector")
    if fundamental_hz <= 0 or periods < 1 or harmonics < 2:
        raise MeasureError("fundamental must be positive, periods at least 1, harmonics at least 2")

    span = periods / fundamental_hz
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(
            f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods "
            f"({span:.4g} s)")

    # Linear interpolation loses about 5 % of the highest harmonic at 10 points
    # a period of that harmonic, so a coarser record is refused.
    points = np.count_nonzero(time >= start)
    needed = POINTS_PER_HARMONIC * harmonics * periods
    if points < needed:
        raise MeasureError(
            f"{points} simulated points in {periods} periods, at least {needed} are needed "
            f"for {harmonics} harmonics (lower the maximum step)")

    # uniform resampling, endpoint excluded
    count = SAMPLES_PER_PERIOD * periods
    uniform = start + span * np.arange(count) / count
    samples = np.interp(uniform, time, signal)

    # rectangular window, harmonic k at bin k * periods
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no signal at the fundamental")

    bins = [k * periods for k in range(2, harmonics + 1) if k * periods < count // 2]
    distortion = np.sqrt(np.sum(spectrum[bins] ** 2))
    return 20 * np.log10(distortion / fundamental), fundamental


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.thd",
        description="THD of a transient vector over its last whole periods. Several records, "
                    "given as LABEL=FILE, print a figure each and the worst under --name.")
    parser.add_argument("files", nargs="+", metavar="FILE or LABEL=FILE",
                        help="wrdata file with time as the scale")
    parser.add_argument("--vector", required=True, help="vector name, for example v(out)")
    parser.add_argument("--fundamental", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted")
    parser.add_argument("--name", default="thd_db", help="name of the printed THD figure")
    args = parser.parse_args(argv)

    lines = []
    try:
        if len(args.files) == 1 and "=" not in args.files[0]:
            cases = {None: args.files[0]}
        else:
            cases = labelled_files(args.files)
        worst = None
        for label, path in cases.items():
            table = wrdata.read(path)
            try:
                thd_db, amplitude = thd(table.scale, table[args.vector], args.fundamental,
                                        args.periods, args.harmonics)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            if label is None:
                lines.append(("fundamental_mv", amplitude * 1e3))
            else:
                lines += [(f"thd_{label}_db", thd_db), (f"fundamental_{label}_mv", amplitude * 1e3)]
            worst = thd_db if worst is None else max(worst, thd_db)
    except MeasureError as error:
        sys.exit(f"measure.thd: {error}")

    for name, value in lines:
        print_figure(name, value)
    print_figure(args.name, worst)


if __name__ == "__main__":
    main()
