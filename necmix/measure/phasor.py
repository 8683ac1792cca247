import math

import numpy

POINTS_PER_LO = 40
COHERENCE = 1e-6  # of the window's period count
STEP_SLACK = 1e-3  # of the longest step allowed


class WaveformError(ValueError):
    """A waveform file, or a window of it, that gives no figure."""


# READING

def read_waveforms(path, names, scale="time"):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by their header names,
    matched without regard to case; returns (scale, {name: values}). scale names the first
    column (a DC sweep's is v-sweep); it never falls, and rows that repeat a value are merged."""
    path = str(path)
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as e:
        raise WaveformError(f"cannot read {path}: {e.strerror}") from e

    numbered = [(count, line) for count, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path} is empty")
    count, line = numbered[0]
    header = [word.lower() for word in line.split()]
    if header[0] != scale.lower():
        raise WaveformError(f"{path} line {count}: no header of vector names starting with {scale} "
                            f"(wr_singlescale and wr_vecnames): '{line.strip()}'")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path} line {count}: a name appears twice in the header")
    columns = []
    for name in names:
        if name.lower() not in header:
            raise WaveformError(f"{path}: no column {name} in the header ({' '.join(header)})")
        columns.append(header.index(name.lower()))

    rows = []
    for count, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path} line {count}: {len(fields)} fields for {len(header)} "
                                f"columns: '{line.strip()}'")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise WaveformError(f"{path} line {count}: not a number: '{line.strip()}'") from None
        if not all(math.isfinite(v) for v in values):
            raise WaveformError(f"{path} line {count}: a value that is not finite: '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds {len(rows)} data rows")

    data = numpy.array(rows)
    t = data[:, 0]
    steps = numpy.diff(t)
    if numpy.any(steps < 0):
        k = int(numpy.argmax(steps < 0)) + 1
        raise WaveformError(f"{path} line {numbered[k + 1][0]}: {scale} goes back "
                            f"({float(t[k - 1])!r} then {float(t[k])!r})")
    # Rows that print one time are steps closer than the printed digits; each run of them keeps its
    # last row, the state the simulator went on from.
    kept = numpy.append(steps > 0, True)
    if kept.sum() < 2:
        raise WaveformError(f"{path}: {scale} holds fewer than two distinct values")
    data = data[kept]
    return data[:, 0].copy(), {name: data[:, k].copy() for name, k in zip(names, columns)}


# WINDOWS

def window(t, x, t_end, length):
    """The samples over [t_end - length, t_end] with both ends interpolated in; t_end None takes
    the last time of the data."""
    t = numpy.asarray(t, dtype=float)
    x = numpy.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1 or len(t) < 2:
        raise WaveformError("time and values must be two equal runs of two or more samples")
    if t_end is None:
        t_end = t[-1]
    t_start = t_end - length
    if not length > 0:
        raise WaveformError(f"a window of {length:.6g} s")
    slack = 1e-9 * length
    if t_start < t[0] - slack or t_end > t[-1] + slack:
        raise WaveformError(f"the window {t_start:.9g} to {t_end:.9g} s is not inside the data "
                            f"({t[0]:.9g} to {t[-1]:.9g} s)")
    t_start, t_end = max(t_start, t[0]), min(t_end, t[-1])
    inside = (t > t_start) & (t < t_end)
    tw = numpy.concatenate(([t_start], t[inside], [t_end]))
    xw = numpy.concatenate(([numpy.interp(t_start, t, x)], x[inside], [numpy.interp(t_end, t, x)]))
    return tw, xw


def last_window(t, length, settling):
    """(t0, t1) of the window that ends at the data's last time, refused when it starts before
    the settling time has passed."""
    t1 = float(t[-1])
    t0 = t1 - length
    if t0 - t[0] < settling - 1e-6 * length:
        raise WaveformError(f"the data ends at {t1 * 1e9:.6g} ns, so a {length * 1e9:.6g} ns window "
                            f"starts at {(t0 - t[0]) * 1e9:.6g} ns, before {settling * 1e9:.6g} ns of settling")
    return t0, t1


def periods(f, t0, t1):
    """Whole periods of f in [t0, t1], refused when the window is not coherent with f."""
    if not f > 0:
        raise WaveformError(f"a frequency of {f:.6g} Hz")
    cycles = f * (t1 - t0)
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > COHERENCE * whole:
        raise WaveformError(f"the window of {(t1 - t0) * 1e9:.9g} ns holds {cycles:.9g} periods "
                            f"of {f:.9g} Hz, not a whole number")
    return whole


def resample(t, x, t0, t1, f_lo, points_per_lo=POINTS_PER_LO, tones=()):
    """Uniform resample (linear interpolation) of x over [t0, t1), points_per_lo points an LO
    period; the window must be whole periods of the LO and of every tone, and no step of the
    source data inside it may be longer than an LO period over points_per_lo."""
    t = numpy.asarray(t, dtype=float)
    x = numpy.asarray(x, dtype=float)
    tw, xw = window(t, x, t1, t1 - t0)
    lo_periods = periods(f_lo, t0, t1)
    for f in tones:
        periods(f, t0, t1)

    first = max(int(numpy.searchsorted(t, t0, side="right")) - 1, 0)
    last = min(int(numpy.searchsorted(t, t1, side="left")), len(t) - 1)
    longest = float(numpy.max(numpy.diff(t[first:last + 1])))
    if longest > (1 + STEP_SLACK) / (f_lo * points_per_lo):
        raise WaveformError(f"a step of {longest * 1e12:.4g} ps in the window: fewer than "
                            f"{points_per_lo} points an LO period of {f_lo:.6g} Hz")

    n = points_per_lo * lo_periods
    tk = t0 + (t1 - t0) * numpy.arange(n) / n
    return tk, numpy.interp(tk, tw, xw)


# PHASORS

def transform(tk, xk, f):
    """X(f) = (2/N) sum x(t_k) exp(-j 2 pi f t_k) over a uniform resample."""
    return complex(2.0 / len(tk) * numpy.sum(xk * numpy.exp(-2j * numpy.pi * f * tk)))


def phasor(t, x, f, t0, t1, f_lo, points_per_lo=POINTS_PER_LO):
    tk, xk = resample(t, x, t0, t1, f_lo, points_per_lo, tones=(f,))
    return transform(tk, xk, f)
