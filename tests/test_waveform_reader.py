import re

import numpy
import pytest

from conftest import figures, ngspice, xschem
from necmix.measure.conv import conv_figures
from necmix.measure.phasor import WaveformError, read_waveforms
from test_decks import RUN_SETS, drive, make
from test_measure import _cli

T_LO = 1 / 2.4e9
EDGE = 10e-12
# where each LO pin's rising edge is centred, a period being 1: cos, -cos, sin, -sin
RISE = {"lo_i_p": 0.75, "lo_i_n": 0.25, "lo_q_p": 1.0, "lo_q_n": 0.5}
NAMES = ["v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)", "i(vdd)"]


def square_lo(deck, vdd=1.2):
    """The conv deck with its sine LO turned into the study's square LO: the same levels, 50 % duty,
    10 ps edges, Q a quarter period after I."""
    k = drive()
    low, high = (k["lo_cm"] - k["lo_amplitude"]) * vdd, (k["lo_cm"] + k["lo_amplitude"]) * vdd
    lines = []
    for line in deck.splitlines():
        words = line.split()
        pin = words[1] if words and words[0].lower().startswith("vlo_") else None
        if pin in RISE:
            delay = RISE[pin] * T_LO - EDGE / 2
            line = (f"{words[0]} {pin} 0 dc {k['lo_cm'] * vdd:.9g} pulse({low:.9g} {high:.9g} {delay:.9e} "
                    f"{EDGE:g} {EDGE:g} {T_LO / 2 - EDGE:.9e} {T_LO:.9e})")
        lines.append(line)
    assert sum("pulse(" in x for x in lines) == 4
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def square_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("square")
    raw, _ = xschem("tb_conv.sch", folder, "tb_conv.spice")
    core, _ = xschem("qmixer.sch", folder, "qmixer.spice", top_is_subckt=True)
    out = folder / "conv.spice"
    assert make(raw, out, form="ngspice", sets=RUN_SETS + [f"DUT_path={core}"]) == (0, "")
    rc, log = ngspice(square_lo(out.read_text()), folder, name="conv.spice")
    assert rc == 0, log[-2000:]
    return folder / "conv" / "conv_0.dat"


# A SQUARE-LO RUN END TO END
def test_a_square_lo_run_is_read_end_to_end(square_run, tmp_path):
    """The run's own file, and the same run printed to nine digits, as the decks once wrote it:
    that repeats thousands of stamps beside the edges, and merged it gives the same figures. One
    test, so that the run is simulated once."""
    t, _ = read_waveforms(square_run, NAMES)
    assert numpy.all(numpy.diff(t) > 0)  # the deck's digits keep every step apart
    proc = _cli("conv", str(square_run))
    assert proc.returncode == 0, proc.stderr
    f = figures(proc.stdout)
    assert 5 < f["gain_i_db"] < 15 and abs(f["gain_i_db"] - f["gain_q_db"]) < 0.1
    assert f["irr_db"] > 30  # Q leads I: the sidebands are not swapped
    assert 1 < f["core_current_ma"] < 3

    lines = square_run.read_text().splitlines()
    short = [lines[0]] + [" ".join([f"{float(x.split()[0]):.8e}"] + x.split()[1:]) for x in lines[1:]]
    coarse = tmp_path / "conv_0.dat"
    coarse.write_text("\n".join(short) + "\n")
    stamps = numpy.array([float(x.split()[0]) for x in short[1:]])
    assert numpy.sum(numpy.diff(stamps) == 0) > 1000
    merged = conv_figures(coarse)
    for name in ("gain_i_db", "gain_q_db", "irr_db", "core_current_ma"):
        assert merged[name] == pytest.approx(f[name], rel=1e-3), name


# REPEATED AND FALLING STAMPS
HEADER = "time v(x) v(y)\n"


def test_a_run_of_repeated_stamps_keeps_its_last_row(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(HEADER + "0 1 10\n1e-12 2 20\n1e-12 3 30\n1e-12 4 40\n2e-12 5 50\n")
    t, w = read_waveforms(path, ["v(x)", "v(y)"])
    assert list(t) == [0, 1e-12, 2e-12]
    assert list(w["v(x)"]) == [1, 4, 5] and list(w["v(y)"]) == [10, 40, 50]


@pytest.mark.parametrize("text, reason", [
    (HEADER + "0 1 10\n2e-12 2 20\n1e-12 3 30\n", "time goes back (2e-12 then 1e-12)"),
    (HEADER + "0 1 10\n1e-12 2 20\n1e-12 3 30\n9.99999999e-13 4 40\n", "line 5: time goes back"),
    (HEADER + "1e-12 1 10\n1e-12 2 20\n", "fewer than two distinct"),
])
def test_a_time_that_goes_back_or_stands_still_is_refused(tmp_path, text, reason):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(WaveformError, match=re.escape(reason)):
        read_waveforms(path, ["v(x)"])
