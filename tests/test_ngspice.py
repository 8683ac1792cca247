import os
import subprocess
import time
import tomllib

import pytest

from conftest import ROOT, kit_env, ngspice
from necmix import ngspice as runs
from necmix.sizing import runs as size

THREAD_DECK = """threads of one run
.lib cornerMOSlv.lib mos_tt
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
vd d 0 0.6
vg g 0 0.6 sin(0.6 0.1 1g)
.control
echo "threads = $num_threads"
tran 1p 60n
quit
.endc
.end
"""


def _config(name):
    with open(os.path.join(ROOT, "signoff", f"{name}.toml"), "rb") as fh:
        return tomllib.load(fh)


# START-UP FILE

def test_run_folder_is_held_to_one_thread(tmp_path):
    path = runs.write_spiceinit(str(tmp_path))
    text = open(path).read()
    with open(runs.kit_spiceinit()) as fh:
        assert text.startswith(fh.read())
    assert text.rstrip().endswith(runs.ONE_THREAD)


def test_missing_kit_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("NECMIX_SPICEINIT", str(tmp_path / "none"))
    with pytest.raises(runs.SpiceinitError, match="no .spiceinit"):
        runs.write_spiceinit(str(tmp_path))
    monkeypatch.delenv("NECMIX_SPICEINIT")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(runs.SpiceinitError, match="PDK_ROOT"):
        runs.kit_spiceinit()


# EVERY PATH THAT RUNS NGSPICE

def test_test_decks_run_one_thread(tmp_path):
    code, out = ngspice(THREAD_DECK, tmp_path)
    assert code == 0, out
    assert "threads = 1" in out


def test_sizing_runs_one_thread(tmp_path):
    run = size.simulate(THREAD_DECK, str(tmp_path / "run"))
    with open(os.path.join(run, "ngspice.log")) as fh:
        assert "threads = 1" in fh.read()


def test_signoff_runs_one_thread():
    for name in ("primitives", "qmixer"):
        assert runs.ONE_THREAD in _config(name)["spice"]["init"], name


# THE HAZARD ITSELF

def _most_threads(run_dir):
    """Highest thread count seen while ngspice runs the deck in run_dir."""
    proc = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=run_dir, env=kit_env(),
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    most, seen = 0, 0
    try:
        while proc.poll() is None:
            try:
                with open(f"/proc/{proc.pid}/status") as fh:
                    line = next(l for l in fh if l.startswith("Threads:"))
                most = max(most, int(line.split()[1]))
                seen += 1
            except (OSError, StopIteration):
                pass
            time.sleep(0.02)
    finally:
        proc.wait(timeout=300)
    assert proc.returncode == 0
    assert seen >= 5, "the run ended before its threads could be counted"
    return most


def test_one_thread_with_the_line_and_two_without(tmp_path):
    held = tmp_path / "held"
    held.mkdir()
    runs.write_spiceinit(str(held))
    (held / "deck.spice").write_text(THREAD_DECK)
    assert _most_threads(held) == 1

    # the kit's file alone, with OMP_NUM_THREADS=1 set, still runs two
    plain = tmp_path / "plain"
    plain.mkdir()
    (plain / ".spiceinit").write_text(open(runs.kit_spiceinit()).read())
    (plain / "deck.spice").write_text(THREAD_DECK)
    assert kit_env()["OMP_NUM_THREADS"] == "1"
    assert _most_threads(plain) == 2


# RUNS

def test_run_writes_its_log(tmp_path):
    output = runs.run(THREAD_DECK, str(tmp_path / "run"), 300)
    assert "threads = 1" in output
    assert (tmp_path / "run" / "ngspice.log").read_text() == output


def test_failed_run_is_an_error(tmp_path):
    deck = THREAD_DECK.replace("mos_tt", "mos_nokit")
    with pytest.raises(runs.NgspiceError, match="exited"):
        runs.run(deck, str(tmp_path / "run"), 300)


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runs.NgspiceError, match="not on the PATH"):
        runs.run(THREAD_DECK, str(tmp_path / "run"), 300)
