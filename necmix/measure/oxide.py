import numpy

from necmix.measure.phasor import WaveformError, read_waveforms
from necmix.netlist import NetlistError, read_file

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PINS = ("vdd", "rf_p", "rf_n", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n", "if_i_p", "if_i_n", "if_q_p",
        "if_q_n", "ibias")


def mos_devices(cells, cell):
    """(name, d, g, s, b) of every thin-oxide MOS instance of a cell, from netlist.read()."""
    if cell not in cells:
        raise WaveformError(f"the netlist has no subcircuit {cell} (it has {', '.join(cells) or 'none'})")
    found = [(name, *inst["nodes"]) for name, inst in cells[cell]["instances"].items()
             if inst["model"].lower() in MOS_MODELS]
    if not found:
        raise WaveformError(f"subcircuit {cell} holds no {' or '.join(MOS_MODELS)} device")
    for dev in found:
        if len(dev) != 5:
            raise WaveformError(f"{dev[0]} has {len(dev) - 1} nodes, not d g s b")
    return found


def largest(devices, wave):
    """The largest |Vgs|, |Vgd|, |Vgb| or |Vds| of any device at any sample: (volts, where).
    wave(node) gives a node's voltage samples."""
    worst, where = None, ""
    for name, d, g, s, b in devices:
        vd, vg, vs, vb = wave(d), wave(g), wave(s), wave(b)
        for label, x in (("gs", vg - vs), ("gd", vg - vd), ("gb", vg - vb), ("ds", vd - vs)):
            peak = float(numpy.max(numpy.abs(x)))
            if worst is None or peak > worst:
                worst, where = peak, f"{name} V{label}"
    return worst, where


def bench_largest(nodes_path, netlist_path, cell="qmixer", ground="vss", instance="xdut"):
    """largest() over a bench's node file: pins as v(pin), inner nets as v(xdut.net), the
    ground pin at 0 V."""
    try:
        cells = read_file(netlist_path)
    except NetlistError as e:
        raise WaveformError(str(e)) from e
    devices = mos_devices(cells, cell)
    nodes = sorted({n.lower() for dev in devices for n in dev[1:]} - {ground})
    names = [f"v({n})" if n in PINS else f"v({instance}.{n})" for n in nodes]
    t, waves = read_waveforms(nodes_path, names)
    by_node = dict(zip(nodes, names))

    def wave(node):
        node = node.lower()
        return numpy.zeros_like(t) if node == ground else waves[by_node[node]]

    return largest(devices, wave)
