import math

import numpy
import pytest
import sympy as sp

from necmix.sizing import theory
from necmix.sizing.theory import T, alpha, gm, h, r_load

SAMPLES = 1 << 16  # per LO period
TOLERANCE = 1e-3


def is_zero(expr):
    return sp.simplify(expr) == 0


# EXACT RESULTS

def test_pulse_fundamental():
    assert is_zero(theory.pulse_fundamental() - 2 * h / sp.pi * sp.sin(sp.pi * alpha))
    assert is_zero(theory.pulse_fundamental(1, sp.Rational(1, 4)) - sp.sqrt(2) / sp.pi)


def test_square_wave_fundamental():
    assert is_zero(theory.cosine_coefficient(theory.square_wave()) - 4 / sp.pi)
    assert is_zero(theory.sine_coefficient(theory.square_wave()))
    assert is_zero(theory.mean_value(theory.square_wave()))


def test_gilbert_and_reference_gains():
    assert is_zero(theory.gilbert_gain() - 2 / sp.pi * gm * r_load)
    assert is_zero(theory.reference_gain() - gm * r_load / sp.pi)


def test_core_gains():
    assert is_zero(theory.core_gain("sine") - sp.sqrt(2) / sp.pi * gm * r_load)
    assert is_zero(theory.core_gain("square") - gm * r_load / sp.pi)
    assert is_zero(theory.gain_coefficient("sine") - sp.sqrt(2) / sp.pi)
    assert is_zero(theory.gain_coefficient("square") - 1 / sp.pi)


def test_ratios_to_reference():
    assert is_zero(theory.gain_ratio("sine") - sp.sqrt(2))
    assert is_zero(theory.gain_ratio("square") - 1)
    assert theory.gain_ratio_db("sine") == pytest.approx(3.0103, abs=1e-4)
    assert theory.gain_ratio_db("sine") == pytest.approx(20 * math.log10(math.sqrt(2)), abs=1e-9)
    assert theory.gain_ratio_db("square") == pytest.approx(0.0, abs=1e-9)


def test_phase_sensitive_cases_differ():
    # a quarter-period shift instead of a half-period one changes the fundamental
    quarter = sp.Rational(1, 4)
    shifted = theory.differential(theory.pulse_train(1, quarter), theory.pulse_train(1, quarter, T / 4))
    assert not is_zero(theory.conversion_gain(shifted) - theory.core_gain("sine"))
    assert is_zero(theory.conversion_gain(shifted) - gm * r_load / sp.pi)


# SAMPLED MODEL

def phases(periods=1):
    return 2 * math.pi * (numpy.arange(periods * SAMPLES) + 0.5) / SAMPLES


def fundamental(samples, theta):
    cosine = 2 / len(samples) * numpy.sum(samples * numpy.cos(theta))
    sine = 2 / len(samples) * numpy.sum(samples * numpy.sin(theta))
    return cosine, sine


def pulse_samples(height, duty, theta):
    wrapped = numpy.angle(numpy.exp(1j * theta))
    return numpy.where(numpy.abs(wrapped) < duty * math.pi, height, 0.0)


def node_weights(theta, lo):
    """Share of one node's current in its switches (lo_i_p, lo_i_n, lo_q_p, lo_q_n gates)."""
    gates = numpy.stack([numpy.cos(theta), -numpy.cos(theta), numpy.sin(theta), -numpy.sin(theta)])
    if lo == "sine":
        # the highest gate pulls the node up and turns the other three off
        on = gates == gates.max(axis=0)
    else:
        on = gates > 0
    weights = on / on.sum(axis=0)
    assert numpy.allclose(weights.sum(axis=0), 1.0)
    return weights


def core_output(theta, lo, i_a, i_b):
    """Differential current of the I output; node b's switch to if_i_p is driven by lo_i_n."""
    weights = node_weights(theta, lo)
    if_p = i_a * weights[0] + i_b * weights[1]
    if_n = i_a * weights[1] + i_b * weights[0]
    return if_p - if_n


def gilbert_output(theta, i_p, i_n):
    on_p = numpy.cos(theta) > 0
    return numpy.where(on_p, i_p - i_n, i_n - i_p)


def as_float(expr, gm_s, r_ohm):
    return float(expr.subs({gm: gm_s, r_load: r_ohm}))


@pytest.mark.parametrize("height,duty", [(1.0, 0.25), (1.0, 0.5), (1.7, 0.3), (0.5, 0.9)])
def test_pulse_train_sampled(height, duty):
    theta = phases()
    cosine, sine = fundamental(pulse_samples(height, duty, theta), theta)
    exact = float(theory.pulse_fundamental().subs({h: height, alpha: duty}))
    assert cosine == pytest.approx(exact, abs=TOLERANCE)
    assert sine == pytest.approx(0.0, abs=TOLERANCE)


@pytest.mark.parametrize("lo", ["sine", "square"])
def test_core_switching_sampled(lo):
    theta = phases()
    sampled = core_output(theta, lo, 1.0, 0.0)
    cosine, sine = fundamental(sampled, theta)

    pieces = theory.core_switching(lo)
    assert cosine == pytest.approx(float(theory.cosine_coefficient(pieces)), abs=TOLERANCE)
    assert sine == pytest.approx(float(theory.sine_coefficient(pieces)), abs=TOLERANCE)
    assert math.hypot(cosine, sine) / 2 == pytest.approx(float(theory.gain_coefficient(lo)), abs=TOLERANCE)


def test_square_wave_sampled():
    theta = phases()
    cosine, sine = fundamental(gilbert_output(theta, 1.0, 0.0), theta)
    assert cosine == pytest.approx(4 / math.pi, abs=TOLERANCE)
    assert sine == pytest.approx(0.0, abs=TOLERANCE)


def mixed_gain(output, gm_s, r_ohm):
    """Drive the pair with an RF one IF cycle above eight LO cycles, return |v_if| / v_rf."""
    periods = 8
    theta = phases(periods)
    rf = numpy.cos(theta * (periods + 1) / periods)
    v_rf = 0.01
    i_p = gm_s * v_rf / 2 * rf
    i_n = -i_p
    v_out = r_ohm * output(theta, i_p, i_n)
    cosine, sine = fundamental(v_out, theta / periods)
    return math.hypot(cosine, sine) / v_rf


@pytest.mark.parametrize("lo", ["sine", "square"])
def test_core_gain_mixed(lo):
    gm_s, r_ohm = 0.012, 800.0
    sampled = mixed_gain(lambda theta, i_a, i_b: core_output(theta, lo, i_a, i_b), gm_s, r_ohm)
    assert sampled / (gm_s * r_ohm) == pytest.approx(float(theory.gain_coefficient(lo)), abs=TOLERANCE)
    assert sampled == pytest.approx(as_float(theory.core_gain(lo), gm_s, r_ohm), rel=TOLERANCE)


def test_reference_gain_mixed():
    gm_s, r_ohm = 0.012, 800.0
    sampled = mixed_gain(gilbert_output, gm_s / 2, r_ohm)
    assert sampled / (gm_s * r_ohm) == pytest.approx(1 / math.pi, abs=TOLERANCE)
    assert sampled == pytest.approx(as_float(theory.reference_gain(), gm_s, r_ohm), rel=TOLERANCE)


# FLOAT HELPER

def test_predicted_gain_hand_values():
    # sqrt(2)/pi * 10 = 4.5016 and 10/pi = 3.1831
    assert theory.predicted_gain_db(0.010, 1000.0) == pytest.approx(13.067, abs=1e-3)
    assert theory.predicted_gain_db(0.010, 1000.0, lo="sine") == pytest.approx(13.067, abs=1e-3)
    assert theory.predicted_gain_db(0.010, 1000.0, lo="square") == pytest.approx(10.057, abs=1e-3)


@pytest.mark.parametrize("lo", ["triangle", "Sine", "", None])
def test_unknown_lo_refused(lo):
    with pytest.raises(ValueError, match="unknown LO shape"):
        theory.predicted_gain_db(0.010, 1000.0, lo=lo)
    with pytest.raises(ValueError, match="unknown LO shape"):
        theory.core_gain(lo)


@pytest.mark.parametrize("gm_s,r_ohm", [(0.0, 1000.0), (0.010, -1000.0), (float("nan"), 1000.0),
                                        (0.010, float("inf")), ("10m", 1000.0), (None, 1000.0)])
def test_garbled_operating_point_refused(gm_s, r_ohm):
    with pytest.raises(ValueError):
        theory.predicted_gain_db(gm_s, r_ohm)
