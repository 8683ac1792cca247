import math

from necmix.drive import R_REF, peak_of_dbm
from necmix.measure.phasor import WaveformError


def dbm(v_peak):
    """Power of a differential peak amplitude in dBm, referred to 100 ohm."""
    v = abs(v_peak)
    if not (math.isfinite(v) and v > 0):
        raise WaveformError(f"an amplitude of {v_peak} has no power in dBm")
    return 10 * math.log10(v * v / (2 * R_REF) / 1e-3)


def peak_volts(p_dbm):
    """Differential peak amplitude (V) of a power in dBm into 100 ohm."""
    if not math.isfinite(p_dbm):
        raise WaveformError(f"an input power of {p_dbm} dBm")
    return peak_of_dbm(p_dbm)


def _levels(fund_low, fund_high, im3_low, im3_high):
    """Output level of the weaker fundamental and of the stronger IM3 product, in dB."""
    amplitudes = [abs(a) for a in (fund_low, fund_high, im3_low, im3_high)]
    for name, a in zip(("fundamental", "fundamental", "IM3 product", "IM3 product"), amplitudes):
        if not (math.isfinite(a) and a > 0):
            raise WaveformError(f"a {name} of amplitude {a} gives no intercept")
    return 20 * math.log10(min(amplitudes[:2])), 20 * math.log10(max(amplitudes[2:]))


def im3_margin_db(fund_low, fund_high, im3_low, im3_high):
    """How far the stronger IM3 product lies under the weaker fundamental."""
    p_fund, p_im3 = _levels(fund_low, fund_high, im3_low, im3_high)
    return p_fund - p_im3


def iip3_dbm(p_in_dbm, fund_low, fund_high, im3_low, im3_high):
    """Input intercept from the output amplitudes of the two fundamentals and the two IM3 products,
    each tone at p_in_dbm."""
    return p_in_dbm + im3_margin_db(fund_low, fund_high, im3_low, im3_high) / 2
