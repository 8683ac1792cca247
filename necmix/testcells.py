import argparse
import os
import sys
import tomllib

from necmix import coreop, netlist, passives
from necmix.patterns import PatternError, two_rows
from necmix.pcells import check_mos, um_str

# Each primitive's ports in order, its devices (instance, drain, gate, source), its dummies
# (instance, the net of all three terminals) and the ports that carry DC current. The body is
# vss. A row ends in a two-finger dummy at both ends with its gate on its own source, so a row's
# two dummies are one device of four fingers in the schematic.
PRIMITIVES = {
    "diffpair": {
        "ports": ["d_p", "d_n", "g_p", "g_n", "vss"],
        "devices": [("XM_A", "d_p", "g_p", "vss"), ("XM_B", "d_n", "g_n", "vss")],
        "dummies": [("XM_DUM", "vss")],
        "currents": ["d_p", "d_n", "vss"],
    },
    "quad": {
        "ports": ["a", "b", "lo_p", "lo_n", "out_p", "out_n", "vss"],
        "devices": [("XM1", "out_p", "lo_p", "a"), ("XM2", "out_n", "lo_n", "a"),
                    ("XM3", "out_n", "lo_p", "b"), ("XM4", "out_p", "lo_n", "b")],
        "dummies": [("XM_DUMA", "a"), ("XM_DUMB", "b")],
        "currents": ["a", "b", "out_p", "out_n"],
    },
}
DUMMY_FINGERS = 4
BODY = "vss"
# A MOS test cell either names the core's instances, in the order of the primitive's devices,
# or gives a size of its own and takes the current a micron of width of a cell that does.
CORE_KEYS = {"primitive", "from_core", "pattern"}
KEYS = {"primitive", "model", "w_um", "l_um", "fingers", "pattern", "current_of"}
# two test cells side by side, sharing a ring side: the parts are other cells of the table
ABUT = "abut"
ABUT_KEYS = {"primitive", "cells"}

# A passive test cell names the core's own instances (from_core) and takes their model, size and
# nets from the core's netlist, so it follows the core when the core is resized. The table keeps
# only what the schematic does not say. Passive dummies are shorted, so LVS drops them and the
# schematic leaves them out.
PASSIVES = {
    "rload": {"primitive", "from_core"},
    "capmim": {"primitive", "from_core", "units", "pattern"},
}
# every primitive draws its own substrate ring, so every test cell declares one
RINGED = {"diffpair", "quad", ABUT, "rload", "capmim"}
CORE = "qmixer"
CORE_NETLIST = "build/spice/qmixer.spice"
CORE_OP = "build/spice/qmixer_op.json"


class SizesError(ValueError):
    pass


def load(path):
    try:
        with open(path, "rb") as fh:
            table = tomllib.load(fh)
    except OSError as e:
        raise SizesError(f"cannot read {path}: {e.strerror}") from e
    except tomllib.TOMLDecodeError as e:
        raise SizesError(f"{path} is not valid TOML: {e}") from e
    for cell, spec in table.items():
        if not isinstance(spec, dict):
            raise SizesError(f"{path}: '{cell}' is not a table")
        if spec.get("primitive") == ABUT:
            _check_abut(path, table, cell, spec)
            continue
        if spec.get("primitive") in PASSIVES:
            _check_passive(path, cell, spec)
            continue
        if spec.get("primitive") not in PRIMITIVES:
            raise SizesError(f"{path}: cell {cell} names primitive '{spec.get('primitive')}', "
                             f"which is none of {sorted(PRIMITIVES) + sorted(PASSIVES)}")
        if "from_core" in spec:
            if spec.keys() != CORE_KEYS:
                raise SizesError(f"{path}: cell {cell} from the core takes exactly {sorted(CORE_KEYS)}")
            names, roles = spec["from_core"], PRIMITIVES[spec["primitive"]]["devices"]
            if (not isinstance(names, list) or len(names) != len(roles) or len(set(names)) != len(names)
                    or not all(isinstance(n, str) and n for n in names)):
                raise SizesError(f"{path}: cell {cell} must name {len(roles)} distinct instances of the core, "
                                 f"one for each of {', '.join(r[0] for r in roles)}")
            continue
        missing, extra = KEYS - spec.keys(), spec.keys() - KEYS
        if missing or extra:
            raise SizesError(f"{path}: cell {cell} lacks {sorted(missing)} or has unknown {sorted(extra)}")
        check_mos(spec["w_um"], spec["l_um"], spec["fingers"])
        source = table.get(spec["current_of"])
        if not isinstance(source, dict) or source.get("primitive") != spec["primitive"] or "from_core" not in source:
            raise SizesError(f"{path}: cell {cell} takes its current from '{spec['current_of']}', which must be "
                             f"a {spec['primitive']} cell of the table that names the core's instances")
    return table


def _check_passive(path, cell, spec):
    keys = PASSIVES[spec["primitive"]]
    if spec.keys() != keys:
        raise SizesError(f"{path}: cell {cell} of primitive {spec['primitive']} takes exactly {sorted(keys)}")
    names = spec["from_core"]
    if (not isinstance(names, list) or len(names) < 2 or len(set(names)) != len(names)
            or not all(isinstance(n, str) and n for n in names)):
        raise SizesError(f"{path}: cell {cell} must name two or more distinct instances of the core in from_core")
    if spec["primitive"] == "rload":
        if len(names) != 2:
            raise SizesError(f"{path}: cell {cell} is a pair, so from_core names exactly two resistors")
        return
    units = spec["units"]
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise SizesError(f"{path}: cell {cell} needs a whole number of units, not {units!r}")
    try:
        _, letters = two_rows(spec["pattern"])
    except PatternError as e:
        raise SizesError(f"{path}: cell {cell}: {e}") from None
    if len(letters) != len(names) or spec["pattern"].count(letters[0]) != units:
        raise SizesError(f"{path}: cell {cell}: pattern '{spec['pattern']}' must hold {len(names)} capacitors "
                         f"of {units} units each")


def _check_abut(path, table, cell, spec):
    if spec.keys() != ABUT_KEYS:
        raise SizesError(f"{path}: cell {cell} of two parts takes exactly {sorted(ABUT_KEYS)}")
    parts = spec["cells"]
    if not isinstance(parts, list) or len(parts) != 2 or any(
            p not in table or table[p].get("primitive") not in PRIMITIVES for p in parts):
        raise SizesError(f"{path}: cell {cell} must name two primitive test cells of the table, not {parts!r}")
    shared = set(ports(table, parts[0])) & set(ports(table, parts[1]))
    if shared != {BODY}:
        raise SizesError(f"{path}: the parts of {cell} share {sorted(shared)}; only {BODY} may be common")


def ports(table, cell):
    spec = table[cell]
    if spec["primitive"] == ABUT:
        first, second = spec["cells"]
        return [p for p in ports(table, first) if p != BODY] + ports(table, second)
    return PRIMITIVES[spec["primitive"]]["ports"]


# THE CORE'S DEVICES
def core_key(core, name):
    """The netlist's name of the core's instance (xschem writes it with an X in front)."""
    for key in core:
        if key.lower() in (name.lower(), "x" + name.lower()):
            return key
    raise SizesError(f"the core's netlist has no instance {name}")


def core_mos(cell, spec, core):
    """(model, w_um, l_um, fingers) that the named core devices share, and the core net of each
    of the primitive's ports."""
    names, roles = spec["from_core"], PRIMITIVES[spec["primitive"]]["devices"]
    sizes, nets = set(), {}
    for name, (_, d, g, s) in zip(names, roles):
        inst = core[core_key(core, name)]
        if inst["model"] != "sg13_lv_nmos" or len(inst["nodes"]) != 4:
            raise SizesError(f"the core's {name} is a {inst['model']} on {len(inst['nodes'])} nodes; "
                             f"{cell} draws sg13_lv_nmos")
        p = inst["params"]
        for key in ("w", "l", "ng"):
            if not isinstance(p.get(key), float) or p[key] <= 0:
                raise SizesError(f"the core's {name} gives no size {key}")
        if p.get("m", 1) != 1:
            raise SizesError(f"the core's {name} has m={p['m']:g}; {cell} draws single devices")
        sizes.add((inst["model"], round(p["w"] * 1e6, 4), round(p["l"] * 1e6, 4), int(p["ng"])))
        for port, net in zip((d, g, s, BODY), inst["nodes"]):
            if nets.setdefault(port, net) != net:
                raise SizesError(f"{cell}: port {port} would stand for both {nets[port]} and {net} of the core, "
                                 f"so {', '.join(names)} are not wired as the {spec['primitive']}'s devices")
    if len(sizes) != 1:
        raise SizesError(f"{cell}: {', '.join(names)} differ in size ({sorted(sizes)}); the primitive draws equal devices")
    if len(set(nets.values())) != len(nets):
        raise SizesError(f"{cell}: two ports of the {spec['primitive']} stand for one net of the core ({nets})")
    return sizes.pop(), nets


def _terminal_ma(state, core, name, net):
    key = core_key(core, name)
    if key not in state["terminals"]:
        raise SizesError(f"the core's operating state has no currents of {name}")
    return state["terminals"][key].get(net, 0.0) * 1e3


def port_ma(op, core, names, net):
    """The current (mA) that the named devices carry together into a net of the core, the larger of
    the LO crossover and the cycle mean."""
    return max(abs(sum(_terminal_ma(op["states"][state], core, name, net) for name in names))
               for state in coreop.STATES)


def resolve(table, core=None, op=None):
    """Every cell's spec with the core's sizes filled in (model, w_um, l_um, fingers) and, given
    the core's operating state, each current-carrying port's DC current in mA (i_ma)."""
    out = {}
    for cell, spec in table.items():
        spec = dict(spec)
        if spec["primitive"] in PRIMITIVES and "from_core" in spec:
            if core is None:
                raise SizesError(f"{cell} names the core's instances; give the core's netlist")
            (spec["model"], spec["w_um"], spec["l_um"], spec["fingers"]), nets = core_mos(cell, spec, core)
            check_mos(spec["w_um"], spec["l_um"], spec["fingers"])
            if op is not None:
                roles = PRIMITIVES[spec["primitive"]]["devices"]
                spec["i_ma"] = {port: port_ma(op, core, [name for name, role in zip(spec["from_core"], roles)
                                                         if port in role[1:]], nets[port])
                                for port in PRIMITIVES[spec["primitive"]]["currents"]}
        elif spec["primitive"] == "rload" and op is not None:
            design = passive_design(cell, spec, core)
            spec["i_ma"] = {net: port_ma(op, core, spec["from_core"], net) for net in design["ports"][:3]}
        out[cell] = spec
    for cell, spec in out.items():
        if spec["primitive"] in PRIMITIVES and "current_of" in spec and op is not None:
            source = out[spec["current_of"]]
            scale = spec["w_um"] / source["w_um"]
            spec["i_ma"] = {port: value * scale for port, value in source["i_ma"].items()}
    return out


def currents_text(i_ma):
    return ",".join(f"{port}={value:.6g}" for port, value in i_ma.items())


def dummy_size(spec):
    """The SPICE size of one row's two end dummies, each two fingers of the devices' finger width."""
    wf_nm = round(spec["w_um"] * 1000) // spec["fingers"]
    return f"w={um_str(DUMMY_FINGERS * wf_nm / 1000)} l={um_str(spec['l_um'])} ng={DUMMY_FINGERS} m=1"


def _devices(spec):
    prim = PRIMITIVES[spec["primitive"]]
    size = f"w={um_str(spec['w_um'])} l={um_str(spec['l_um'])} ng={spec['fingers']} m=1"
    lines = [f"{inst} {d} {g} {s} {BODY} {spec['model']} {size}" for inst, d, g, s in prim["devices"]]
    lines += [f"{inst} {net} {net} {net} {BODY} {spec['model']} {dummy_size(spec)}" for inst, net in prim["dummies"]]
    return lines


# THE CORE'S PASSIVES
def read_core(path=CORE_NETLIST):
    """The instances of the core's subcircuit."""
    cells = netlist.read_file(path)
    if CORE not in cells:
        raise SizesError(f"{path} has no subcircuit {CORE}")
    return cells[CORE]["instances"]


def core_instance(core, name):
    return core[core_key(core, name)]


def _kit_device(core, name, model, nodes):
    inst = core_instance(core, name)
    if inst["model"] != model or len(inst["nodes"]) != nodes:
        raise SizesError(f"the core's {name} is a {inst['model']} on {len(inst['nodes'])} nodes, not a {model}")
    p = inst["params"]
    for key in ("w", "l"):
        if not isinstance(p.get(key), float) or p[key] <= 0:
            raise SizesError(f"the core's {name} gives no size {key}")
    return inst


def passive_design(cell, spec, core):
    """What a passive test cell holds: its ports, its LVS devices and the value each capacitor or
    resistor was asked for (A, B, ... in ohm or fF), from the core's instances."""
    names = spec["from_core"]
    if spec["primitive"] == "rload":
        a, b = (_kit_device(core, n, "rppd", 3) for n in names)
        for n, inst in zip(names, (a, b)):
            if inst["params"].get("b", 0) != 0 or inst["params"].get("m", 1) != 1:
                raise SizesError(f"the core's {n} is bent or multiplied; the rload pair draws straight single strips")
        sizes = {(round(i["params"]["w"] * 1e6, 4), round(i["params"]["l"] * 1e6, 4)) for i in (a, b)}
        if len(sizes) != 1:
            raise SizesError(f"{cell}: {names[0]} and {names[1]} differ in size ({sorted(sizes)}); a matched pair is equal")
        w_um, l_um = sizes.pop()
        shared = set(a["nodes"][:2]) & set(b["nodes"][:2])
        if a["nodes"][2] != b["nodes"][2] or len(shared) != 1 or len(set(a["nodes"][:2] + b["nodes"][:2])) != 3:
            raise SizesError(f"{cell}: {names[0]} and {names[1]} must share exactly one end and their body")
        com = shared.pop()
        p = next(x for x in a["nodes"][:2] if x != com)
        n = next(x for x in b["nodes"][:2] if x != com)
        body = a["nodes"][2]
        r_ohm = passives.rppd_ohm(l_um, w_um)
        size = f"w={um_str(w_um)} l={um_str(passives.rppd_drawn_um(r_ohm, w_um))} b=0 m=1"
        return {"ports": [p, n, com, body],
                "lines": [f"XR_A {com} {p} {body} rppd {size}", f"XR_B {com} {n} {body} rppd {size}"],
                "asked": {"A": r_ohm, "B": r_ohm}}

    devices = [_kit_device(core, n, "cap_cmim", 2) for n in names]
    values = [passives.cmim_ff(d["params"]["w"] * 1e6, d["params"]["l"] * 1e6) * d["params"].get("m", 1)
              for d in devices]
    if max(values) - min(values) > 1e-6 * max(values):
        raise SizesError(f"{cell}: {', '.join(names)} are not equal ({', '.join(f'{v:.2f}' for v in values)} fF); "
                         "a common-centroid array holds equal capacitors")
    _, letters = two_rows(spec["pattern"])
    tops = [d["nodes"][0] for d in devices]
    bottoms = [d["nodes"][1] for d in devices]
    unique_bottoms = sorted(set(bottoms), key=bottoms.index)
    if len(set(tops)) != len(tops) or set(tops) & set(bottoms) or BODY in tops + bottoms:
        raise SizesError(f"{cell}: each capacitor needs a top plate of its own, apart from the bottoms and {BODY}")
    side = passives.cmim_unit_side_um(values[0] * 1e-3, spec["units"])
    lines = [f"XC_{c}{k} {t} {b} cap_cmim w={um_str(side)} l={um_str(side)} m=1"
             for c, t, b in zip(letters, tops, bottoms) for k in range(1, spec["units"] + 1)]
    return {"ports": tops + unique_bottoms + [BODY], "lines": lines, "asked": dict(zip(letters, values))}


def schematic(cell, table, core=None):
    """The LVS schematic of one test cell, as SPICE text; a cell of the core's instances needs the
    core's netlist."""
    table = resolve(table, core)
    spec = table[cell]
    if spec["primitive"] in PASSIVES:
        design = passive_design(cell, spec, core)
        source, cell_ports, body = "cells/sizes.toml and the core's netlist", design["ports"], design["lines"]
    else:
        parts = spec["cells"] if spec["primitive"] == ABUT else [cell]
        from_core = any("from_core" in table[p] for p in parts)
        source, cell_ports = "cells/sizes.toml" + (" and the core's netlist" if from_core else ""), ports(table, cell)
        body = [line for part in parts for line in _devices(table[part])]
    lines = [f"* {cell}: LVS schematic of the {spec['primitive']} test cell.",
             f"* Generated by necmix/testcells.py from {source}; do not edit.",
             f".subckt {cell} " + " ".join(cell_ports)] + body + [".ends"]
    return "\n".join(lines) + "\n"


def unit_copies(table, core):
    """Every passive test cell's LVS schematic under the name CELL_unit, for the benches that take
    the kit model's own value at the run's corner beside the cell's."""
    lines = ["* the passive test cells' LVS schematics as CELL_unit, generated by make netlists "
             "(python3 -m necmix.testcells --units); do not edit"]
    for cell, spec in table.items():
        if cell.endswith("_unit"):
            raise SizesError(f"{cell}: a cell's name may not end in _unit, which names the unit copies")
        if spec["primitive"] not in PASSIVES:
            continue
        text = schematic(cell, table, core).splitlines()
        start = next(i for i, line in enumerate(text) if line.startswith(f".subckt {cell} "))
        lines += [f".subckt {cell}_unit " + text[start][len(f".subckt {cell} "):]] + text[start + 1:]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write each primitive test cell's LVS schematic from cells/sizes.toml "
                                             "and the core's netlist.")
    ap.add_argument("--sizes", default="cells/sizes.toml")
    ap.add_argument("--out", default="build/cells")
    ap.add_argument("--core", default=CORE_NETLIST, help="the core's netlist, for the cells that name its instances")
    ap.add_argument("--list", action="store_true", help="print the cell names and write nothing")
    ap.add_argument("--ringed", action="store_true", help="print the names of the cells that declare a ring")
    ap.add_argument("--op", default=CORE_OP, help="the core's operating state, for --currents")
    ap.add_argument("--currents", action="store_true", help="print each cell's port currents (mA) and write nothing")
    ap.add_argument("--units", metavar="PATH", help="also write every passive cell's schematic as CELL_unit to PATH")
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    try:
        table = load(args.sizes)
        names = args.cells or list(table)
        unknown = [c for c in names if c not in table]
        if unknown:
            raise SizesError(f"{args.sizes} has no cell {', '.join(unknown)}")
    except (SizesError, ValueError) as e:
        print(f"testcells: {e}", file=sys.stderr)
        return 1
    if args.list:
        print(" ".join(names))
        return 0
    if args.ringed:
        print(" ".join(c for c in names if table[c]["primitive"] in RINGED))
        return 0
    try:
        core = read_core(args.core)
        if args.currents:
            resolved = resolve(table, core, coreop.read(args.op))
            for c in names:
                print(f"{c} {currents_text(resolved[c].get('i_ma', {}))}")
            return 0
        texts = {c: schematic(c, table, core) for c in names}
        unit_text = unit_copies(table, core) if args.units else None
    except (SizesError, ValueError) as e:
        print(f"testcells: {e}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    for c, text in texts.items():
        with open(os.path.join(args.out, f"{c}.spice"), "w") as fh:
            fh.write(text)
    print(f"testcells: wrote {len(names)} schematics to {args.out}")
    if unit_text is not None:
        os.makedirs(os.path.dirname(args.units) or ".", exist_ok=True)
        with open(args.units, "w") as fh:
            fh.write(unit_text)
        print(f"testcells: wrote the passive cells' unit copies to {args.units}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
