import math

GRID_UM = 0.005

# KIT MODELS
# The values of the kit's ngspice models at typical corners (resistors_mod.lib, capacitors_mod.lib),
# which are what a run simulates; tests hold these formulas to ngspice.
RPPD_SHEET = 260.0
RPPD_HEAD = 35e-6  # ohm m, each end
RPPD_DW_UM = 0.012  # the subcircuit and the r3_cmc model each widen by 6 nm
CMIM_AREA = 1.5e-15  # F / um2
CMIM_EDGE = 40e-18  # F / um


class PassiveError(ValueError):
    """A resistance or capacitance that the kit's devices cannot give as asked."""


def snap_um(um):
    """A length on the kit's 5 nm drawing grid."""
    return round(round(um / GRID_UM) * GRID_UM, 4)


def rppd_ohm(l_um, w_um):
    return RPPD_SHEET * l_um / (w_um + RPPD_DW_UM) + 2 * RPPD_HEAD / (w_um * 1e-6)


def rppd_length_um(r_ohm, w_um):
    """Body length of a straight rppd (b=0) of resistance r_ohm: sheet plus two heads."""
    body = r_ohm - 2 * RPPD_HEAD / (w_um * 1e-6)
    if body <= 0:
        raise PassiveError(f"rppd of {r_ohm} ohm at w {w_um} um is shorter than its heads")
    return body / RPPD_SHEET * (w_um + RPPD_DW_UM)


def rppd_drawn_um(r_ohm, w_um):
    """The body length on the drawing grid that gives r_ohm at width w_um, heads included."""
    return snap_um(rppd_length_um(r_ohm, w_um))


def cmim_ff(w_um, l_um):
    """A cap_cmim of the drawn MIM w_um by l_um: area and edge terms of the kit's model."""
    return (CMIM_AREA * w_um * l_um + CMIM_EDGE * 2 * (w_um + l_um)) * 1e15


def cmim_pf(side_um):
    return cmim_ff(side_um, side_um) * 1e-3


def cmim_side_um(c_pf):
    """Side of a square cap_cmim of c_pf: area and edge terms of the kit's model."""
    if not c_pf > 0:
        raise PassiveError(f"a capacitance of {c_pf} pF cannot be drawn")
    c = c_pf * 1e-12
    return (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * c)) / (2 * CMIM_AREA)


def cmim_unit_side_um(c_pf, units):
    """Side of one square unit, on the drawing grid, so that `units` of them give c_pf."""
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise PassiveError(f"{units!r} units a capacitor: give a whole number of one or more")
    return snap_um(cmim_side_um(c_pf / units))
