import os
import shutil
import subprocess

# ngspice 45 starts two OpenMP threads for device evaluation whatever OMP_NUM_THREADS says. Two
# runs on two cores then spin against each other: a 15 s conv run took over 150 s.
ONE_THREAD = "set num_threads=1"


class NgspiceError(ValueError):
    """An ngspice run that did not start or did not finish cleanly."""


class SpiceinitError(NgspiceError):
    """No start-up file for ngspice."""


def kit_spiceinit():
    """The kit's ngspice start-up file: $NECMIX_SPICEINIT, else the one under $PDK_ROOT."""
    path = os.environ.get("NECMIX_SPICEINIT")
    if not path:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SpiceinitError("neither NECMIX_SPICEINIT nor PDK_ROOT is set: no .spiceinit for ngspice")
        path = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise SpiceinitError(f"no .spiceinit at {path}")
    return path


def write_spiceinit(run_dir):
    """The kit's .spiceinit in a run folder, held to one thread."""
    target = os.path.join(run_dir, ".spiceinit")
    shutil.copy(kit_spiceinit(), target)
    with open(target, "a") as fh:
        fh.write(f"\n{ONE_THREAD}\n")
    return target


def run(text, run_dir, timeout_s):
    """Write a deck and the one-thread start-up file into a fresh run_dir and run batch ngspice;
    returns its output, which also goes to run_dir/ngspice.log. timeout_s is a guard only."""
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    write_spiceinit(run_dir)
    with open(os.path.join(run_dir, "deck.spice"), "w") as fh:
        fh.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run_dir, env=env, capture_output=True,
                              text=True, timeout=timeout_s)
    except FileNotFoundError as e:
        raise NgspiceError("ngspice is not on the PATH") from e
    except subprocess.TimeoutExpired as e:
        raise NgspiceError(f"ngspice ran past {timeout_s} s in {run_dir}") from e
    output = proc.stdout + proc.stderr
    with open(os.path.join(run_dir, "ngspice.log"), "w") as fh:
        fh.write(output)
    if proc.returncode != 0:
        tail = output.strip().splitlines()[-5:]
        raise NgspiceError(f"ngspice exited {proc.returncode} in {run_dir}: " + " | ".join(tail))
    return output
