import argparse
import datetime
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from necmix.drive import GENERATED, P_IN_DBM, SUPPLIES, V_RF, Drive, DriveError, write_drive
from necmix.measure.conv import conv_figures
from necmix.measure.oxide import largest as largest_device_v
from necmix.measure.phasor import WaveformError, read_waveforms
from necmix.measure.twotone import twotone_figures
from necmix.netlist import NetlistError, read as read_netlist
from necmix import ngspice
from necmix.passives import PassiveError, cmim_pf, cmim_side_um, rppd_length_um, rppd_ohm, snap_um
from necmix.sizing import curves as device_curves
from necmix.sizing.theory import gain_coefficient, predicted_gain_db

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
F_IF2 = 12e6
IF_LOAD_PF = 0.5
STEP = "10.4p"  # T_LO / 40
SETTLING_NS = 50.0
CONV_WINDOW_NS = 100.0
TWOTONE_WINDOW_NS = 500.0
VDD = 1.2
OXIDE_V = 1.32
CORNERS = ("tt", "ss", "ff")
RUN_TIMEOUT_S = 1800  # a guard only; the runs are step counts

# SIZING RULES
GAIN_ALLOWANCE_DB = 1.0  # on top of the row and the layout loss, at ss
GAIN_AIM_DB = 0.5  # the correction loop aims this far over the target
PAIR_MARGIN_V = 0.1  # pair Vds over its Vdsat at ss, at the LO crossover
SWITCH_VDS_V = 0.33  # switch Vds at the crossover at ff; IIP3 follows it
BODY_ALLOWANCE_V = 0.06  # switch Vth rise with its source at node a
CURRENT_SHARE = 2 / 3  # of the core_current row, for the pair
PAIR_GM_ID = 11.0  # moderate inversion at tt
FINGER_UM = 2.0
PAIR_FINGER_STEP = 8  # the pair's interdigitation pattern
SWITCH_FINGER_STEP = 4  # the quad's pattern
REF_FINGERS = 2
IF_POLE_HZ = 100e6  # ten times the IF, 28 dB under at the LO
RF_COUPLING_LOSS_DB = 0.25
R_RF_BIAS_OHM = 10e3
R_LOAD_STEP_OHM = 25
LOAD_W_UM = 2.0
BLEED_W_UM, BLEED_L_UM, BLEED_FINGERS = 4.0, 0.5, 2
CORRECTIONS = 3  # simulate-and-rescale passes of R_L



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
    lo_coupling: str = "dc"  # or "ac"
    lo_bias: float = 0.0  # fraction of vdd, ac only
    c_lo_pf: float = 0.5
    r_lo_bias_ohm: float = 10e3
    r_divider_ohm: float = 20e3
    c_rf_pf: float = 2.0
    r_rf_bias_ohm: float = R_RF_BIAS_OHM
    bleed_units: int = 0
    notes: tuple = field(default=(), compare=False)

    @property
    def ratio(self):
        if self.topology == "pseudo":
            return self.pair_fingers / self.ref_fingers
        return self.tail_units

    def check(self):
        if self.topology not in ("pseudo", "tail"):
            raise SizingError(f"{self.name}: unknown topology {self.topology!r}")
        if self.lo_coupling not in ("dc", "ac"):
            raise SizingError(f"{self.name}: unknown LO coupling {self.lo_coupling!r}")
        if self.topology == "tail" and self.tail_units < 1:
            raise SizingError(f"{self.name}: a tail design needs tail units")
        for name in ("pair_w_um", "switch_w_um", "r_load_ohm", "c_if_pf", "c_rf_pf"):
            if not getattr(self, name) > 0:
                raise SizingError(f"{self.name}: {name} must be positive")
        return self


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
    pair = _mos(nmos, design.pair_w_um, design.pair_l_um, design.pair_fingers)

    # transconductor
    if design.topology == "pseudo":
        side = cmim_side_um(design.c_rf_pf)
        r_len = rppd_length_um(design.r_rf_bias_ohm, 0.5)
        add(f"xm_gm_p a g_rf_p vss vss {pair}")
        add(f"xm_gm_n b g_rf_n vss vss {pair}")
        for s in ("p", "n"):
            add(f"xc_rf_{s} g_rf_{s} rf_{s} cap_cmim w={on_grid(side)} l={on_grid(side)}")
            add(f"xr_rf_{s} g_rf_{s} ibias vss rppd w=0.5u l={on_grid(r_len)} b=0")
        unit_w = design.pair_w_um / design.pair_fingers * design.ref_fingers
        reference = _mos(nmos, unit_w, design.pair_l_um, design.ref_fingers)
        add(f"xm_ref ibias ibias vss vss {reference}")
    else:
        add(f"xm_gm_p a rf_p tail vss {pair}")
        add(f"xm_gm_n b rf_n tail vss {pair}")
        reference = _mos(nmos, *design.tail_unit)
        add(f"xm_ref ibias ibias vss vss {reference}")
        for k in range(1, design.tail_units + 1):
            add(f"xm_tail{k} tail ibias vss vss {reference}")

    # quads
    switch = _mos(nmos, design.switch_w_um, design.switch_l_um, design.switch_fingers)
    g = {s: gate_node(design, s) for s in ("i_p", "i_n", "q_p", "q_n")}
    for q in ("i", "q"):
        add(f"xm_sw_{q}1 if_{q}_p {g[q + '_p']} a vss {switch}")
        add(f"xm_sw_{q}2 if_{q}_n {g[q + '_n']} a vss {switch}")
        add(f"xm_sw_{q}3 if_{q}_p {g[q + '_n']} b vss {switch}")
        add(f"xm_sw_{q}4 if_{q}_n {g[q + '_p']} b vss {switch}")

    # LO coupling
    if design.lo_coupling == "ac":
        gates = [(g[s], f"lo_{s}") for s in ("i_p", "i_n", "q_p", "q_n")]
        side = cmim_side_um(design.c_lo_pf)
        r_len = rppd_length_um(design.r_lo_bias_ohm, 0.5)
        for gate, pin in gates:
            add(f"xc_{gate} {gate} {pin} cap_cmim w={on_grid(side)} l={on_grid(side)}")
            add(f"xr_{gate} {gate} lo_bias vss rppd w=0.5u l={on_grid(r_len)} b=0")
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
        add(f"xm_bleed_sink bleed ibias vss vss {reference}")
        for node in ("a", "b"):
            for k in range(1, design.bleed_units + 1):
                add(f"xm_bleed_{node}{k} {node} bleed vdd vdd {bleed}")
    add(".ends qmixer")
    return "\n".join(lines) + "\n"


def gate_node(design, side):
    """The switch gate of LO side 'i_p' etc.: the pin itself when the LO is DC-coupled."""
    return f"lo_{side}" if design.lo_coupling == "dc" else f"g_{side}"


def devices(text):
    """(name, d, g, s, b) of every MOS instance of the qmixer subcircuit."""
    try:
        instances = read_netlist(text)["qmixer"]["instances"]
    except (NetlistError, KeyError) as e:
        raise SizingError(f"cannot read the proposal's netlist: {e}") from e
    return [(name, *inst["nodes"]) for name, inst in instances.items()
            if inst["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")]


def probes(core):
    """Node vectors of every MOS terminal but vss, and the vdss vectors the chain reads."""
    nodes = sorted({n for dev in devices(core) for n in dev[1:]} - {"vss"})
    voltages = [f"v({n})" if n in PINS else f"v(xdut.{n})" for n in nodes]
    vdss = [f"@n.xdut.{dev}.n{model}[vdss]" for dev, model in _vdss_devices(core)]
    return voltages, vdss


# BENCHES

def bench(design, corner, kind, vdd=VDD, core=None):
    """A conv or twotone deck on the proposal (or a given core text), the conditions of the
    benches: one ideal vdd source also feeding ibias, quadrature sine LO, 0.5 pF IF loads."""
    if kind not in ("conv", "twotone"):
        raise SizingError(f"unknown bench {kind!r}")
    drive = design.drive
    core = core if core is not None else netlist(design)
    stop_ns = SETTLING_NS + (CONV_WINDOW_NS if kind == "conv" else TWOTONE_WINDOW_NS)
    half = V_RF / 2
    lines = [f"{kind} bench on the qmixer proposal '{design.name}' ({GENERATED})",
             f".lib cornerMOSlv.lib mos_{corner}",
             ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ",
             ".temp 27",
             f".param vdd={vdd}",
             f".param v_lo_cm={{{drive.lo_cm}*vdd}} v_lo={{{drive.lo_amplitude}*vdd}} "
             f"v_rf_cm={{{drive.rf_cm}*vdd}}",
             core,
             "vdd vdd 0 {vdd}",
             f"iref vdd ibias {drive.ibias_ua:g}u",
             # sin phase in degrees: 90 gives a cosine
             "vlo_i_p lo_i_p 0 dc {v_lo_cm} sin({v_lo_cm} {v_lo} 2.4g 0 0 90)",
             "vlo_i_n lo_i_n 0 dc {v_lo_cm} sin({v_lo_cm} {v_lo} 2.4g 0 0 270)",
             "vlo_q_p lo_q_p 0 dc {v_lo_cm} sin({v_lo_cm} {v_lo} 2.4g 0 0 0)",
             "vlo_q_n lo_q_n 0 dc {v_lo_cm} sin({v_lo_cm} {v_lo} 2.4g 0 0 180)"]
    if kind == "conv":
        lines += [f"vrf_p rf_p 0 dc {{v_rf_cm}} sin({{v_rf_cm}} {half:.6g} 2.41g 0 0 90)",
                  f"vrf_n rf_n 0 dc {{v_rf_cm}} sin({{v_rf_cm}} {half:.6g} 2.41g 0 0 270)"]
    else:
        lines += [f"vrf_p rf_p rf_p2 dc {{v_rf_cm}} sin({{v_rf_cm}} {half:.6g} 2.41g 0 0 90)",
                  f"vrf_p2 rf_p2 0 dc 0 sin(0 {half:.6g} 2.412g 0 0 90)",
                  f"vrf_n rf_n rf_n2 dc {{v_rf_cm}} sin({{v_rf_cm}} {half:.6g} 2.41g 0 0 270)",
                  f"vrf_n2 rf_n2 0 dc 0 sin(0 {half:.6g} 2.412g 0 0 270)"]
    lines.append("xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n ibias qmixer")
    for out in ("if_i_p", "if_i_n", "if_q_p", "if_q_n"):
        lines.append(f"cl_{out[3:]} {out} 0 {IF_LOAD_PF}p")

    # inner nodes and the pair's vdss for the headroom chain and the oxide check
    voltages, vdss = probes(core)
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vdd) {' '.join(voltages + vdss)}",
              f"tran {STEP} {stop_ns:g}n 0 {STEP}",
              f"wrdata {kind}.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vdd)",
              f"wrdata nodes.dat {' '.join(voltages + vdss)}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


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


def simulate(text, run_dir):
    """Run one deck in its own folder, one thread; returns the folder."""
    try:
        output = ngspice.run(text, run_dir, RUN_TIMEOUT_S)
    except ngspice.NgspiceError as e:
        raise SizingError(str(e)) from e
    # a failed measure or a missing vector prints an error and still exits 0
    if "error" in output.lower() and "no error" not in output.lower():
        tail = output.strip().splitlines()[-5:]
        raise SizingError(f"ngspice printed an error in {run_dir}: " + " | ".join(tail))
    return run_dir


# HEADROOM AND OXIDE

def crossover_times(t0, t1):
    """LO crossovers in [t0, t1]: lo_i_p and lo_q_p equal and highest, at T/8 past each period."""
    period = 1 / F_LO
    first = math.ceil(t0 / period)
    last = math.floor(t1 / period) - 1
    return (np.arange(first, last + 1) + 0.125) * period


def chain(run_dir, design, vdd, window_ns=CONV_WINDOW_NS):
    """The headroom chain at the LO crossover, averaged over the window's crossovers."""
    voltages, vdss = probes(netlist(design))
    t, waves = read_waveforms(os.path.join(run_dir, "nodes.dat"), voltages + vdss)
    t1 = t[-1]
    t0 = t1 - window_ns * 1e-9
    if t0 < SETTLING_NS * 1e-9 * 0.999:
        raise SizingError(f"{run_dir}: the run is shorter than its settling and window")
    at = crossover_times(t0, t1)
    if len(at) < 10:
        raise SizingError(f"{run_dir}: too few LO crossovers in the window")

    def v(node):
        name = f"v({node})" if node in PINS else f"v(xdut.{node})"
        return float(np.mean(np.interp(at, t, waves[name])))

    def sat(dev, model):
        return float(np.mean(np.interp(at, t, waves[f"@n.xdut.{dev}.n{model}[vdss]"])))

    gate_x = v(gate_node(design, "i_p"))
    v_if = v("if_i_p")
    v_a = v("a")
    v_tail = v("tail") if design.topology == "tail" else 0.0
    pair_vdsat = sat("xm_gm_p", "sg13_lv_nmos")
    switch_vdsat = sat("xm_sw_i1", "sg13_lv_nmos")
    row = dict(vdd=vdd, gate_x=gate_x, load_drop=vdd - v_if, v_if=v_if, switch_vds=v_if - v_a,
               switch_vdsat=switch_vdsat, v_a=v_a, pair_vds=v_a - v_tail, pair_vdsat=pair_vdsat,
               pair_margin=v_a - v_tail - pair_vdsat)
    if design.topology == "tail":
        row.update(tail_vds=v_tail, tail_vdsat=sat("xm_tail1", "sg13_lv_nmos"))
        row["tail_margin"] = row["tail_vds"] - row["tail_vdsat"]
    else:
        # the pair is the mirror's output
        row.update(tail_vds=row["pair_vds"], tail_vdsat=pair_vdsat, tail_margin=row["pair_vds"] - pair_vdsat)
    if design.bleed_units:
        row["bleed_vsd"] = vdd - v_a
        row["bleed_vdsat"] = sat("xm_bleed_a1", "sg13_lv_pmos")
    return row


def oxide(run_dir, design):
    """The largest |Vgs|, |Vgd|, |Vgb| or |Vds| of any device at any instant: (volts, where)."""
    core = netlist(design)
    voltages, _ = probes(core)
    t, waves = read_waveforms(os.path.join(run_dir, "nodes.dat"), voltages)

    def wave(node):
        if node == "vss":
            return np.zeros_like(t)
        return waves[f"v({node})" if node in PINS else f"v(xdut.{node})"]

    return largest_device_v(devices(core), wave)


# RUNS OF A DESIGN

def slug(name):
    return "".join(c if c.isalnum() else "_" for c in name).strip("_")


def run_design(design, out_dir, corners=CORNERS, supplies=(VDD,), twotone=True, jobs=2):
    """conv at every corner and supply, twotone at every corner at 1.2 V; figures per run."""
    tasks = []
    for corner in corners:
        for vdd in supplies:
            tasks.append(("conv", corner, vdd))
        if twotone:
            tasks.append(("twotone", corner, VDD))

    def one(task):
        kind, corner, vdd = task
        run = os.path.join(out_dir, slug(design.name), f"{kind}_{corner}_{vdd:g}")
        simulate(bench(design, corner, kind, vdd), run)
        if kind == "conv":
            figures = conv_figures(os.path.join(run, "conv.dat"), P_IN_DBM, F_LO, F_IF, CONV_WINDOW_NS,
                                   SETTLING_NS)
            figures["chain"] = chain(run, design, vdd)
            figures["oxide_v"], figures["oxide_at"] = oxide(run, design)
        else:
            figures = twotone_figures(os.path.join(run, "twotone.dat"), P_IN_DBM, F_LO, F_IF, F_IF2,
                                      TWOTONE_WINDOW_NS, SETTLING_NS)
        return task, figures

    results = {}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for (kind, corner, vdd), figures in pool.map(one, tasks):
            results.setdefault((corner, vdd), {}).update(figures)
    return results


def operating_point(design, corner, run_dir):
    """The pair's quiescent current, gm and cgg at a corner (an op run of the proposal)."""
    core = netlist(design)
    drive = design.drive
    inner = "@n.xdut.xm_gm_p.nsg13_lv_nmos"
    text = "\n".join([
        f"op of the qmixer proposal '{design.name}' ({GENERATED})",
        f".lib cornerMOSlv.lib mos_{corner}", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
        f".param vdd={VDD}", core,
        "vdd vdd 0 {vdd}", f"iref vdd ibias {drive.ibias_ua:g}u",
        f"vlo_i_p lo_i_p 0 {drive.lo_cm * VDD}", f"vlo_i_n lo_i_n 0 {drive.lo_cm * VDD}",
        f"vlo_q_p lo_q_p 0 {drive.lo_cm * VDD}", f"vlo_q_n lo_q_n 0 {drive.lo_cm * VDD}",
        f"vrf_p rf_p 0 {drive.rf_cm * VDD}", f"vrf_n rf_n 0 {drive.rf_cm * VDD}",
        "xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n ibias qmixer",
        ".control", "op",
        f"print {inner}[ids] {inner}[gm] {inner}[cgg] > op.txt",
        "quit", ".endc", ".end"]) + "\n"
    simulate(text, run_dir)
    values = {}
    with open(os.path.join(run_dir, "op.txt")) as fh:
        for line in fh:
            if "=" in line:
                name, value = line.split("=")
                values[name.strip().split("[")[-1].rstrip("]")] = float(value)
    for key in ("ids", "gm", "cgg"):
        if key not in values:
            raise SizingError(f"{run_dir}: the op run printed no {key}")
    return values


# PROPOSAL

def predicted_db(design, op):
    """First-order gain: (sqrt 2/pi) gm R_L, the RF coupling divider against the pair's gate and the
    IF pole of R_L with c_if and the next stage's load."""
    theory = predicted_gain_db(op["gm"], design.r_load_ohm)
    divider = 1.0
    if design.topology == "pseudo":
        divider = design.c_rf_pf * 1e-12 / (design.c_rf_pf * 1e-12 + op["cgg"])
    pole = 2 * math.pi * F_IF * design.r_load_ohm * (design.c_if_pf + IF_LOAD_PF) * 1e-12
    return theory + 20 * math.log10(divider) - 10 * math.log10(1 + pole ** 2)


def gain_target_db(loss_db, limits=None):
    limits = limits or rows()
    return limits["conversion_gain_i"][0] + loss_db + GAIN_ALLOWANCE_DB


def _round_up(value, step):
    return step * math.ceil(value / step - 1e-9)


def propose(tables, drive_lo=(0.6, 0.375), loss_db=0.0, limits=None):
    """A first proposal of the pseudo-differential core from the device tables alone."""
    limits = limits or rows()
    lo_cm, lo_amplitude = drive_lo
    notes = []
    nmos = "sg13_lv_nmos"

    # pair: a share of the current row, moderate inversion
    i_pair_ma = limits["core_current"][1] * CURRENT_SHARE / 2
    at_tt = tables.at_gm_id(nmos, "mos_tt", 0.13, 0.3, PAIR_GM_ID)
    w_pair = _round_up(i_pair_ma * 1e3 / at_tt["id_ua_per_um"], FINGER_UM * PAIR_FINGER_STEP)
    pair_fingers = int(round(w_pair / FINGER_UM))
    density = i_pair_ma * 1e3 / w_pair
    notes.append(f"pair: {i_pair_ma:.3f} mA a device ({CURRENT_SHARE:.0%} of the {limits['core_current'][1]:g} mA "
                 f"row over two), gm/Id {PAIR_GM_ID:g} at tt gives {at_tt['id_ua_per_um']:.2f} uA/um, so "
                 f"{w_pair:g} um in {pair_fingers} fingers ({density:.2f} uA/um)")

    # reference: the mirror's diode sits at Vds = Vgs, the pair near 0.3 V
    vgs_pair = tables.vgs_for_current(nmos, "mos_tt", 0.13, 0.3, density)
    diode = tables.at_vgs(nmos, "mos_tt", 0.13, 0.6, vgs_pair)["id_ua_per_um"]
    ratio = pair_fingers / REF_FINGERS
    i_ref = i_pair_ma * 1e3 / ratio * diode / density
    i_ref = round(i_ref, 1)
    notes.append(f"reference: 1:{ratio:g} by fingers; the diode at Vds 0.6 V draws {diode / density:.3f} times "
                 f"the pair's current density at Vds 0.3 V, so ibias = {i_ref:g} uA")

    # switches: node a at the crossover must hold the pair's Vdsat plus its margin at ss
    vdd = VDD
    gate_x = (lo_cm + lo_amplitude / math.sqrt(2)) * vdd
    pair_ss = tables.at_vgs(nmos, "mos_ss", 0.13, 0.3, tables.vgs_for_current(nmos, "mos_ss", 0.13, 0.3, density))
    v_a_need = pair_ss["vdsat"] + PAIR_MARGIN_V
    vgs_max = gate_x - v_a_need - BODY_ALLOWANCE_V
    i_switch = i_pair_ma * 1e3 / 2  # two switches share node a at the crossover
    density_max = tables.at_vgs(nmos, "mos_ss", 0.13, 0.3, vgs_max)["id_ua_per_um"]
    w_switch = _round_up(i_switch / density_max, FINGER_UM * SWITCH_FINGER_STEP)
    notes.append(f"switches: LO crossover at {gate_x:.3f} V; node a needs {v_a_need:.3f} V at ss (pair Vdsat "
                 f"{pair_ss['vdsat']:.3f} V + {PAIR_MARGIN_V:g} V), so Vgs <= {vgs_max:.3f} V with "
                 f"{BODY_ALLOWANCE_V:g} V for the body effect: {density_max:.2f} uA/um at ss, {w_switch:g} um")

    # load: the gain target at ss from the theory and the pair's gm at ss
    target = gain_target_db(loss_db, limits)
    gm_ss = pair_ss["gm_id"] * i_pair_ma * 1e-3
    coefficient = float(gain_coefficient("sine"))
    r_load = _round_up(10 ** ((target + GAIN_AIM_DB) / 20) / (coefficient * gm_ss), R_LOAD_STEP_OHM)
    notes.append(f"load: target {target:.2f} dB at ss (row {limits['conversion_gain_i'][0]:g} + loss "
                 f"{loss_db:.2f} + {GAIN_ALLOWANCE_DB:g} dB), aim {GAIN_AIM_DB:g} dB over; gm at ss "
                 f"{gm_ss * 1e3:.2f} mS and (sqrt 2/pi) gm R_L give {r_load:g} ohm")

    design = Design("proposal", Drive(lo_cm, lo_amplitude, 0.5, i_ref), pair_w_um=w_pair,
                    pair_fingers=pair_fingers, switch_w_um=w_switch,
                    switch_fingers=int(round(w_switch / FINGER_UM)), r_load_ohm=r_load)
    design = _size_passives(design, notes)
    design = _size_bleed(design, tables, notes)
    return replace(design, notes=tuple(notes))


def _size_passives(design, notes):
    # IF pole with the next stage's 0.5 pF
    c_total = 1 / (2 * math.pi * design.r_load_ohm * IF_POLE_HZ) * 1e12
    c_if = max(0.1, round(c_total - IF_LOAD_PF, 2))
    notes.append(f"c_if: IF pole at {IF_POLE_HZ / 1e6:g} MHz with the {IF_LOAD_PF:g} pF load: {c_if:g} pF")
    design = replace(design, c_if_pf=c_if)
    return design


def _size_bleed(design, tables, notes, switch_vds=SWITCH_VDS_V):
    """Bleeding units so that the switches keep switch_vds at the crossover at ff."""
    nmos = "sg13_lv_nmos"
    i_pair = design.drive.ibias_ua * design.ratio  # uA, nominal
    density = i_pair / design.switch_w_um / 2
    vgs_ff = tables.vgs_for_current(nmos, "mos_ff", 0.13, 0.3, density)
    gate_x = (design.drive.lo_cm + design.drive.lo_amplitude / math.sqrt(2)) * VDD
    v_a_ff = gate_x - vgs_ff - BODY_ALLOWANCE_V
    load_ua_max = (VDD - v_a_ff - switch_vds) / design.r_load_ohm * 1e6
    bleed_ua = max(0.0, i_pair - 2 * load_ua_max)
    units = math.ceil(bleed_ua / design.drive.ibias_ua - 1e-9)
    notes.append(f"bleeding: node a near {v_a_ff:.3f} V at ff; {switch_vds:g} V across the switches lets each "
                 f"load carry {load_ua_max:.0f} uA, so {bleed_ua:.0f} uA a node is bled: {units} PMOS units "
                 f"of ibias each ({BLEED_W_UM:g}/{BLEED_L_UM:g} um)")
    return replace(design, bleed_units=units)


def correct(design, tables, measured_min_db, target_db, notes):
    """Rescale R_L by the simulated shortfall or excess of the least corner gain."""
    scale = 10 ** ((target_db + GAIN_AIM_DB - measured_min_db) / 20)
    r_load = _round_up(design.r_load_ohm * scale, R_LOAD_STEP_OHM)
    notes = list(notes) + [f"correction: least simulated gain {measured_min_db:.2f} dB against the aim "
                           f"{target_db + GAIN_AIM_DB:.2f} dB: R_L {design.r_load_ohm:g} -> {r_load:g} ohm"]
    new = replace(design, r_load_ohm=r_load)
    new = _size_passives(new, notes)
    new = _size_bleed(new, tables, notes)
    return replace(new, notes=tuple(notes))


# CHECKS

def verdicts(results, limits, target_db):
    """Each binding row at each corner (1.2 V): (row, corner, value, limit, ok)."""
    out = []
    for (corner, vdd), fig in sorted(results.items()):
        if vdd != VDD:
            continue
        for row, value, limit, sense in (
                ("gain_i (sizing target)", fig["gain_i_db"], target_db, "min"),
                ("gain_q (sizing target)", fig["gain_q_db"], target_db, "min"),
                ("iip3_i", fig.get("iip3_i_dbm"), limits["iip3_i"][0], "min"),
                ("iip3_q", fig.get("iip3_q_dbm"), limits["iip3_q"][0], "min"),
                ("image_rejection_corners", fig["irr_db"], limits["image_rejection_corners"][0], "min"),
                ("core_current", fig["core_current_ma"], limits["core_current"][1], "max")):
            if value is None:
                out.append((row, corner, None, limit, False))
                continue
            ok = value >= limit if sense == "min" else value <= limit
            out.append((row, corner, value, limit, ok))
    return out


def headroom_checks(results):
    """The chain's checks per corner and supply: (check, corner, vdd, value, ok)."""
    out = []
    for (corner, vdd), fig in sorted(results.items()):
        c = fig["chain"]
        if corner in ("ss", "ff"):
            out.append(("switches keep Vds over Vdsat", corner, vdd, c["switch_vds"] - c["switch_vdsat"],
                        c["switch_vds"] > c["switch_vdsat"]))
        if corner == "ss" and vdd == VDD:
            out.append((f"pair >= {PAIR_MARGIN_V:g} V over Vdsat", corner, vdd, c["pair_margin"],
                        c["pair_margin"] >= PAIR_MARGIN_V))
        if corner == "ss":
            out.append(("tail mirror in saturation", corner, vdd, c["tail_margin"], c["tail_margin"] >= 0))
        if "bleed_vsd" in c:
            out.append(("bleeding sources in saturation", corner, vdd, c["bleed_vsd"] - c["bleed_vdsat"],
                        c["bleed_vsd"] >= c["bleed_vdsat"]))
        out.append((f"oxide and Vds <= {OXIDE_V:g} V", corner, vdd, fig["oxide_v"], fig["oxide_v"] <= OXIDE_V))
    return out


# LAYOUT LOSS

CELLS_DIR = os.path.join(ROOT, "build", "cells")
EXTRACTED_DIR = os.path.join(ROOT, "build", "extracted")


def _cell_text(folder, name):
    path = os.path.join(folder, f"{name}.spice")
    if not os.path.isfile(path):
        hint = ("make layouts, then signoff extract signoff/primitives.toml diffpair quad"
                if folder == EXTRACTED_DIR else "make netlists")
        raise SizingError(f"no {path} ({hint})")
    with open(path) as fh:
        return fh.read()


def _same(a, b):
    return abs(a - b) <= 1e-6 * max(abs(a), abs(b))


def _device_size(cell_text, cell, instance):
    try:
        params = read_netlist(cell_text)[cell]["instances"][instance]["params"]
        return params["w"] * 1e6, params["l"] * 1e6, int(params["ng"])
    except (NetlistError, KeyError) as e:
        raise SizingError(f"the {cell} test cell has no readable {instance}: {e}") from e


def quad_copies(design, quad_sch=None, cells_dir=CELLS_DIR):
    """How many quad test cells in parallel make one of the proposal's quads."""
    quad_sch = quad_sch if quad_sch is not None else _cell_text(cells_dir, "quad")
    w, l, ng = _device_size(quad_sch, "quad", "XM1")
    copies = design.switch_w_um / w
    if not _same(l, design.switch_l_um) or abs(copies - round(copies)) > 1e-6 or \
            design.switch_fingers != round(copies) * ng:
        raise SizingError(f"the proposal's switches ({design.switch_w_um:g} um, {design.switch_fingers} fingers) "
                          f"are not a whole number of the quad test cell's ({w:g} um, {ng} fingers)")
    return int(round(copies))


def loss_core(design, source, cells_dir=CELLS_DIR, extracted_dir=EXTRACTED_DIR):
    """The proposal with its pair and switches taken from the diffpair and quad test cells, as
    their LVS schematics ('schematic') or their "rc" extraction ('rc')."""
    pair_sch = _cell_text(cells_dir, "diffpair")
    quad_sch = _cell_text(cells_dir, "quad")
    w, l, ng = _device_size(pair_sch, "diffpair", "XM_A")
    if not (_same(w, design.pair_w_um) and _same(l, design.pair_l_um) and ng == design.pair_fingers):
        raise SizingError(f"the diffpair test cell ({w:g}/{l:g} um, {ng} fingers) is not the proposal's pair "
                          f"({design.pair_w_um:g}/{design.pair_l_um:g} um, {design.pair_fingers} fingers)")
    copies = quad_copies(design, quad_sch)

    if source == "schematic":
        cells = pair_sch + quad_sch
    elif source == "rc":
        cells = _cell_text(extracted_dir, "diffpair") + _cell_text(extracted_dir, "quad")
    else:
        raise SizingError(f"unknown netlist source {source!r}")

    lines = []
    for line in netlist(design).splitlines():
        name = line.split()[0] if line.split() else ""
        if name.startswith(("xm_gm_", "xm_sw_")):
            continue
        if line.startswith(".ends"):
            if design.topology == "pseudo":
                lines.append("xpair a b g_rf_p g_rf_n vss vss diffpair")
            else:
                lines.append("xpair a b rf_p rf_n tail vss diffpair")
            for q in ("i", "q"):
                for k in range(1, copies + 1):
                    lines.append(f"xquad_{q}{k} a b {gate_node(design, q + '_p')} {gate_node(design, q + '_n')} "
                                 f"if_{q}_p if_{q}_n vss quad")
        lines.append(line)
    return "\n".join(lines) + "\n" + cells


def layout_loss(design, out_dir, corners=("tt", "ss"), jobs=2):
    """Gain lost to the pair's and quads' wiring: conv on the test cells' schematics and on their
    "rc" extraction, per corner; (schematic, rc, loss) in dB, the mean of I and Q."""
    tasks = [(corner, source) for corner in corners for source in ("schematic", "rc")]

    def one(task):
        corner, source = task
        run = os.path.join(out_dir, "loss", f"{source}_{corner}")
        simulate(bench(design, corner, "conv", core=loss_core(design, source)), run)
        fig = conv_figures(os.path.join(run, "conv.dat"), P_IN_DBM, F_LO, F_IF, CONV_WINDOW_NS, SETTLING_NS)
        return task, (fig["gain_i_db"] + fig["gain_q_db"]) / 2

    gains = {}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for task, gain in pool.map(one, tasks):
            gains[task] = gain
    return {corner: (gains[(corner, "schematic")], gains[(corner, "rc")],
                     gains[(corner, "schematic")] - gains[(corner, "rc")]) for corner in corners}


# ALTERNATIVES

def alternatives(proposal):
    """The ways out of the headroom problem, each as a whole design (necmix architecture, 3.1)."""
    tail_drive = Drive(0.6, 0.375, 0.625, 70.0)
    tail = dict(topology="tail", pair_w_um=64.0, pair_fingers=32, switch_w_um=8.0, switch_fingers=4,
                tail_units=40, tail_unit=(4.0, 0.3, 2), c_if_pf=1.5)
    return [
        Design("tail, DC-coupled LO", tail_drive, r_load_ohm=650.0, **tail),
        # gate peak kept at vdd: bias plus amplitude at 1.0 of the supply
        Design("tail, AC-coupled LO", tail_drive, r_load_ohm=650.0, lo_coupling="ac", lo_bias=0.625, **tail),
        Design("tail, AC-coupled LO, bleeding", tail_drive, r_load_ohm=1100.0, lo_coupling="ac", lo_bias=0.625,
               bleed_units=4, **tail),
        replace(proposal, name="pseudo-differential, no bleeding", bleed_units=0, notes=()),
    ]


# FLOW

def couple(design, op_tt, notes):
    """RF coupling capacitor against the pair's gate capacitance."""
    c_rf = op_tt["cgg"] / (10 ** (RF_COUPLING_LOSS_DB / 20) - 1) * 1e12
    c_rf = math.ceil(c_rf * 10 - 1e-9) / 10
    notes = list(notes) + [f"RF coupling: the pair's gate holds {op_tt['cgg'] * 1e15:.1f} fF at tt; "
                           f"{RF_COUPLING_LOSS_DB:g} dB of divider loss allows {c_rf:g} pF, biased from the "
                           f"mirror's diode through {design.r_rf_bias_ohm / 1e3:g} kohm"]
    return replace(design, c_rf_pf=c_rf, notes=tuple(notes))


def least_gain(results):
    return min(min(f["gain_i_db"], f["gain_q_db"]) for (corner, vdd), f in results.items() if vdd == VDD)


def size_all(out_dir=OUT, jobs=2, log=print):
    """The whole study: tables, proposal, layout loss, corrections, checks and alternatives."""
    limits = rows()
    tables = device_curves.load(os.path.join(out_dir, "curves.csv"))
    study = {"limits": limits, "tables": tables}

    first = propose(tables, loss_db=0.0, limits=limits)
    first = couple(first, operating_point(first, "tt", os.path.join(out_dir, "op_first")), first.notes)
    log(f"first proposal: R_L {first.r_load_ohm:g} ohm, switches {first.switch_w_um:g} um")
    loss = layout_loss(first, out_dir, jobs=jobs)
    study["loss"] = loss
    study["loss_copies"] = quad_copies(first)
    log("layout loss: " + ", ".join(f"{c} {v[2]:.3f} dB" for c, v in loss.items()))

    design = propose(tables, loss_db=max(0.0, loss["ss"][2]), limits=limits)
    design = couple(design, operating_point(design, "tt", os.path.join(out_dir, "op")), design.notes)
    target = gain_target_db(max(0.0, loss["ss"][2]), limits)
    study["target"] = target
    passes = []
    for k in range(CORRECTIONS):
        results = run_design(design, os.path.join(out_dir, f"pass{k}"), twotone=False, jobs=jobs)
        gain = least_gain(results)
        passes.append((design.r_load_ohm, design.bleed_units, gain))
        log(f"pass {k}: R_L {design.r_load_ohm:g} ohm, {design.bleed_units} bleeding units, least gain {gain:.2f} dB")
        if target <= gain <= target + GAIN_AIM_DB + 0.75:
            break
        design = correct(design, tables, gain, target, design.notes)
    study["passes"] = passes

    study["drive_pins"] = design.drive.pins()
    results = run_design(design, os.path.join(out_dir, "final"), supplies=SUPPLIES, jobs=jobs)
    study["design"], study["results"] = design, results
    study["op"] = {c: operating_point(design, c, os.path.join(out_dir, f"op_{c}")) for c in CORNERS}
    study["verdicts"] = verdicts(results, limits, target)
    study["headroom"] = headroom_checks(results)
    log("final: " + ", ".join(f"{c} {results[(c, VDD)]['gain_i_db']:.2f} dB" for c in CORNERS))

    study["alternatives"] = []
    for alt in alternatives(design):
        study["alternatives"].append((alt, run_design(alt, os.path.join(out_dir, "alternatives"), jobs=jobs)))
        log(f"alternative '{alt.name}' done")
    return study


# REPORT

def _table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(x) for x in row) + " |" for row in body]
    return "\n".join(lines)


def _f(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def device_rows(design):
    """Every device of the proposal: instance, nodes, model, parameters, value."""
    text = netlist(design)
    body = []
    for name, inst in read_netlist(text)["qmixer"]["instances"].items():
        line = next(l for l in text.splitlines() if l.startswith(name + " "))
        params = " ".join(w for w in line.split() if "=" in w)
        p = inst["params"]
        value = ""
        if inst["model"] == "rppd":
            value = f"{rppd_ohm(p['l'] * 1e6, p['w'] * 1e6):.0f} ohm"
        elif inst["model"] == "cap_cmim":
            value = f"{cmim_pf(p['w'] * 1e6):.3f} pF"
        body.append((f"`{name}`", " ".join(inst["nodes"]), inst["model"], params, value))
    return body


def report(study, run, seconds):
    d = study["design"]
    res = study["results"]
    limits = study["limits"]
    out = ["# Sizing study of the core (qmixer)", "",
           f"Generated by `make sizing` (python3 -m necmix.sizing.size); do not edit. Every figure on this "
           f"page comes from {run}, which took {seconds / 60:.1f} minutes.", ""]

    out += ["We size the core under the conditions of the block's own benches at mos_tt, mos_ss and mos_ff. "
            "The LO and RF pins stay within 0 to vdd at 1.08, 1.2 and 1.32 V, and every bias comes from the "
            "ibias pin through real devices.", "",
            "- A pair with a tail mirror leaves the tail in triode at every corner (see Alternatives), so the "
            "proposal is a pseudo-differential pair with its sources on vss.",
            "- The pair's RF inputs are AC-coupled through cap_cmim and biased from the mirror's diode through "
            "rppd, so the reference current sets the pair's current.",
            "- The LO is DC-coupled at the declared drive.",
            "- PMOS bleeding sources, mirrored from the same reference, carry part of the pair's current past "
            "the loads. The switches then keep their drain-source voltage at the LO crossover.", ""]

    out += ["## Gain theory", "",
            "From the switching functions' Fourier integrals (necmix/sizing/theory.py), per output, with gm "
            "one transconductor device's:", ""]
    from necmix.sizing import theory
    out.append(_table(("case", "gain / (gm R_L)"), [
        ("Gilbert cell, square switching", str(theory.gilbert_gain() / (theory.gm * theory.r_load))),
        ("core, sine LO (each switch a quarter period)", str(theory.gain_coefficient("sine"))),
        ("core, square LO", str(theory.gain_coefficient("square"))),
        ("reference Gilbert pair (half gm)", str(theory.reference_gain() / (theory.gm * theory.r_load)))]))
    out += ["", f"The core gains {theory.gain_ratio_db('sine'):.2f} dB over the reference under sine LO and "
            f"{theory.gain_ratio_db('square'):.2f} dB under square LO.", ""]

    out += ["## Device curves", "",
            "ngspice sweeps of a 10 um device in 2 um fingers (`python3 -m necmix.sizing.curves`). Vdsat is "
            "the model's vdss.", "",
            device_curves.markdown(study["tables"]).strip(), ""]

    out += ["## Declared drive", "",
            f"LO at {d.drive.lo_cm:g} vdd +- {d.drive.lo_amplitude:g} vdd, RF common mode {d.drive.rf_cm:g} vdd "
            f"(AC-coupled inside), ibias {d.drive.ibias_ua:g} uA, written to xschem/drive.toml.", ""]
    out.append(_table(("vdd (V)", "LO low (V)", "LO high (V)", "RF low (V)", "RF high (V)"),
                      [(f"{r['vdd']:g}", _f(r["lo_low"], 3), _f(r["lo_high"], 3), _f(r["rf_low"], 3),
                        _f(r["rf_high"], 3)) for r in study["drive_pins"]]))
    out += ["", "Every LO and RF pin stays within 0 to vdd at each supply. The script refuses a drive that does "
            "not, before it simulates anything."]

    bleed_ua = d.bleed_units * d.drive.ibias_ua
    out += ["", "## Proposal", ""]
    out.append(_table(("part", "proposal"), [
        ("transconductor", f"pseudo-differential pair, {d.pair_w_um:g}/{d.pair_l_um:g} um in {d.pair_fingers} "
                           f"fingers a device, sources on vss"),
        ("mirror", f"1:{d.ratio:g} from a {REF_FINGERS}-finger diode of the pair's fingers (L {d.pair_l_um:g} um); "
                   f"ibias {d.drive.ibias_ua:g} uA"),
        ("switches", f"{d.switch_w_um:g}/{d.switch_l_um:g} um in {d.switch_fingers} fingers, eight of them"),
        ("loads", f"rppd {d.r_load_ohm:g} ohm, shunted by cap_cmim {d.c_if_pf:g} pF"),
        ("RF coupling", f"cap_cmim {d.c_rf_pf:g} pF into each gate, rppd {d.r_rf_bias_ohm / 1e3:g} kohm from the "
                        "mirror's diode"),
        ("LO coupling", "DC: the switch gates are the LO pins, so there is no internal gate bias"
         if d.lo_coupling == "dc" else f"cap_cmim {d.c_lo_pf:g} pF, gates biased at {d.lo_bias:g} vdd"),
        ("bleeding", f"{d.bleed_units} PMOS units of {BLEED_W_UM:g}/{BLEED_L_UM:g} um on each of nodes a and b, "
                     f"{bleed_ua:g} uA a node nominal, mirrored from ibias" if d.bleed_units else "none")]))
    out += ["", "How each value was reached:", ""]
    out += [f"- {note}" for note in d.notes]
    out += ["", "Correction passes (conv at tt, ss and ff, 1.2 V):", ""]
    out.append(_table(("pass", "R_L (ohm)", "bleeding units", "least gain (dB)"),
                      [(k, f"{r:g}", b, _f(g)) for k, (r, b, g) in enumerate(study["passes"])]))
    out += ["", "Every device (the proposal's netlist is build/sizing/qmixer_proposal.spice):", ""]
    out.append(_table(("instance", "nodes", "model", "parameters", "value"), device_rows(d)))

    loss = study["loss"]
    copies = study["loss_copies"]
    out += ["", "## Layout loss", "",
            "The conv stimulus on the first proposal with its pair and switches taken from the diffpair and "
            f"quad test cells, as their LVS schematics and as their \"rc\" extraction ({copies} quad cells in "
            "parallel for each quad). The mean of I and Q:", ""]
    out.append(_table(("corner", "schematic (dB)", "rc (dB)", "loss (dB)"),
                      [(c, _f(v[0], 3), _f(v[1], 3), _f(v[2], 3)) for c, v in loss.items()]))
    out += ["", f"The proposal is sized for {limits['conversion_gain_i'][0]:g} dB plus the ss loss plus "
            f"{GAIN_ALLOWANCE_DB:g} dB: {study['target']:.2f} dB at every corner.", ""]

    out += ["## Simulated figures", "",
            "conv and twotone under the conditions of the block's benches, at 1.2 V. The predicted gain is "
            "(sqrt 2/pi) gm R_L with the pair's gm and gate capacitance from an op run at the corner, less "
            "the RF coupling divider and the IF pole. The rest of the gap is the sine LO's soft "
            "commutation, which the first-order theory leaves out. The pair device's current is from the "
            "same op run, with the LO pins at their common mode.", ""]
    body = []
    for c in CORNERS:
        f = res[(c, VDD)]
        predicted = predicted_db(d, study["op"][c])
        body.append((c, _f(predicted), _f(f["gain_i_db"]), _f(f["gain_q_db"]), _f(f.get("iip3_i_dbm")),
                     _f(f.get("iip3_q_dbm")), _f(f["irr_db"], 1), _f(f["core_current_ma"], 3),
                     _f(study["op"][c]["ids"] * 1e3, 3)))
    out.append(_table(("corner", "predicted gain (dB)", "gain I (dB)", "gain Q (dB)", "IIP3 I (dBm)",
                       "IIP3 Q (dBm)", "IRR (dB)", "core current (mA)", "pair device (mA)"), body))
    out += ["", "Against the rows (gain against the sizing target):", ""]
    out.append(_table(("row", "corner", "value", "limit", "met"),
                      [(r, c, _f(v), f"{lim:g}", "yes" if ok else "NO") for r, c, v, lim, ok in study["verdicts"]]))

    out += ["", "## Headroom chain at the LO crossover", "",
            "Node voltages at the instants where lo_i_p and lo_q_p cross at V_cm + 0.707 A, averaged over the "
            "conv window; Vdsat is the model's vdss at the same instants.", ""]
    body = []
    for (c, vdd), f in sorted(res.items()):
        ch = f["chain"]
        body.append((c, f"{vdd:g}", _f(ch["gate_x"], 3), _f(ch["load_drop"], 3), _f(ch["v_if"], 3),
                     _f(ch["switch_vds"], 3), _f(ch["switch_vdsat"], 3), _f(ch["v_a"], 3), _f(ch["pair_vdsat"], 3),
                     _f(ch["pair_margin"], 3), _f(ch.get("bleed_vsd"), 3), _f(f["oxide_v"], 3)))
    out.append(_table(("corner", "vdd", "gate (V)", "load drop", "IF node", "switch Vds", "switch Vdsat",
                       "node a = pair Vds", "pair Vdsat", "pair margin", "bleed Vsd", "largest device V"),
                      body))
    out += ["", f"The pair's {PAIR_MARGIN_V * 1e3:g} mV rule is checked at ss and 1.2 V, where the rows are "
            "signed off. The 1.08 V and 1.32 V lines are what the crossings will see. The largest device "
            f"voltage is the largest |Vgs|, |Vgd|, |Vgb| or |Vds| of any device at any instant of the run, "
            f"against {OXIDE_V:g} V.", "", "Checks:", ""]
    out.append(_table(("check", "corner", "vdd", "value (V)", "met"),
                      [(k, c, f"{v:g}", _f(x, 3), "yes" if ok else "NO") for k, c, v, x, ok in study["headroom"]]))

    out += ["", "## Alternatives", "",
            "Each alternative of the necmix architecture (3.1) as a whole design, at 1.2 V. The tail designs "
            "use the architecture's first cut (pair 64/0.13 um, switches 8 um, a 1:40 tail mirror of L 0.3 um "
            "from 70 uA, RF common mode 0.75 V); the AC-coupled LO is biased so that bias plus amplitude stay at "
            "vdd, which keeps the gate oxide under 1.32 V at a 1.32 V supply.", ""]
    body = []
    for alt, r in study["alternatives"] + [(d, res)]:
        for c in CORNERS:
            f = r[(c, VDD)]
            ch = f["chain"]
            body.append((alt.name if alt is not d else "proposal", c, _f(f["gain_i_db"]), _f(f.get("iip3_i_dbm")),
                         _f(f["core_current_ma"], 3), _f(ch["tail_margin"], 3), _f(ch["pair_margin"], 3),
                         _f(ch["switch_vds"], 3)))
    out.append(_table(("design", "corner", "gain I (dB)", "IIP3 I (dBm)", "current (mA)",
                       "tail Vds - Vdsat", "pair Vds - Vdsat", "switch Vds"), body))
    out += ["", "In the pseudo-differential designs the tail column is the pair itself, the mirror's output. "
            "IIP3 at ff follows the switches' drain-source voltage at the crossover, which is why the "
            f"bleeding is sized to keep {SWITCH_VDS_V:g} V there at ff.", ""]
    return "\n".join(out)


def run_label():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        head, dirty = "unknown", ""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"the sizing run of {when} at commit {head}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m necmix.sizing.size",
                                     description="Sizing study of the core: proposal, checks and report.")
    parser.add_argument("command", choices=("all", "loss", "propose"))
    parser.add_argument("--out", default=OUT, help="run folder (curves.csv is read from it)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc", "sizing.md"))
    parser.add_argument("--drive", default=os.path.join(ROOT, "xschem", "drive.toml"))
    args = parser.parse_args(argv)
    start = datetime.datetime.now()
    label = run_label()  # at the start: the tree may change while the runs go on
    try:
        limits = rows()
        tables = device_curves.load(os.path.join(args.out, "curves.csv"))
        if args.command == "propose":
            design = propose(tables, limits=limits)
            for note in design.notes:
                print(note)
            print(netlist(design))
            return 0
        if args.command == "loss":
            design = propose(tables, limits=limits)
            design = couple(design, operating_point(design, "tt", os.path.join(args.out, "op_first")),
                            design.notes)
            for corner, (sch, rc, loss) in layout_loss(design, args.out, jobs=args.jobs).items():
                print(f"loss_{corner}_db = {loss:.4f}  (schematic {sch:.4f} dB, rc {rc:.4f} dB)")
            return 0
        study = size_all(args.out, args.jobs)
    except (SizingError, PassiveError, DriveError, device_curves.CurvesError, WaveformError) as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 1
    seconds = (datetime.datetime.now() - start).total_seconds()
    design = study["design"]
    with open(os.path.join(args.out, "qmixer_proposal.spice"), "w") as fh:
        fh.write(netlist(design))
    write_drive(design.drive, args.drive)
    with open(args.doc, "w") as fh:
        fh.write(report(study, label, seconds))
    failed = [v for v in study["verdicts"] if not v[4]] + [h for h in study["headroom"] if not h[4]]
    for item in failed:
        print(f"sizing: not met: {item}", file=sys.stderr)
    print(f"sizing: wrote {args.doc} and {args.drive} in {seconds:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
