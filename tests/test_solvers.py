import pytest

from conftest import ngspice, xschem
from necmix.decks import load_drive, write_deck
from necmix.measure.conv import conv_figures
from test_decks import DRIVE, RUN_SETS

SOLVERS = {"klu": "Using KLU as Direct Linear Solver", "sparse": "Using SPARSE 1.3 as Direct Linear Solver"}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The conv bench's ngspice form at tt, once under each solver, named in the deck."""
    folder = tmp_path_factory.mktemp("solvers")
    raw, _ = xschem("tb_conv.sch", folder, "tb_conv.spice")
    core, _ = xschem("qmixer.sch", folder, "qmixer.spice", top_is_subckt=True)
    sets = dict(s.split("=", 1) for s in RUN_SETS)
    sets["DUT_path"] = str(core)
    with open(raw) as fh:
        deck = write_deck(fh.read(), "ngspice", load_drive(DRIVE), sets)
    title, rest = deck.split("\n", 1)
    out = {}
    for solver in SOLVERS:
        rc, log = ngspice(f"{title}\n.option {solver}\n{rest}", folder, name=f"conv_{solver}.spice")
        out[solver] = (rc, log, folder / f"conv_{solver}" / "conv_0.dat")
    return out


def test_each_run_used_its_solver(runs):
    for solver, (rc, log, _) in runs.items():
        assert rc == 0, log[-2000:]
        assert SOLVERS[solver] in log, solver


def test_klu_gives_the_gains_of_the_default_solver(runs):
    klu, sparse = (conv_figures(str(runs[s][2])) for s in ("klu", "sparse"))
    for name in ("gain_i_db", "gain_q_db"):
        assert klu[name] == pytest.approx(sparse[name], abs=0.01), name
    assert klu["core_current_ma"] == pytest.approx(sparse["core_current_ma"], rel=1e-4)
