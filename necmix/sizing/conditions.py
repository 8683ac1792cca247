import os
import tomllib
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(ROOT, "signoff", "qmixer.limits.toml")
OUT = os.path.join(ROOT, "build", "sizing")


class SizingError(ValueError):
    """A proposal, a run or a file that gives no figure."""


# SPECIFICATION

def rows(path=LIMITS):
    """The binding rows of the locked limits: name -> (min, max)."""
    try:
        with open(path, "rb") as fh:
            spec = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SizingError(f"cannot read the limits {path}: {e}") from e
    found = {row["name"]: (row.get("min"), row.get("max")) for row in spec.get("spec", [])}
    for name in ("conversion_gain_i", "conversion_gain_q", "iip3_i", "iip3_q",
                 "image_rejection_corners", "core_current"):
        if name not in found:
            raise SizingError(f"the limits {path} have no row {name}")
    return found


# CONDITIONS

F_LO = 2.4e9
F_IF = 10e6
F_RF = F_LO + F_IF  # the conv bench's tone
F_IF2 = 12e6
IF_LOAD_PF = 0.5
STEP = "10.4p"  # T_LO / 40
SETTLING_NS = 50.0
CONV_WINDOW_NS = 100.0
TWOTONE_WINDOW_NS = 500.0
VDD = 1.2
OXIDE_V = 1.32
CORNERS = ("tt", "ss", "ff")
T_NOM = 27.0
RUN_TIMEOUT_S = 1800  # a guard only; the runs are step counts

# SIZING RULES
GAIN_ALLOWANCE_DB = 1.0  # on top of the row and the layout loss, at ss
GAIN_AIM_DB = 0.5  # the correction loop aims this far over the target
PAIR_MARGIN_V = 0.1  # pair Vds over its Vdsat at ss, at the LO crossover
SWITCH_VDS_V = 0.4  # switch Vds at the crossover at ff and 1.2 V, with room for ff_hot at 1.08 V
BODY_ALLOWANCE_V = 0.06  # switch Vth rise with its source at node a
CURRENT_SHARE = 2 / 3  # of the core_current row, for the pair
PAIR_GM_ID = 13.5  # moderate inversion at tt; the hot crossings need the gm
FINGER_UM = 2.0
PAIR_FINGER_STEP = 8  # the pair's interdigitation pattern
SWITCH_FINGER_STEP = 4  # the quad's pattern
REF_FINGERS = 4
LO_DRIVE = (0.58, 0.375)  # LO common mode and amplitude, fractions of vdd
IF_POLE_HZ = 100e6  # ten times the IF, 28 dB under at the LO
RF_COUPLING_LOSS_DB = 0.6  # the gate node holds about 0.21 pF; 0.25 dB would take 7 pF a side
R_RF_BIAS_OHM = 10e3
R_LOAD_STEP_OHM = 25
LOAD_W_UM = 2.0
BLEED_W_UM, BLEED_L_UM, BLEED_FINGERS = 4.0, 0.5, 2
CORRECTIONS = 3  # simulate-and-rescale passes of R_L
CROSSING_LOSS_EXTRA_DB = 0.5  # a crossing's layout loss over the ss loss at 27 C, in the correction passes
GAIN_ROW_DB = 8.0  # conversion_gain_i and _q
METAL_TC_PER_K = 0.003  # wiring, vias and contacts alike


# CROSSINGS

@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"
    title: str = ""

    @property
    def libs(self):
        return [f".lib cornerMOSlv.lib mos_{self.process}", f".lib cornerRES.lib res_{self.res}",
                f".lib cornerCAP.lib cap_{self.cap}"]


CROSSINGS = (
    Crossing("ss_cold", "ss", -40.0, 1.08, title="slow and cold"),
    Crossing("ss_hot", "ss", 125.0, 1.08, title="slow and hot"),
    Crossing("ff_hot", "ff", 125.0, 1.08, title="fast and hot at low supply"),
    Crossing("ff_cold", "ff", -40.0, 1.32, title="fast and cold at high supply"),
    Crossing("ss_bcs", "ss", 27.0, 1.2, "bcs", "bcs", title="passives, low against slow"),
    Crossing("ff_wcs", "ff", 27.0, 1.2, "wcs", "wcs", title="passives, high against fast"),
)


def crossing(name):
    for c in CROSSINGS:
        if c.name == name:
            return c
    raise SizingError(f"no crossing {name!r}; the crossings are {', '.join(c.name for c in CROSSINGS)}")


def nominal(process):
    """A bench corner at 27 C and 1.2 V with typical passives, as a crossing."""
    return Crossing(process, process, T_NOM, VDD)
