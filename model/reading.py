# ==============================================================================
# model/reading.py
# LP f0 and Q read as the lp_ac bench reads them
# ==============================================================================

import numpy as np

from measure import MeasureError

REFERENCE_HZ = 1e3


def continuous_phase(h):
    """Phase in degrees, unwrapped from the first point like ngspice's cph."""
    return np.degrees(np.unwrap(np.angle(h)))


def _linear(frequency, values, hz):
    if not frequency[0] <= hz <= frequency[-1]:
        raise MeasureError(
            f"{hz:.4g} Hz is outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return float(np.interp(hz, frequency, values))


def minus_90_bracket(frequency, h):
    """Index k of the first point at or below -90 deg; the crossing lies in (k-1, k]."""
    phase = continuous_phase(h)
    if phase[0] <= -90:
        raise MeasureError(f"the sweep starts at {phase[0]:.1f} deg, past -90")
    reached = np.nonzero(phase <= -90)[0]
    if reached.size == 0:
        raise MeasureError(
            f"phase never reaches -90 deg below {frequency[-1]:.4g} Hz "
            f"(lowest {phase.min():.1f} deg)")
    return int(reached[0]), phase


def lowpass_f0_q(frequency, h, reference_hz=REFERENCE_HZ):
    """Return (f0 in Hz, Q) with lp_ac's meas statements.

    f0 is the first -90 degree crossing, interpolated linearly in frequency,
    and Q is the gain there over the gain at reference_hz.
    """
    frequency = np.asarray(frequency, dtype=float)
    h = np.asarray(h)
    if frequency.shape != h.shape or frequency.size < 2:
        raise MeasureError("frequency and response differ in length or hold under two points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not strictly increasing")
    if not np.all(np.isfinite(h)):
        raise MeasureError("NaN or infinite value in the response")

    k, phase = minus_90_bracket(frequency, h)
    fraction = (-90 - phase[k - 1]) / (phase[k] - phase[k - 1])
    f0 = frequency[k - 1] + fraction * (frequency[k] - frequency[k - 1])

    gain = np.abs(h)
    reference = _linear(frequency, gain, reference_hz)
    if reference <= 0:
        raise MeasureError(f"the gain at {reference_hz:.4g} Hz is zero")
    return f0, _linear(frequency, gain, f0) / reference
