import numpy

from necmix.measure.phasor import POINTS_PER_LO, resample, window


def core_current_ma(t, i_vdd, t0, t1, f_lo=2.4e9, points_per_lo=POINTS_PER_LO):
    """Minus the time-weighted mean of the vdd source's current over [t0, t1], in mA. The window
    is held to the phasors' rules (whole LO periods, the step limit)."""
    resample(t, i_vdd, t0, t1, f_lo, points_per_lo)

    # trapezoids of the linear interpolant, because a uniform resample blurs short edges
    tw, iw = window(t, i_vdd, t1, t1 - t0)
    mean = numpy.sum(0.5 * (iw[1:] + iw[:-1]) * numpy.diff(tw)) / (tw[-1] - tw[0])
    return -1e3 * float(mean)
