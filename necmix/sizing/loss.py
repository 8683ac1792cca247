import math
import os
from concurrent.futures import ThreadPoolExecutor

from necmix.drive import P_IN_DBM
from necmix.measure.conv import conv_figures
from necmix.netlist import NetlistError, read as read_netlist
from necmix.sizing.conditions import (CONV_WINDOW_NS, F_IF, F_LO, METAL_TC_PER_K, ROOT, SETTLING_NS, T_NOM,
                                      SizingError, nominal)
from necmix.sizing.design import gate_node, netlist
from necmix.sizing.runs import bench, simulate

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


def metal_at(text, temp, scale=1.0):
    """An extracted netlist with every wiring resistor at temp: R (1 + tc (temp - 27 C)), times scale."""
    factor = (1 + METAL_TC_PER_K * (temp - T_NOM)) * scale
    out = []
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0][0] in "Rr":
            try:
                value = float(words[3]) if len(words) == 4 else math.nan
            except ValueError:
                value = math.nan
            if not value > 0 or not math.isfinite(value):
                raise SizingError(f"line {count} of the extracted netlist is not a resistor of a value: '{line}'")
            line = f"{words[0]} {words[1]} {words[2]} {value * factor:.9g}"
        out.append(line)
    return "\n".join(out) + "\n"


def loss_core(design, source, cells_dir=CELLS_DIR, extracted_dir=EXTRACTED_DIR, metal_temp=T_NOM, scale=1.0):
    """The proposal with its pair and switches taken from the diffpair and quad test cells, as
    their LVS schematics ('schematic') or their "rc" extraction ('rc', the wiring at metal_temp)."""
    if design.topology != "pseudo":
        raise SizingError(f"{design.name}: the diffpair test cell has its sources on vss, so it cannot stand "
                          "for a tail design's pair")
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
        cells = metal_at(_cell_text(extracted_dir, "diffpair") + _cell_text(extracted_dir, "quad"), metal_temp,
                         scale)
    else:
        raise SizingError(f"unknown netlist source {source!r}")

    lines = []
    for line in netlist(design).splitlines():
        name = line.split()[0] if line.split() else ""
        if name.startswith(("xm_gm_", "xm_sw_")):
            continue
        if line.startswith(".ends"):
            lines.append("xpair a b g_rf_p g_rf_n vss diffpair")
            for q in ("i", "q"):
                for k in range(1, copies + 1):
                    lines.append(f"xquad_{q}{k} a b {gate_node(design, q + '_p')} {gate_node(design, q + '_n')} "
                                 f"if_{q}_p if_{q}_n vss quad")
        lines.append(line)
    return "\n".join(lines) + "\n" + cells


def _gain(design, crossing, core, run):
    simulate(bench(design, crossing.process, "conv", crossing=crossing, core=core), run)
    fig = conv_figures(os.path.join(run, "conv.dat"), P_IN_DBM, F_LO, F_IF, CONV_WINDOW_NS, SETTLING_NS)
    return (fig["gain_i_db"] + fig["gain_q_db"]) / 2


def layout_loss(design, out_dir, corners=("tt", "ss"), jobs=2):
    """Gain lost to the pair's and quads' wiring: conv on the test cells' schematics and on their
    "rc" extraction, per corner at 27 C and 1.2 V; (schematic, rc, loss) in dB, the mean of I and Q."""
    found = crossing_loss(design, out_dir, [nominal(c) for c in corners], jobs)
    return {c: (found[c]["schematic"], found[c]["rc"], found[c]["loss"]) for c in corners}


def crossing_loss(design, out_dir, crossings, jobs=2, share_at=()):
    """The layout loss at each crossing with the wiring at the crossing's temperature: {name: {schematic,
    rc, loss}} in dB, and rc_metal_27 and loss_metal_27 with the wiring at 27 C where that differs.
    At the crossings named in share_at, rc_no_wiring (every wiring resistor at a millionth) too."""
    tasks = []
    for c in crossings:
        tasks += [(c, "schematic", T_NOM, 1.0), (c, "rc", c.temp, 1.0)]
        if c.temp != T_NOM:
            tasks.append((c, "rc_metal_27", T_NOM, 1.0))
        if c.name in share_at:
            tasks.append((c, "rc_no_wiring", T_NOM, 1e-6))

    def one(task):
        c, kind, metal_temp, scale = task
        source = "schematic" if kind == "schematic" else "rc"
        core = loss_core(design, source, metal_temp=metal_temp, scale=scale)
        return task, _gain(design, c, core, os.path.join(out_dir, "loss", f"{kind}_{c.name}"))

    found = {c.name: {} for c in crossings}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for (c, kind, _, _), gain in pool.map(one, tasks):
            found[c.name][kind] = gain
    for c in crossings:
        f = found[c.name]
        f["loss"] = f["schematic"] - f["rc"]
        if "rc_metal_27" in f:
            f["loss_metal_27"] = f["schematic"] - f["rc_metal_27"]
        if "rc_no_wiring" in f:
            f["loss_no_wiring"] = f["schematic"] - f["rc_no_wiring"]
    return found
