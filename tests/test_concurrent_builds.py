import subprocess
import tempfile
import time

from conftest import ROOT, kit_env

BUILDS = 8
HANG_S = 300  # a fail-safe against a hang, never a limit on the builds


def test_eight_builds_started_together_all_draw(tmp_path, core_netlist, core_op):
    runs = []
    for n in range(BUILDS):
        gds = tmp_path / f"{n}.gds"
        cmd = ["klayout", "-zz", "-r", "necmix/build.py", "-rd", "cell=diffpair_small",
               "-rd", f"out={gds}", "-rd", "cells_dir=tests/cases", "-rd", f"core={core_netlist}",
               "-rd", f"op={core_op}"]
        env = kit_env(TMPDIR=tempfile.mkdtemp(prefix=f"klayout_{n}_", dir=tmp_path))
        runs.append((gds, subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                           stderr=subprocess.PIPE, text=True)))

    deadline = time.monotonic() + HANG_S
    results = []
    try:
        for gds, proc in runs:
            out, err = proc.communicate(timeout=max(1.0, deadline - time.monotonic()))
            results.append((gds, proc.returncode, out, err))
    finally:
        for _, proc in runs:
            if proc.poll() is None:
                proc.kill()
                proc.wait()

    for gds, code, out, err in results:
        assert code == 0, out + err
        assert "build:" in out, out + err
        assert gds.exists() and gds.stat().st_size > 0, out + err
