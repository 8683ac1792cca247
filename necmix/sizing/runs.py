import os
from dataclasses import replace
from concurrent.futures import ThreadPoolExecutor

from necmix import ngspice
from necmix.coreop import CROSSOVER_DEG, lo_levels
from necmix.drive import GENERATED, P_IN_DBM, V_RF
from necmix.measure.conv import conv_figures
from necmix.measure.twotone import twotone_figures
from necmix.sizing.conditions import (CONV_WINDOW_NS, CORNERS, F_IF, F_IF2, F_LO, F_RF, IF_LOAD_PF, RUN_TIMEOUT_S,
                                      SETTLING_NS, STEP, TWOTONE_WINDOW_NS, VDD, SizingError, nominal)
from necmix.sizing.design import netlist, probes
from necmix.sizing.headroom import chain, oxide


# BENCHES

def bench(design, corner, kind, vdd=VDD, core=None, crossing=None):
    """A conv or twotone deck on the proposal (or a given core text), the conditions of the
    benches: one ideal vdd source also feeding ibias, quadrature sine LO, 0.5 pF IF loads. A
    crossing sets the process, temperature, supply and passives in place of corner and vdd."""
    if kind not in ("conv", "twotone"):
        raise SizingError(f"unknown bench {kind!r}")
    crossing = crossing or replace(nominal(corner), vdd=vdd)
    drive = design.drive
    core = core if core is not None else netlist(design)
    stop_ns = SETTLING_NS + (CONV_WINDOW_NS if kind == "conv" else TWOTONE_WINDOW_NS)
    half = V_RF / 2
    lines = [f"{kind} bench on the qmixer proposal '{design.name}' ({GENERATED})", *crossing.libs,
             f".temp {crossing.temp:g}",
             f".param vdd={crossing.vdd:g}",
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


# RUNS OF A DESIGN

def slug(name):
    return "".join(c if c.isalnum() else "_" for c in name).strip("_")


def run_design(design, out_dir, corners=CORNERS, supplies=(VDD,), twotone=True, jobs=2, crossings=(),
               twotone_at=()):
    """conv at every corner and supply, twotone at every corner at 1.2 V, conv at each crossing and
    twotone at each of twotone_at; figures per run, keyed (corner, vdd) or (crossing name, its vdd)."""
    tasks = []
    for corner in corners:
        for vdd in supplies:
            tasks.append(("conv", replace(nominal(corner), vdd=vdd)))
        if twotone:
            tasks.append(("twotone", nominal(corner)))
    tasks += [("conv", c) for c in crossings] + [("twotone", c) for c in twotone_at]

    def one(task):
        kind, c = task
        run = os.path.join(out_dir, slug(design.name), f"{kind}_{c.name}_{c.vdd:g}")
        simulate(bench(design, c.process, kind, crossing=c), run)
        if kind == "conv":
            figures = conv_figures(os.path.join(run, "conv.dat"), P_IN_DBM, F_LO, F_IF, CONV_WINDOW_NS,
                                   SETTLING_NS)
            figures["chain"] = chain(run, design, c.vdd)
            figures["oxide_v"], figures["oxide_at"] = oxide(run, design)
            figures["oxide_settled_v"] = oxide(run, design, SETTLING_NS * 1e-9)[0]
        else:
            figures = twotone_figures(os.path.join(run, "twotone.dat"), P_IN_DBM, F_LO, F_IF, F_IF2,
                                      TWOTONE_WINDOW_NS, SETTLING_NS)
        return task, figures

    results = {}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for (kind, c), figures in pool.map(one, tasks):
            results.setdefault((c.name, c.vdd), {}).update(figures)
    return results


def operating_point(design, corner, run_dir):
    """The pair's current, gm and cgg at a corner, from an op run of the proposal at the LO
    crossover (the state the core passes through at each quarter period, where the four loads
    share the current as under the running LO), and the capacitance that the gate node g_rf_p
    holds at the RF, from an AC run about the same state (c_gate)."""
    core = netlist(design)
    drive = design.drive
    inner = "@n.xdut.xm_gm_p.nsg13_lv_nmos"
    lo = lo_levels(drive, CROSSOVER_DEG, VDD)
    text = "\n".join([
        f"op of the qmixer proposal '{design.name}' at the LO crossover ({GENERATED})",
        f".lib cornerMOSlv.lib mos_{corner}", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
        f".param vdd={VDD}", core,
        "vdd vdd 0 {vdd}", f"iref vdd ibias {drive.ibias_ua:g}u"]
        + [f"v{pin} {pin} 0 {level:.9g}" for pin, level in lo.items()] + [
        f"vrf_p rf_p 0 dc {drive.rf_cm * VDD} ac 1", f"vrf_n rf_n 0 {drive.rf_cm * VDD}",
        "xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n ibias qmixer",
        ".control", "op",
        f"print {inner}[ids] {inner}[gm] {inner}[cgg] > op.txt",
        f"ac lin 1 {F_RF:g} {F_RF:g}",
        "print vr(xdut.g_rf_p) vi(xdut.g_rf_p) >> op.txt",
        "quit", ".endc", ".end"]) + "\n"
    simulate(text, run_dir)
    values = {}
    with open(os.path.join(run_dir, "op.txt")) as fh:
        for line in fh:
            if "=" in line:
                name, value = line.split("=")
                values[name.strip().split("[")[-1].rstrip("]")] = float(value)
    for key in ("ids", "gm", "cgg", "vr(xdut.g_rf_p)", "vi(xdut.g_rf_p)"):
        if key not in values:
            raise SizingError(f"{run_dir}: the op run printed no {key}")
    # the divider c_rf / (c_rf + c_gate), the 10 kohm bias resistor left out at the RF
    h = complex(values.pop("vr(xdut.g_rf_p)"), values.pop("vi(xdut.g_rf_p)"))
    if not 0 < abs(h) < 1:
        raise SizingError(f"{run_dir}: the gate node's AC voltage {abs(h):.4g} is no divider of 1 V")
    values["c_gate"] = design.c_rf_pf * 1e-12 * (1 / abs(h) - 1)
    return values
