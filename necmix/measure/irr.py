import cmath
import math

from necmix.measure.phasor import WaveformError


def _pair(x_i, x_q):
    x_i, x_q = complex(x_i), complex(x_q)
    if not all(math.isfinite(v) for v in (x_i.real, x_i.imag, x_q.real, x_q.imag)):
        raise WaveformError(f"a phasor that is not finite (I {x_i}, Q {x_q})")
    if x_i == 0 or x_q == 0:
        raise WaveformError(f"a phasor of zero (I {x_i}, Q {x_q})")
    return x_i, x_q


def irr_db(x_i, x_q):
    """Image rejection in dB, for Q leading I by 90 degrees on the wanted sideband; under 0 dB when
    the sidebands are swapped."""
    x_i, x_q = _pair(x_i, x_q)
    wanted, image = abs(x_i - 1j * x_q), abs(x_i + 1j * x_q)
    if wanted == 0 or image == 0:
        raise WaveformError(f"a sideband of zero (wanted {wanted:.6g}, image {image:.6g}): no finite ratio")
    return 20 * math.log10(wanted / image)


def gain_mismatch_db(x_i, x_q):
    x_i, x_q = _pair(x_i, x_q)
    return 20 * math.log10(abs(x_q) / abs(x_i))


def phase_error_deg(x_i, x_q):
    """Phase of Q over I less 90 degrees, in [-180, 180)."""
    x_i, x_q = _pair(x_i, x_q)
    error = math.degrees(cmath.phase(x_q / x_i)) - 90.0
    return (error + 180.0) % 360.0 - 180.0
