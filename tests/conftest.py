import glob
import json
import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from necmix.ngspice import write_spiceinit  # noqa: E402
CASES = os.path.join(ROOT, "tests", "cases")


def kit_env(**changes):
    """The environment every step runs in (as the Makefile sets it), with changes; None removes a key."""
    env = dict(os.environ)
    root = env.get("PDK_ROOT", "")
    env["PDK"] = "ihp-sg13g2"
    env["KLAYOUT_PATH"] = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")
    env["OMP_NUM_THREADS"] = "1"
    for k, v in changes.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return env


@pytest.fixture(autouse=True)
def _kit(monkeypatch):
    for k, v in kit_env().items():
        monkeypatch.setenv(k, v)


def klayout(script, tmp_path, env=None, **rd):
    """Run a script under klayout -zz from the project's root; returns the CompletedProcess."""
    cmd = ["klayout", "-zz", "-r", script]
    for k, v in rd.items():
        cmd += ["-rd", f"{k}={v}"]
    env = dict(kit_env() if env is None else env)
    # a fresh TMPDIR for every run, because the kit's PCell library loads through one fixed file there
    env["TMPDIR"] = tempfile.mkdtemp(prefix="klayout_", dir=tmp_path)
    return subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def probe(tmp_path, script="tests/kl_probe.py", **rd):
    """Draw a primitive with a probe script; returns its report (which may hold 'error')."""
    out = tmp_path / f"probe_{len(list(tmp_path.iterdir()))}.json"
    proc = klayout(script, tmp_path, out=str(out), **rd)
    if not out.exists():
        raise AssertionError(f"{script} wrote nothing: {proc.stdout}{proc.stderr}")
    report = json.loads(out.read_text())
    assert ("error" in report) == (proc.returncode != 0), proc.stderr
    return report


def xschem(schematic, out_dir, name, top_is_subckt=False):
    """xschem's netlist of a schematic with the project's rc file; a failed run fails the test."""
    env = kit_env()
    os.makedirs(os.path.join(env.get("HOME") or "/", ".xschem"), exist_ok=True)
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", os.path.join(ROOT, "xschem", "xschemrc")]
    if top_is_subckt:
        cmd += ["--tcl", "set top_is_subckt 1"]
    cmd += ["-o", str(out_dir), "-N", name, os.path.join(ROOT, "xschem", schematic)]
    proc = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    path = os.path.join(str(out_dir), name)
    text = open(path).read() if os.path.exists(path) else ""
    if proc.returncode != 0 or not text or "IS MISSING" in text:
        raise AssertionError(f"xschem failed on {schematic} (exit {proc.returncode}): "
                             f"{proc.stdout[-1500:]}{proc.stderr[-1500:]}{text[-1500:]}")
    return path, text


@pytest.fixture(scope="session")
def core_netlist(tmp_path_factory):
    """The core's netlist as make netlists writes it, in a folder of the session's own."""
    path, _ = xschem("qmixer.sch", tmp_path_factory.mktemp("core"), "qmixer.spice", top_is_subckt=True)
    return path


@pytest.fixture(scope="session")
def core_op(tmp_path_factory, core_netlist):
    """The core's operating point at tt as make netlists writes it; returns the JSON file's path."""
    from necmix import coreop
    folder = tmp_path_factory.mktemp("op")
    path = folder / "qmixer_op.json"
    op = coreop.run(core_netlist, os.path.join(ROOT, "xschem", "drive.toml"), str(folder / "run"))
    path.write_text(json.dumps(op))
    return str(path)


def ngspice(deck_text, tmp_path, name="deck.spice"):
    """Run a deck in batch ngspice, one thread, with the kit's .spiceinit beside it; returns stdout."""
    run = tmp_path / name.replace(".spice", "")
    run.mkdir()
    write_spiceinit(run)
    (run / name).write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", name], cwd=run, env=kit_env(), capture_output=True,
                          text=True, timeout=300)
    return proc.returncode, proc.stdout + proc.stderr


def figures(text):
    """'name = value' lines of a run, as floats."""
    out = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            try:
                out[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    return out


def kit_drc_items(gds, run_dir, top, *options):
    """Run the kit's KLayout DRC script; returns (exit code, (rule, cell, marker text) of every
    item, log tail). A run that leaves no report, or a report with no items section, fails the test."""
    env = kit_env(TMPDIR=tempfile.mkdtemp(prefix="drc_", dir=os.path.dirname(str(run_dir))))
    deck = os.path.join(env["KLAYOUT_PATH"], "tech", "drc", "run_drc.py")
    proc = subprocess.run(["python3", deck, f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={top}", *options],
                          env=env, capture_output=True, text=True, timeout=900)
    log = proc.stdout[-2000:] + proc.stderr[-2000:]
    reports = glob.glob(os.path.join(str(run_dir), "*.lyrdb"))
    if not reports:
        raise AssertionError(f"no DRC report in {run_dir}: {log}")
    found = []
    for path in reports:
        items = ET.parse(path).getroot().find("items")
        if items is None:
            raise AssertionError(f"{path} has no items section")
        for item in items.findall("item"):
            values = item.find("values")
            text = values.findtext("value", "") if values is not None else ""
            found.append((item.findtext("category", "").strip("'"), item.findtext("cell", ""), text))
    return proc.returncode, found, log


def kit_drc(gds, run_dir, top, *options):
    """Run the kit's KLayout DRC script; returns (exit code, rule names of every item, log tail)."""
    code, found, log = kit_drc_items(gds, run_dir, top, *options)
    return code, [rule for rule, _, _ in found], log
