import functools
import math

import sympy as sp
from sympy.simplify.fu import TR8

t = sp.Symbol("t", real=True)
T, alpha, h = sp.symbols("T alpha h", positive=True)
gm, r_load, v_rf, w_if = sp.symbols("g_m R_L v_rf omega_if", positive=True)
w = 2 * sp.pi / T  # LO angular frequency

LO_SHAPES = ("sine", "square")


# SWITCHING FUNCTIONS

def pulse_train(height, duty, centre=0):
    """One period of a pulse train as (height, start, end) pieces; zero elsewhere in the period."""
    return [(height, centre - duty * T / 2, centre + duty * T / 2)]


def differential(positive, negative):
    """Weight of the switch to the positive output minus the weight of the switch to the negative one."""
    return list(positive) + [(-height, start, end) for height, start, end in negative]


def square_wave():
    """The +-1 LO of a commutating Gilbert cell, +1 for the quarter periods either side of t = 0."""
    half = sp.Rational(1, 2)
    return differential(pulse_train(1, half), pulse_train(1, half, T / 2))


def core_switching(lo):
    """Differential switching function of the core's I output, (i_a - i_b) times this gives its current."""
    if lo == "sine":
        quarter = sp.Rational(1, 4)
        return differential(pulse_train(1, quarter), pulse_train(1, quarter, T / 2))
    if lo == "square":
        # two switches per node conduct at once, each carrying half of the node's current
        half = sp.Rational(1, 2)
        return differential(pulse_train(half, half), pulse_train(half, half, T / 2))
    raise ValueError(f"unknown LO shape {lo!r}, expected one of {LO_SHAPES}")


# FOURIER COEFFICIENTS

def mean_value(pieces):
    return sp.simplify(sum(height * (end - start) for height, start, end in pieces) / T)


def cosine_coefficient(pieces, n=1):
    total = sum(height * sp.integrate(sp.cos(n * w * t), (t, start, end)) for height, start, end in pieces)
    return sp.simplify(2 / T * total)


def sine_coefficient(pieces, n=1):
    total = sum(height * sp.integrate(sp.sin(n * w * t), (t, start, end)) for height, start, end in pieces)
    return sp.simplify(2 / T * total)


def pulse_fundamental(height=h, duty=alpha):
    """Cosine amplitude of the fundamental of a pulse train centred on t = 0."""
    return cosine_coefficient(pulse_train(height, duty))


# CONVERSION GAIN

def conversion_gain(switching, gm_device=gm):
    """IF amplitude over RF amplitude, both differential, for an output current (i_p - i_n) s(t) into R_L."""
    rf_phase = w * t + w_if * t
    i_p = gm_device * v_rf / 2 * sp.cos(rf_phase)
    i_n = -gm_device * v_rf / 2 * sp.cos(rf_phase)

    # the mean and the harmonics mix to RF and above, only the fundamental reaches the IF
    lo = (mean_value(switching) + cosine_coefficient(switching) * sp.cos(w * t)
          + sine_coefficient(switching) * sp.sin(w * t))
    product = sp.expand(TR8(sp.expand(r_load * (i_p - i_n) * lo)))

    # the difference-frequency terms are the ones left without t when the IF goes to zero
    if_terms = [term for term in sp.Add.make_args(product) if not term.subs(w_if, 0).has(t)]
    v_if = sp.Add(*if_terms)
    in_phase = v_if.subs(t, 0)
    quadrature = v_if.subs(t, sp.pi / (2 * w_if))
    return sp.simplify(sp.sqrt(in_phase ** 2 + quadrature ** 2) / v_rf)


def gilbert_gain(gm_device=gm):
    return conversion_gain(square_wave(), gm_device)


def reference_gain():
    """One Gilbert cell of the reference design, half the core's transconductor width and current."""
    return gilbert_gain(gm / 2)


def core_gain(lo="sine"):
    return conversion_gain(core_switching(lo))


def gain_ratio(lo="sine"):
    return sp.simplify(core_gain(lo) / reference_gain())


def gain_ratio_db(lo="sine"):
    return float(20 * sp.log(gain_ratio(lo), 10))


@functools.lru_cache(maxsize=None)
def gain_coefficient(lo="sine"):
    """The core's gain over gm R_L, gm being one transconductor device's."""
    return sp.simplify(core_gain(lo) / (gm * r_load))


def predicted_gain_db(gm_s, r_load_ohm, lo="sine"):
    if lo not in LO_SHAPES:
        raise ValueError(f"unknown LO shape {lo!r}, expected one of {LO_SHAPES}")
    values = []
    for name, value in (("gm_s", gm_s), ("r_load_ohm", r_load_ohm)):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name} must be finite and positive, got {value!r}")
        values.append(number)
    return 20 * math.log10(float(gain_coefficient(lo)) * values[0] * values[1])
