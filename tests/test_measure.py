import math
import re
import subprocess
import sys

import numpy
import pytest

from conftest import ROOT, figures, kit_env, ngspice
from necmix import drive
from necmix.measure.conv import conv_figures
from necmix.measure.current import core_current_ma
from necmix.measure.iip3 import dbm, iip3_dbm, im3_margin_db, peak_volts
from necmix.measure.irr import gain_mismatch_db, irr_db, phase_error_deg
from necmix.measure.phasor import WaveformError, last_window, phasor, read_waveforms, resample, window
from necmix.measure.twotone import twotone_figures

F_LO = 2.4e9
T_LO = 1 / F_LO
V_RF = 14.142135623730951e-3  # -30 dBm, 100 ohm differential
CONV_NAMES = ["v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)", "i(vdd)"]


def _cli(bench, *args, env=None):
    return subprocess.run([sys.executable, "-m", f"necmix.measure.{bench}", *args], cwd=ROOT,
                          env=env or kit_env(), capture_output=True, text=True, timeout=60)


def _write(path, t, columns):
    """A file in wrdata's layout (wr_singlescale, wr_vecnames)."""
    lines = [" ".join(f"{h:<15}" for h in ["time", *columns])]
    data = numpy.column_stack([t, *columns.values()])
    lines += [" ".join(f"{v: .8e}" for v in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def _tone(t, amplitude, f, degrees=0.0):
    return amplitude * numpy.cos(2 * numpy.pi * f * t + math.radians(degrees))


def _closed_form_irr_db(eps_db, phi_deg):
    g, c = 10 ** (eps_db / 20), math.cos(math.radians(phi_deg))
    return 10 * math.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))


def _conv_columns(t, i_amplitude, q_amplitude, q_degrees, f_if=10e6):
    half_i, half_q = _tone(t, i_amplitude / 2, f_if), _tone(t, q_amplitude / 2, f_if, q_degrees)
    return {"v(if_i_p)": 0.6 + half_i, "v(if_i_n)": 0.6 - half_i, "v(if_q_p)": 0.6 + half_q,
            "v(if_q_n)": 0.6 - half_q, "i(vdd)": numpy.full_like(t, -2e-3)}


# READING

def test_reads_ngspice_header_names(tmp_path):
    deck = "\n".join([
        "* wrdata header names",
        "VDD vdd 0 1.2",
        "R1 vdd 0 1k",
        "V1 if_i_p 0 0.7",
        "V2 if_i_n 0 0.5",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1n 4n",
        "wrdata out.dat v(if_i_p) v(if_i_n) i(vdd)",
        "wrdata upper.dat V(IF_I_P) I(VDD)",
        ".endc",
        ".end",
    ]) + "\n"
    rc, log = ngspice(deck, tmp_path)
    assert rc == 0, log
    run = tmp_path / "deck"
    assert (run / "out.dat").read_text().split()[:4] == ["time", "v(if_i_p)", "v(if_i_n)", "i(vdd)"]
    t, waves = read_waveforms(run / "out.dat", ["i(vdd)", "v(if_i_p)"])
    assert t[0] == 0 and t[-1] == pytest.approx(4e-9, rel=1e-9)
    assert numpy.all(waves["v(if_i_p)"] == 0.7)
    assert numpy.all(waves["i(vdd)"] == pytest.approx(-1.2e-3, rel=1e-9))
    _, upper = read_waveforms(run / "upper.dat", ["v(if_i_p)", "i(vdd)"])
    assert numpy.all(upper["i(vdd)"] == pytest.approx(-1.2e-3, rel=1e-9))


GOOD = " time            v(if_i_p)       v(if_i_n)       v(if_q_p)       v(if_q_n)       i(vdd)\n" + "".join(
    f" {k * 1e-11:.8e}  6.0e-01  6.0e-01  6.0e-01  6.0e-01 -1.0e-03\n" for k in range(20))


GARBLED = [
    ("", "is empty"),
    ("\n  \n", "is empty"),
    (GOOD.replace("v(if_q_n)", "v(if_q_x)"), "no column v(if_q_n)"),
    (GOOD.split("\n", 1)[1], "no header"),
    (GOOD.replace(" time ", " v(x) "), "no header"),
    (GOOD.replace("v(if_i_n) ", "v(if_i_p) "), "appears twice"),
    (GOOD.replace("-1.0e-03", "-1.0e-0x", 1), "not a number"),
    (GOOD.replace("-1.0e-03", "", 1), "fields for 6 columns"),
    (GOOD.replace("-1.0e-03", "nan", 1), "not finite"),
    (GOOD.replace("-1.0e-03", "-inf", 1), "not finite"),
    (GOOD.replace("1.00000000e-10", "8.00000000e-11"), "time goes back"),
    (GOOD.replace("1.00000000e-10", "8.99999999e-11"), "time goes back"),
    (GOOD.split("\n")[0] + "\n", "0 data rows"),
]


@pytest.mark.parametrize("text, reason", GARBLED, ids=[f"{k}" for k in range(len(GARBLED))])
def test_garbled_file_fails(tmp_path, text, reason):
    path = tmp_path / "conv.dat"
    path.write_text(text)
    with pytest.raises(WaveformError, match=re.escape(reason)):
        read_waveforms(path, CONV_NAMES)
    for bench in ("conv", "twotone"):
        proc = _cli(bench, str(path))
        assert proc.returncode != 0 and reason in proc.stderr and not proc.stdout, proc


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_waveforms(tmp_path / "none.dat", CONV_NAMES)
    with pytest.raises(WaveformError, match="cannot read"):
        conv_figures(tmp_path / "none.dat")
    proc = _cli("conv", str(tmp_path / "none.dat"))
    assert proc.returncode != 0 and "cannot read" in proc.stderr and not proc.stdout
    proc = _cli("twotone", env=kit_env(SIGNOFF_DIR=str(tmp_path)))
    assert proc.returncode != 0 and "twotone_0.dat" in proc.stderr and not proc.stdout
    proc = _cli("conv", env=kit_env(SIGNOFF_DIR=None))
    assert proc.returncode != 0 and "SIGNOFF_DIR" in proc.stderr and not proc.stdout


# WINDOWS AND PHASORS

def test_phasor_of_a_known_tone():
    t = numpy.arange(0, 150e-9 + T_LO / 80, T_LO / 40)
    x = 0.3 + _tone(t, 0.25, 10e6, 37.0) + _tone(t, 0.5, F_LO) + _tone(t, 0.1, 20e6)
    value = phasor(t, x, 10e6, 50e-9, 150e-9, F_LO)
    assert abs(value) == pytest.approx(0.25, rel=1e-5)
    assert math.degrees(numpy.angle(value)) == pytest.approx(37.0, abs=1e-3)


def test_window_interpolates_its_ends():
    t = numpy.array([0.0, 1.0, 2.0, 3.0])
    tw, xw = window(t, 10 * t, None, 1.5)
    assert tw.tolist() == [1.5, 2.0, 3.0] and xw.tolist() == [15.0, 20.0, 30.0]
    with pytest.raises(WaveformError, match="not inside the data"):
        window(t, t, 3.0, 3.5)
    with pytest.raises(WaveformError, match="not inside the data"):
        window(t, t, 3.5, 1.0)


def test_window_may_start_at_the_first_sample():
    t = numpy.arange(4, 13) / 8  # 0.5 to 1.5 s in steps of 1/8
    tw, xw = window(t, 10 * t, 1.5, 1.0)
    assert tw.tolist() == t.tolist() and xw.tolist() == (10 * t).tolist()
    tw, _ = window(t, t, 1.0, 0.5)
    assert tw.tolist() == [0.5, 0.625, 0.75, 0.875, 1.0]


@pytest.mark.parametrize("settling", [0.0, 0.25])
def test_last_window_may_start_at_the_settling_time(settling):
    t = numpy.arange(4, 13) / 8
    length = 1.0 - settling
    assert last_window(t, length, settling) == (0.5 + settling, 1.5)


def test_resample_over_a_window_from_the_first_sample():
    t = numpy.arange(0, 129) / 64  # 0 to 2 s
    tk, xk = resample(t, 3 * t + 1, 0.0, 1.0, 1.0, points_per_lo=32)
    assert tk.tolist() == (numpy.arange(32) / 32).tolist()
    assert xk.tolist() == (3 * tk + 1).tolist()


@pytest.mark.parametrize("short, refused", [
    (T_LO / 40, True),      # one sample of the resample
    (1.5e-6 * 100e-9, True),
    (0.5e-6 * 100e-9, False),
    (0.0, False),
])
def test_window_must_be_whole_periods(short, refused):
    t = numpy.arange(0, 151e-9, T_LO / 40)
    x = _tone(t, 0.25, 10e6)
    t1 = t[-1]
    if refused:
        with pytest.raises(WaveformError, match="not a whole number"):
            phasor(t, x, 10e6, t1 - 100e-9 + short, t1, F_LO)
    else:
        assert abs(phasor(t, x, 10e6, t1 - 100e-9 + short, t1, F_LO)) == pytest.approx(0.25, rel=1e-4)


def test_window_must_be_whole_lo_periods():
    t = numpy.arange(0, 151e-9, T_LO / 40)
    with pytest.raises(WaveformError, match=re.escape("240.5 periods of 2.405e+09 Hz, not a whole number")):
        phasor(t, _tone(t, 0.25, 10e6), 10e6, 50e-9, 150e-9, 2.405e9)


@pytest.mark.parametrize("points, refused", [(39, True), (40, False), (41, False)])
def test_source_points_per_lo_period(points, refused):
    t = numpy.arange(0, 150e-9 + T_LO, T_LO / points)
    x = _tone(t, 0.25, 10e6)
    if refused:
        with pytest.raises(WaveformError, match="fewer than 40 points an LO period"):
            phasor(t, x, 10e6, 50e-9, 150e-9, F_LO)
    else:
        assert abs(phasor(t, x, 10e6, 50e-9, 150e-9, F_LO)) == pytest.approx(0.25, rel=1e-4)


@pytest.mark.parametrize("stretch, refused", [(1.002, True), (1.0005, False)])
def test_one_long_step_in_the_window(stretch, refused):
    step = T_LO / 40
    t = numpy.arange(0, 160e-9, step)
    middle = numpy.searchsorted(t, 100e-9)
    t[middle:] += (stretch - 1) * step
    x = _tone(t, 0.25, 10e6)
    if refused:
        with pytest.raises(WaveformError, match="fewer than 40 points"):
            phasor(t, x, 10e6, 50e-9, 150e-9, F_LO)
    else:
        phasor(t, x, 10e6, 50e-9, 150e-9, F_LO)


def test_window_starts_after_settling(tmp_path):
    for end, refused in [(149.9e-9, True), (150e-9, False)]:
        t = numpy.linspace(0, end, int(round(end / (T_LO / 40))) + 1)
        path = _write(tmp_path / "conv.dat", t, _conv_columns(t, 0.1, 0.1, 91.0))
        if refused:
            with pytest.raises(WaveformError, match="before 50 ns of settling"):
                conv_figures(path)
            assert _cli("conv", str(path)).returncode != 0
        else:
            assert conv_figures(path)["gain_i_db"] == pytest.approx(20 * math.log10(0.1 / V_RF), abs=1e-4)


# IMAGE REJECTION

@pytest.mark.parametrize("eps_db, phi_deg", [(0.1, 2.0), (-0.1, 2.0), (0.1, -2.0), (0.5, 0.0), (0.0, 3.6)])
def test_irr_closed_form(eps_db, phi_deg):
    x_i = 0.3 * numpy.exp(0.4j)
    x_q = x_i * 10 ** (eps_db / 20) * numpy.exp(1j * math.radians(90 + phi_deg))
    assert irr_db(x_i, x_q) == pytest.approx(_closed_form_irr_db(eps_db, phi_deg), rel=1e-9)
    assert gain_mismatch_db(x_i, x_q) == pytest.approx(eps_db, abs=1e-12)
    assert phase_error_deg(x_i, x_q) == pytest.approx(phi_deg, abs=1e-9)
    lagging = x_i * 10 ** (eps_db / 20) * numpy.exp(1j * math.radians(-90 + phi_deg))
    assert irr_db(x_i, lagging) == pytest.approx(-_closed_form_irr_db(eps_db, phi_deg), rel=1e-9)


def test_irr_refuses_zero_phasors():
    for x_i, x_q in [(0, 1j), (1, 0), (1, -1j), (float("nan"), 1j)]:
        with pytest.raises(WaveformError):
            irr_db(x_i, x_q)


def test_phase_error_wraps():
    assert phase_error_deg(1, -1j) == pytest.approx(-180.0)
    assert phase_error_deg(1, numpy.exp(-1j * math.radians(170))) == pytest.approx(100.0)


def _conv_deck(q_degrees, eps_db, gain, pulse):
    """I and Q outputs as sources of known amplitude and phase with LO feedthrough, and a vdd
    source that feeds a resistor, a bias current and a pulsed load."""
    a_i = gain * V_RF
    a_q = a_i * 10 ** (eps_db / 20)

    def sine(offset, amplitude, degrees):
        # SIN's phase is of a sine, so a cosine is 90 degrees on
        return f"{offset} {amplitude:.12g} 10meg 0 0 {degrees + 90:.12g}"

    return "\n".join([
        "* conv post script against sources of known phase",
        f"vip if_i_p lo_i SIN({sine(0.6, a_i / 2, 0.0)})",
        f"vin if_i_n 0 SIN({sine(0.6, -a_i / 2, 0.0)})",
        f"vqp if_q_p 0 SIN({sine(0.6, a_q / 2, q_degrees)})",
        f"vqn if_q_n 0 SIN({sine(0.6, -a_q / 2, q_degrees)})",
        "vlo lo_i 0 SIN(0 0.05 2.4g)",
        "vdd vdd 0 1.2",
        "rload vdd 0 800",
        "ibias vdd nbias 0.25m",
        "rbias nbias 0 1k",
        f"ipulse vdd 0 PULSE(0 {pulse} 0 1n 1n 2.5n 10n)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 10.4p 150n 0 10.4p",
        "wrdata conv_0.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vdd)",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("q_degrees, sideband", [(92.0, "wanted"), (-88.0, "swapped")])
def test_conv_through_ngspice(tmp_path, q_degrees, sideband):
    gain, eps_db, pulse = 2.5, 0.1, 0.4e-3
    rc, log = ngspice(_conv_deck(q_degrees, eps_db, gain, pulse), tmp_path)
    assert rc == 0, log
    path = tmp_path / "deck" / "conv_0.dat"
    found = conv_figures(path)

    irr = _closed_form_irr_db(eps_db, 2.0)
    assert found["irr_db"] == pytest.approx(irr if sideband == "wanted" else -irr, abs=0.01)
    assert found["gain_i_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert found["gain_q_db"] == pytest.approx(20 * math.log10(gain) + eps_db, abs=0.01)
    assert found["gain_mismatch_db"] == pytest.approx(eps_db, abs=1e-3)
    assert found["phase_error_deg"] == pytest.approx(2.0 if sideband == "wanted" else -178.0, abs=0.01)

    # each current once, positive: the load, the bias reference, the pulse's mean over its 10 ns
    expected_ma = 1e3 * (1.2 / 800 + 0.25e-3 + pulse * (2.5e-9 + 1e-9) / 10e-9)
    assert found["core_current_ma"] == pytest.approx(expected_ma, rel=1e-6)

    proc = _cli("conv", env=kit_env(SIGNOFF_DIR=str(tmp_path / "deck")))
    assert proc.returncode == 0, proc.stderr
    printed = figures(proc.stdout)
    assert list(printed) == ["gain_i_db", "gain_q_db", "irr_db", "core_current_ma", "gain_mismatch_db",
                             "phase_error_deg"]
    for name, value in found.items():
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=1e-5), name


def test_core_current_sign_and_weighting():
    t = numpy.concatenate([numpy.linspace(0, 50e-9, 4801), numpy.linspace(50e-9, 150e-9, 9601)[1:]])
    i_vdd = numpy.where(t < 50e-9, -9e-3, -3e-3)
    assert core_current_ma(t, i_vdd, 50e-9, 150e-9) == pytest.approx(3.0, rel=1e-12)
    # dense samples where the current is high must not weigh more
    t = numpy.sort(numpy.concatenate([numpy.arange(0, 150e-9 + T_LO / 80, T_LO / 40), numpy.linspace(60.003e-9, 61.003e-9, 999)]))
    i_vdd = numpy.where((t > 60.003e-9) & (t < 61.003e-9), -50e-3, -2e-3)
    expected = 2.0 + 48.0 * 1e-9 / 100e-9
    assert core_current_ma(t, i_vdd, 50e-9, 150e-9) == pytest.approx(expected, rel=2e-3)


# INTERCEPT

def test_rf_peak_at_minus_30_dbm():
    assert drive.V_RF == pytest.approx(14.1421356e-3, rel=1e-6)  # sqrt(2e-4) V
    assert peak_volts(-30.0) == drive.V_RF


def test_dbm_reference():
    assert dbm(V_RF) == pytest.approx(-30.0, abs=1e-12)
    assert peak_volts(-30.0) == pytest.approx(V_RF, rel=1e-12)
    assert dbm(1.0) == pytest.approx(10 * math.log10(5), abs=1e-12)


@pytest.mark.parametrize("fund_low, fund_high, im3_low, im3_high", [
    (1.0, 0.8, 1e-3, 2e-3),
    (0.8, 1.0, 1e-3, 2e-3),
    (1.0, 0.8, 2e-3, 1e-3),
    (0.8, 1.0, 2e-3, 1e-3),
])
def test_iip3_picks_weakest_fundamental_and_strongest_im3(fund_low, fund_high, im3_low, im3_high):
    margin = 20 * math.log10(0.8 / 2e-3)
    assert im3_margin_db(fund_low, fund_high, im3_low, im3_high) == pytest.approx(margin, abs=1e-12)
    assert iip3_dbm(-30.0, fund_low, fund_high, im3_low, im3_high) == pytest.approx(-30 + margin / 2, abs=1e-12)


def test_iip3_refuses_zero_amplitudes():
    for amplitudes in [(0.0, 1.0, 1e-3, 1e-3), (1.0, 1.0, 0.0, 0.0), (1.0, float("nan"), 1e-3, 1e-3)]:
        with pytest.raises(WaveformError):
            iip3_dbm(-30.0, *amplitudes)


@pytest.mark.parametrize("f_if1, f_if2", [(10e6, 10e6), (12e6, 10e6), (10e6, 20e6)])
def test_twotone_refuses_tones_out_of_order(tmp_path, f_if1, f_if2):
    with pytest.raises(WaveformError, match=re.escape("need 0 < f1 < f2 < 2 f1")) as refused:
        twotone_figures(tmp_path / "none.dat", f_if1=f_if1, f_if2=f_if2)
    assert "none.dat" not in str(refused.value)


def test_twotone_against_a_cubic(tmp_path):
    a1, a3_i, a3_q = 3.0, -40.0, 20.0
    deck = "\n".join([
        "* two tones through y = a1 x + a3 x^3",
        f"v10 xi1 0 SIN(0 {V_RF:.12g} 10meg 0 0 90)",
        f"v12 xi xi1 SIN(0 {V_RF:.12g} 12meg 0 0 90)",
        f"vq10 xq1 0 SIN(0 {V_RF:.12g} 10meg)",
        f"vq12 xq xq1 SIN(0 {V_RF:.12g} 12meg)",
        f"bip if_i_p 0 V=0.6+0.5*({a1}*v(xi)+({a3_i})*v(xi)*v(xi)*v(xi))",
        f"bin if_i_n 0 V=0.6-0.5*({a1}*v(xi)+({a3_i})*v(xi)*v(xi)*v(xi))",
        f"bqp if_q_p 0 V=0.6+0.5*({a1}*v(xq)+({a3_q})*v(xq)*v(xq)*v(xq))",
        f"bqn if_q_n 0 V=0.6-0.5*({a1}*v(xq)+({a3_q})*v(xq)*v(xq)*v(xq))",
        "vdd vdd 0 1.2",
        "rload vdd 0 1k",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 10.4p 550n 0 10.4p",
        "wrdata twotone_0.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vdd)",
        ".endc",
        ".end",
    ]) + "\n"
    rc, log = ngspice(deck, tmp_path)
    assert rc == 0, log
    found = twotone_figures(tmp_path / "deck" / "twotone_0.dat")

    for side, a3 in [("i", a3_i), ("q", a3_q)]:
        intercept = dbm(math.sqrt(4 / 3 * abs(a1 / a3)))
        assert found[f"iip3_{side}_dbm"] == pytest.approx(intercept, abs=0.2), side
        assert found[f"im3_margin_{side}_db"] == pytest.approx(2 * (intercept + 30), abs=0.4), side

    proc = _cli("twotone", str(tmp_path / "deck" / "twotone_0.dat"))
    assert proc.returncode == 0, proc.stderr
    printed = figures(proc.stdout)
    assert list(printed) == ["iip3_i_dbm", "iip3_q_dbm", "im3_margin_i_db", "im3_margin_q_db"]
    for name, value in found.items():
        assert printed[name] == pytest.approx(value, abs=1e-4), name
