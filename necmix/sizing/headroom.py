import math
import os

import numpy as np

from necmix.measure.oxide import largest as largest_device_v
from necmix.measure.phasor import read_waveforms
from necmix.sizing.conditions import (CONV_WINDOW_NS, CROSSINGS, F_LO, GAIN_ALLOWANCE_DB, GAIN_ROW_DB, OXIDE_V,
                                      PAIR_MARGIN_V, SETTLING_NS, VDD, SizingError)
from necmix.sizing.design import PINS, devices, gate_node, netlist, probes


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


def oxide(run_dir, design, from_s=0.0):
    """The largest |Vgs|, |Vgd|, |Vgb| or |Vds| of any device at any instant from from_s on:
    (volts, where)."""
    core = netlist(design)
    voltages, _ = probes(core)
    t, waves = read_waveforms(os.path.join(run_dir, "nodes.dat"), voltages)
    keep = t >= from_s
    if not keep.any():
        raise SizingError(f"{run_dir}: the run ends before {from_s:g} s")

    def wave(node):
        if node == "vss":
            return np.zeros(int(keep.sum()))
        return waves[f"v({node})" if node in PINS else f"v(xdut.{node})"][keep]

    return largest_device_v(devices(core), wave)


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


# CROSSINGS

def _role(name):
    """'pair', 'switch' or 'bleed' for a core instance by its name, else None."""
    bare = name.lower().removeprefix("x")
    if bare.startswith("m_gm_"):
        return "pair"
    if bare.startswith("m_sw_"):
        return "switch"
    if bare.startswith(("m_bleed_a", "m_bleed_b")):
        return "bleed"
    return None


def crossover_margins(state, instances):
    """Each pair device's and switch's Vds over its Vdsat and each bleed device's Vsd over its Vdsat
    (V) in coreop's crossover state: {role: (least margin, device)}."""
    nodes = dict(state.get("nodes", {}), vss=0.0)
    vdss = state.get("vdss", {})
    worst = {}
    for name, inst in instances.items():
        role = _role(name)
        if role is None:
            continue
        d, _, s = inst["nodes"][:3]
        if name not in vdss or d not in nodes or s not in nodes:
            raise SizingError(f"the crossover state gives no drain, source or Vdsat of {name}")
        vds = nodes[d] - nodes[s] if role != "bleed" else nodes[s] - nodes[d]
        margin = vds - abs(vdss[name])
        if role not in worst or margin < worst[role][0]:
            worst[role] = (margin, name)
    for role in ("pair", "switch", "bleed"):
        if role not in worst:
            raise SizingError(f"the core has no {role} device by name")
    return worst


def crossing_checks(results, allowance_db=GAIN_ALLOWANCE_DB):
    """Each check at each crossing, in the crossings' order: (check, crossing, value, limit,
    margin, ok, where). results maps a crossing's name to its gain_i_db, gain_q_db, loss_db,
    oxide_v, oxide_at and margins (from crossover_margins)."""
    out = []
    for c in CROSSINGS:
        if c.name not in results:
            raise SizingError(f"no figures at the crossing {c.name}")
        f = results[c.name]
        try:
            target = GAIN_ROW_DB + f["loss_db"] + allowance_db
            items = [(f"gain {side} >= {GAIN_ROW_DB:g} dB + loss + {allowance_db:g} dB", f[f"gain_{side.lower()}_db"],
                      target, "min", side) for side in ("I", "Q")]
            for role, check, limit in (("pair", f"pair Vds - Vdsat >= {PAIR_MARGIN_V:g} V", PAIR_MARGIN_V),
                                       ("switch", "switch Vds - Vdsat >= 0", 0.0),
                                       ("bleed", "bleed Vsd - Vdsat >= 0", 0.0)):
                margin, device = f["margins"][role]
                items.append((check, margin, limit, "min", device))
            items.append((f"largest device voltage <= {OXIDE_V:g} V", f["oxide_v"], OXIDE_V, "max", f["oxide_at"]))
        except (KeyError, TypeError, ValueError) as e:
            raise SizingError(f"the figures at {c.name} lack {e}") from e
        for check, value, limit, sense, where in items:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{check} at {c.name} is not a number: {value!r}")
            margin = value - limit if sense == "min" else limit - value
            out.append((check, c.name, value, limit, margin, margin >= 0, where))
    return out


def worst_crossings(checks):
    """{check: its row of least margin}; of equal margins the first crossing's."""
    worst = {}
    for row in checks:
        if row[0] not in worst or row[4] < worst[row[0]][4]:
            worst[row[0]] = row
    return worst
