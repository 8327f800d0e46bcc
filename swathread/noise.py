import numpy as np

from swathread import MeasureError
from swathread.pulse import crossings
from swathread.table import sweep


def rms(frequency, density):
    """Integrated rms value of an amplitude density (per root hertz) over the swept band."""
    frequency, density = sweep(frequency, density, "noise spectrum")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def enc_fc(noise_rms, peak, charge_fc):
    """Equivalent noise charge: rms noise over the peak signal per fC."""
    if peak <= 0 or charge_fc <= 0:
        raise MeasureError("ENC needs a positive peak and charge")
    return noise_rms / (peak / charge_fc)


def jitter_s(noise_rms, time, signal, threshold):
    """Noise over the slope of the same signal where it first falls through the threshold."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    cross = crossings(time, signal, threshold, rising=False)
    if cross.size == 0:
        raise MeasureError("the pulse never crosses the threshold")
    slope = np.gradient(signal, time)
    at = abs(float(np.interp(cross[0], time, slope)))
    if at == 0:
        raise MeasureError("zero slope at the threshold crossing")
    return noise_rms / at
