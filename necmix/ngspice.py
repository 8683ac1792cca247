import os
import shutil

# ngspice 45 starts two OpenMP threads for device evaluation whatever OMP_NUM_THREADS says. Two
# runs on two cores then spin against each other: a 15 s conv run took over 150 s.
ONE_THREAD = "set num_threads=1"


class SpiceinitError(ValueError):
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
