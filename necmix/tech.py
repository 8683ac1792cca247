import json
import os
import xml.etree.ElementTree as ET

from necmix.netlist import number

KIT = "ihp-sg13g2"
DBU_UM = 0.001  # the kit's database unit


class KitError(RuntimeError):
    pass


def kit_root():
    """The kit's folder, from PDK_ROOT and PDK; refuses any kit but SG13G2."""
    root = os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "")
    if not root:
        raise KitError("PDK_ROOT is not set: necmix needs the ihp-sg13g2 kit under it")
    if pdk != KIT:
        raise KitError(f"PDK is '{pdk}': necmix draws for {KIT} only (set PDK={KIT})")
    path = os.path.join(root, pdk)
    if not os.path.isdir(path):
        raise KitError(f"kit {pdk} not found under PDK_ROOT ({path} is missing)")
    return path


def klayout_tech_dir():
    """The kit's KLayout technology folder, checked against KLAYOUT_PATH."""
    kpath = os.environ.get("KLAYOUT_PATH", "")
    if not kpath:
        raise KitError("KLAYOUT_PATH is not set: it must name "
                       f"$PDK_ROOT/{KIT}/libs.tech/klayout for the SG13_dev PCells")
    tech = os.path.join(kpath.split(os.pathsep)[0], "tech")
    if not os.path.isfile(os.path.join(tech, "sg13g2.lyp")):
        raise KitError(f"KLAYOUT_PATH={kpath} holds no sg13g2 technology (no tech/sg13g2.lyp)")
    return tech


def _read_layers(lyp_path):
    layers = {}
    for props in ET.parse(lyp_path).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name] = (int(layer), int(datatype))
    if not layers:
        raise KitError(f"no layers read from {lyp_path}")
    return layers


def _read_table(json_path, key):
    try:
        with open(json_path) as fh:
            table = json.load(fh).get(key)
    except (OSError, ValueError) as e:
        raise KitError(f"cannot read {json_path}: {e}") from e
    if not table:
        raise KitError(f"no {key} table in {json_path}")
    return table


class Tech:
    """Layer numbers by the kit's names ('Metal1.drawing') and rules by the deck's keys ('M1_b')."""

    def __init__(self):
        kit_root()  # a wrong or missing kit stops here, before any layer is looked up
        tech = klayout_tech_dir()
        self.layers = _read_layers(os.path.join(tech, "sg13g2.lyp"))
        self.rules = _read_table(os.path.join(tech, "drc", "rule_decks", "sg13g2_tech_default.json"), "drc_rules")
        pycells = os.path.join(os.path.dirname(tech), "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
        self.params = _read_table(pycells, "techParams")

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"layer {name} is not in the kit's layer table")
        return self.layers[name]

    def rule(self, key):
        """A rule value in um (or a count, where the deck's key names one)."""
        if key not in self.rules:
            raise KitError(f"rule {key} is not in the kit's DRC table")
        return float(self.rules[key])

    def param(self, key):
        """A device parameter of the kit's PCell library ('rppdG2_ipspec'), in SI units."""
        if key not in self.params:
            raise KitError(f"parameter {key} is not in the kit's PCell table")
        return number(self.params[key])


# Metal stack as the kit names it; index 1 is Metal1. Via k joins metal k and k+1.
METALS = ["", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["", "Via1", "Via2", "Via3", "Via4"]
# Rule-key prefixes of each metal and via in the DRC table (Metal2..5 share Mn_, Via2..4 Vn_).
METAL_RULES = ["", "M1", "Mn", "Mn", "Mn", "Mn"]
VIA_RULES = ["", "V1", "Vn", "Vn", "Vn"]

# CURRENT DENSITY
# The kit ships these limits only in the SG13G2 Process Specification, section 2.15
# "Maximum Current Densities" (11 years at 105 C), so they are typed in here, once.
CUT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4}  # a cut each
NARROW_UM = {"Metal1": 0.36, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3}
NARROW_MA = {"Metal1": 0.36, "Metal2": 0.6, "Metal3": 0.6, "Metal4": 0.6, "Metal5": 0.6}
WIDE_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0}


def line_capacity_ma(metal, width_um):
    """DC current a line of this width may carry; metal is 'Metal2' or its index 2."""
    name = METALS[metal] if isinstance(metal, int) else metal
    if name not in NARROW_UM:
        raise KitError(f"no current limit for {name!r}")
    if width_um <= NARROW_UM[name] + 1e-9:
        return NARROW_MA[name]
    return WIDE_MA_PER_UM[name] * width_um


def cut_capacity_ma(cut, count):
    """DC current through `count` contacts or vias of one kind ('Via2' or its index 2)."""
    name = VIAS[cut] if isinstance(cut, int) else cut
    if name not in CUT_MA:
        raise KitError(f"no current limit for {name!r}")
    return CUT_MA[name] * count


_TECH = None


def tech():
    """The one Tech of this process, read once."""
    global _TECH
    if _TECH is None:
        _TECH = Tech()
    return _TECH
