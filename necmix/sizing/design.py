from dataclasses import dataclass, field

from necmix.drive import GENERATED, Drive
from necmix.netlist import NetlistError, read as read_netlist
from necmix.passives import cmim_side_um, rppd_length_um, snap_um
from necmix.sizing.conditions import (BLEED_FINGERS, BLEED_L_UM, BLEED_W_UM, LOAD_W_UM, R_RF_BIAS_OHM,
                                      REF_FINGERS, SizingError)


# DESIGN

@dataclass(frozen=True)
class Design:
    name: str
    drive: Drive
    topology: str = "pseudo"  # or "tail"
    pair_w_um: float = 64.0
    pair_l_um: float = 0.13
    pair_fingers: int = 32
    switch_w_um: float = 16.0
    switch_l_um: float = 0.13
    switch_fingers: int = 8
    r_load_ohm: float = 1000.0
    c_if_pf: float = 1.0
    ref_fingers: int = REF_FINGERS
    tail_units: int = 0
    tail_unit: tuple = (4.0, 0.3, 2)  # w_um, l_um, fingers
    lo_coupling: str = "dc"  # "ac" from a divider, "replica" from a copy of a switch
    lo_bias: float = 0.0  # fraction of vdd, ac only
    rep_fingers: int = 2  # the replica's fingers of the switch's finger width
    r_rep_ohm: float = 1000.0  # under the replica's source
    c_lo_pf: float = 0.5
    r_lo_bias_ohm: float = 10e3
    r_divider_ohm: float = 20e3
    c_rf_pf: float = 2.0
    r_rf_bias_ohm: float = R_RF_BIAS_OHM
    bleed_units: int = 0
    reference: str = "pin"  # or "cgm": a constant-gm reference inside, ibias only a test point
    cgm_unit: tuple = (8.0, 0.5, 4)  # the reference's NMOS unit: w_um, l_um, fingers
    cgm_k: int = 4  # the source-degenerated device's units
    cgm_r_ohm: float = 2000.0
    notes: tuple = field(default=(), compare=False)

    @property
    def ratio(self):
        if self.topology == "pseudo":
            return self.pair_fingers / self.ref_fingers
        return self.tail_units

    def check(self):
        if self.topology not in ("pseudo", "tail"):
            raise SizingError(f"{self.name}: unknown topology {self.topology!r}")
        if self.lo_coupling not in ("dc", "ac", "replica"):
            raise SizingError(f"{self.name}: unknown LO coupling {self.lo_coupling!r}")
        if self.reference not in ("pin", "cgm"):
            raise SizingError(f"{self.name}: unknown reference {self.reference!r}")
        if self.lo_coupling == "replica" and not self.bleed_units:
            raise SizingError(f"{self.name}: the replica takes its current from the bleeding mirror")
        if self.topology == "tail" and self.tail_units < 1:
            raise SizingError(f"{self.name}: a tail design needs tail units")
        for name in ("pair_w_um", "switch_w_um", "r_load_ohm", "c_if_pf", "c_rf_pf"):
            if not getattr(self, name) > 0:
                raise SizingError(f"{self.name}: {name} must be positive")
        return self


# NETLIST

def on_grid(um):
    """A drawn length on the kit's 5 nm grid, so that the layout can hold the schematic's size."""
    return f"{snap_um(um):.3f}u"


def _mos(model, w_um, l_um, fingers):
    return f"{model} w={w_um:g}u l={l_um:g}u ng={fingers}"


def netlist(design):
    """The proposed core as a SPICE subcircuit, pins as the block's."""
    design.check()
    lines = [f"* qmixer proposal '{design.name}', {GENERATED}",
             ".subckt qmixer vdd vss rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n "
             "ibias"]
    add = lines.append
    nmos = "sg13_lv_nmos"
    ref = "ibias" if design.reference == "pin" else "ref"
    pair = _mos(nmos, design.pair_w_um, design.pair_l_um, design.pair_fingers)

    # transconductor
    if design.topology == "pseudo":
        side = cmim_side_um(design.c_rf_pf)
        r_len = rppd_length_um(design.r_rf_bias_ohm, 0.5)
        add(f"xm_gm_p a g_rf_p vss vss {pair}")
        add(f"xm_gm_n b g_rf_n vss vss {pair}")
        for s in ("p", "n"):
            add(f"xc_rf_{s} g_rf_{s} rf_{s} cap_cmim w={on_grid(side)} l={on_grid(side)}")
            add(f"xr_rf_{s} g_rf_{s} {ref} vss rppd w=0.5u l={on_grid(r_len)} b=0")
        unit_w = design.pair_w_um / design.pair_fingers * design.ref_fingers
        reference = _mos(nmos, unit_w, design.pair_l_um, design.ref_fingers)
        add(f"xm_ref {ref} {ref} vss vss {reference}")
    else:
        add(f"xm_gm_p a rf_p tail vss {pair}")
        add(f"xm_gm_n b rf_n tail vss {pair}")
        reference = _mos(nmos, *design.tail_unit)
        add(f"xm_ref ibias ibias vss vss {reference}")
        for k in range(1, design.tail_units + 1):
            add(f"xm_tail{k} tail ibias vss vss {reference}")

    # constant-gm reference
    if design.reference == "cgm":
        w, l, f = design.cgm_unit
        k = design.cgm_k
        pmos = _mos("sg13_lv_pmos", BLEED_W_UM, BLEED_L_UM, BLEED_FINGERS)
        add(f"xm_cg_n1 cg_n cg_n vss vss {_mos(nmos, w, l, f)}")
        add(f"xm_cg_n2 cg_p cg_n cg_s vss {_mos(nmos, w * k, l, f * k)}")
        add(f"xr_cg cg_s vss vss rppd w=0.5u l={on_grid(rppd_length_um(design.cgm_r_ohm, 0.5))} b=0")
        add(f"xm_cg_p1 cg_n cg_p vdd vdd {pmos}")
        add(f"xm_cg_p2 cg_p cg_p vdd vdd {pmos}")
        add(f"xm_cg_out {ref} cg_p vdd vdd {pmos}")
        # start-up: su high while cg_n is low pulls cg_p down
        add("xm_su_pu su vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1")
        add("xm_su_off su cg_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1")
        add("xm_su_inj cg_p su cg_n vss sg13_lv_nmos w=1u l=0.13u ng=1")
        # the pin stays so that the benches run unchanged; it sinks their ibias
        add(f"xr_ibias_pin ibias vss vss rppd w=0.5u l={on_grid(rppd_length_um(5000.0, 0.5))} b=0")

    # quads
    switch = _mos(nmos, design.switch_w_um, design.switch_l_um, design.switch_fingers)
    g = {s: gate_node(design, s) for s in ("i_p", "i_n", "q_p", "q_n")}
    for q in ("i", "q"):
        add(f"xm_sw_{q}1 if_{q}_p {g[q + '_p']} a vss {switch}")
        add(f"xm_sw_{q}2 if_{q}_n {g[q + '_n']} a vss {switch}")
        add(f"xm_sw_{q}3 if_{q}_p {g[q + '_n']} b vss {switch}")
        add(f"xm_sw_{q}4 if_{q}_n {g[q + '_p']} b vss {switch}")

    # LO coupling
    if design.lo_coupling in ("ac", "replica"):
        gates = [(g[s], f"lo_{s}") for s in ("i_p", "i_n", "q_p", "q_n")]
        side = cmim_side_um(design.c_lo_pf)
        r_len = rppd_length_um(design.r_lo_bias_ohm, 0.5)
        for gate, pin in gates:
            add(f"xc_{gate} {gate} {pin} cap_cmim w={on_grid(side)} l={on_grid(side)}")
            add(f"xr_{gate} {gate} lo_bias vss rppd w=0.5u l={on_grid(r_len)} b=0")
    if design.lo_coupling == "replica":
        # a switch copy at the switches' current density, fed by one more bleeding unit
        unit = design.switch_w_um / design.switch_fingers
        replica = _mos(nmos, unit * design.rep_fingers, design.switch_l_um, design.rep_fingers)
        add(f"xm_rep lo_bias lo_bias rep_s vss {replica}")
        add(f"xr_rep rep_s vss vss rppd w=0.5u l={on_grid(rppd_length_um(design.r_rep_ohm, 0.5))} b=0")
        add(f"xm_rep_src lo_bias bleed vdd vdd {_mos('sg13_lv_pmos', BLEED_W_UM, BLEED_L_UM, BLEED_FINGERS)}")
        add("xc_lo_bias lo_bias vss cap_cmim w=20u l=20u")
    if design.lo_coupling == "ac":
        top = rppd_length_um(design.r_divider_ohm * (1 - design.lo_bias), 0.5)
        bottom = rppd_length_um(design.r_divider_ohm * design.lo_bias, 0.5)
        add(f"xr_div_top vdd lo_bias vss rppd w=0.5u l={on_grid(top)} b=0")
        add(f"xr_div_bot lo_bias vss vss rppd w=0.5u l={on_grid(bottom)} b=0")
        add("xc_div lo_bias vss cap_cmim w=20u l=20u")

    # loads
    r_len = rppd_length_um(design.r_load_ohm, LOAD_W_UM)
    side = cmim_side_um(design.c_if_pf)
    for out in ("if_i_p", "if_i_n", "if_q_p", "if_q_n"):
        add(f"xr_load_{out[3:]} vdd {out} vss rppd w={LOAD_W_UM:g}u l={on_grid(r_len)} b=0")
        add(f"xc_if_{out[3:]} {out} vdd cap_cmim w={on_grid(side)} l={on_grid(side)}")

    # bleeding sources
    if design.bleed_units:
        bleed = _mos("sg13_lv_pmos", BLEED_W_UM, BLEED_L_UM, BLEED_FINGERS)
        add(f"xm_bleed_ref bleed bleed vdd vdd {bleed}")
        add(f"xm_bleed_sink bleed {ref} vss vss {reference}")
        for node in ("a", "b"):
            for k in range(1, design.bleed_units + 1):
                add(f"xm_bleed_{node}{k} {node} bleed vdd vdd {bleed}")
    add(".ends qmixer")
    return "\n".join(lines) + "\n"


def gate_node(design, side):
    """The switch gate of LO side 'i_p' etc.: the pin itself when the LO is DC-coupled."""
    return f"lo_{side}" if design.lo_coupling == "dc" else f"g_{side}"


# DEVICES AND PROBES

def devices(text):
    """(name, d, g, s, b) of every MOS instance of the qmixer subcircuit."""
    try:
        instances = read_netlist(text)["qmixer"]["instances"]
    except (NetlistError, KeyError) as e:
        raise SizingError(f"cannot read the proposal's netlist: {e}") from e
    return [(name, *inst["nodes"]) for name, inst in instances.items()
            if inst["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")]


PINS = {"vdd", "rf_p", "rf_n", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n", "if_i_p", "if_i_n", "if_q_p",
        "if_q_n", "ibias"}


def _vdss_devices(core):
    names = {dev[0] for dev in devices(core)}
    out = []
    for name in ("xm_gm_p", "xm_sw_i1", "xm_tail1", "xm_bleed_a1"):
        if name in names:
            model = "sg13_lv_pmos" if "bleed" in name else "sg13_lv_nmos"
            out.append((name, model))
    return out


def probes(core):
    """Node vectors of every MOS terminal but vss, and the vdss vectors the chain reads."""
    nodes = sorted({n for dev in devices(core) for n in dev[1:]} - {"vss"})
    voltages = [f"v({n})" if n in PINS else f"v(xdut.{n})" for n in nodes]
    vdss = [f"@n.xdut.{dev}.n{model}[vdss]" for dev, model in _vdss_devices(core)]
    return voltages, vdss
