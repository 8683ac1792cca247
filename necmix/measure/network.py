import argparse
import math
import os
import re
import sys
from collections import deque
from dataclasses import dataclass, field

import numpy

from necmix.netlist import SUFFIX


# stricter than the schematic reader: no unit letters after the suffix
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class NetworkError(ValueError):
    """An extracted netlist, or a question put to it, that gives no figure."""


@dataclass(frozen=True)
class Element:
    name: str
    a: str
    b: str
    value: float  # ohm or farad


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Netlist:
    name: str
    ports: list
    resistors: list
    capacitors: list
    devices: list

    def nodes(self):
        found = set(self.ports)
        for e in self.resistors + self.capacitors:
            found.update((e.a, e.b))
        for dev in self.devices:
            found.update((dev.d, dev.g, dev.s, dev.b))
        return found

    def nets(self):
        return {net_of(node) for node in self.nodes()}


def net_of(node):
    """'out_p__label3xt0' -> 'out_p'; a port node is its own net."""
    return node.split("__", 1)[0]


# READING

def read(source):
    """A flat extracted subcircuit, from a path (str without a newline, or os.PathLike) or from text."""
    if isinstance(source, os.PathLike) or "\n" not in source:
        path = os.fspath(source)
        try:
            with open(path) as fh:
                text = fh.read()
        except OSError as e:
            raise NetworkError(f"cannot read {path}: {e.strerror}") from e
        return parse(text)
    return parse(source)


def _logical_lines(text):
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetworkError(f"line {count}: a continuation with nothing to continue: '{raw}'")
            start, joined = lines[-1]
            lines[-1] = (start, joined + " " + line[1:].strip())
        else:
            lines.append((count, line))
    return lines


def parse(text):
    name, ports, ended, closed = None, None, False, False
    resistors, capacitors, devices, names = [], [], [], set()

    for count, line in _logical_lines(text):
        def fail(reason):
            raise NetworkError(f"line {count}: {reason}: '{line}'")

        words = line.split()
        key = words[0].lower()
        if ended:
            fail("text after .end")
        if key == ".subckt":
            if name is not None:
                fail("a second subcircuit (a flat netlist has one)")
            if len(words) < 2 or any("=" in w for w in words):
                fail("cannot read this .subckt line")
            name, ports = words[1], words[2:]
        elif key == ".ends":
            if name is None or closed:
                fail(".ends without an open .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != name):
                fail(f".ends does not close {name}")
            closed = True
        elif key == ".end" and closed and len(words) == 1:
            ended = True
        elif name is None or closed:
            fail("outside the subcircuit")
        else:
            if key in names:
                fail("a second element of this name")
            names.add(key)
            letter = key[0]
            if letter in "rc":
                if len(words) != 4:
                    fail("an R or C line needs two nodes and a value")
                value = _value(words[3], fail)
                if letter == "r" and not value > 0:
                    fail("a resistance must be positive")
                if letter == "c" and value < 0:
                    fail("a capacitance must not be negative")
                element = Element(words[0], words[1], words[2], value)
                (resistors if letter == "r" else capacitors).append(element)
            elif letter in "xm":
                devices.append(_device(words, fail))
            else:
                fail("an element letter that is not R, C, X or M")

    if name is None:
        raise NetworkError("no .subckt in the netlist")
    if not closed:
        raise NetworkError(f"subcircuit {name} is never closed with .ends")
    return Netlist(name, ports, resistors, capacitors, devices)


def _value(text, fail):
    m = NUMBER.fullmatch(text)
    if not m:
        fail(f"'{text}' is not a number")
    value = float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        fail(f"'{text}' is not a finite number")
    return value


def _device(words, fail):
    plain = []
    for w in words[1:]:
        if "=" in w:
            break
        plain.append(w)
    if len(plain) != 5:
        fail("a device needs drain, gate, source and body nodes and a model")
    params = {}
    for w in words[1 + len(plain):]:
        key, sep, text = w.partition("=")
        if not sep or not key:
            fail(f"'{w}' is not a parameter")
        params[key.lower()] = _value(text, fail)
    d, g, s, b, model = plain
    return Device(words[0], d, g, s, b, model, params)


# NODAL SOLVE

BACKWARD_ERROR_LIMIT = 1e-9  # normwise, of the solved nodal equations


def node_voltages(netlist, pin, terminals):
    """Node voltages (V) of the pin's resistor network with 1 A shared equally among the terminal
    entries and the pin held at 0 V. Capacitors are open and devices absent."""
    terminals = list(terminals)
    if not terminals:
        raise NetworkError("no terminals")
    if pin not in netlist.ports:
        raise NetworkError(f"pin {pin} is not a port of {netlist.name}")
    known = netlist.nodes()
    for t in terminals:
        if t not in known:
            raise NetworkError(f"terminal {t} is not a node of {netlist.name}")

    # the pin's component
    neighbours = {}
    for r in netlist.resistors:
        neighbours.setdefault(r.a, []).append(r.b)
        neighbours.setdefault(r.b, []).append(r.a)
    component, queue = {pin}, deque([pin])
    while queue:
        for other in neighbours.get(queue.popleft(), []):
            if other not in component:
                component.add(other)
                queue.append(other)
    for t in terminals:
        if t not in component:
            raise NetworkError(f"terminal {t} is not joined to pin {pin} through resistors")

    # conductance matrix without the pin's row and column
    free = sorted(component - {pin})
    index = {node: k for k, node in enumerate(free)}
    matrix = numpy.zeros((len(free), len(free)))
    with numpy.errstate(over="ignore"):
        for r in netlist.resistors:
            if r.a not in component or r.a == r.b:
                continue
            g = 1.0 / r.value
            ends = [index[n] for n in (r.a, r.b) if n != pin]
            for k in ends:
                matrix[k, k] += g
            if len(ends) == 2:
                matrix[ends[0], ends[1]] -= g
                matrix[ends[1], ends[0]] -= g
    if not numpy.all(numpy.isfinite(matrix)):
        raise NetworkError(f"the conductances of pin {pin}'s network overflow")
    current = numpy.zeros(len(free))
    for t in terminals:
        if t != pin:
            current[index[t]] += 1.0 / len(terminals)

    volts = {pin: 0.0}
    if free:
        try:
            solution = numpy.linalg.solve(matrix, current)
        except numpy.linalg.LinAlgError as e:
            raise NetworkError(f"the network of pin {pin} cannot be solved: {e}") from e
        if not numpy.all(numpy.isfinite(solution)):
            raise NetworkError(f"the network of pin {pin} gives no finite voltages")
        # subnormal conductances (resistors near 1e308 ohm) solve to wrong voltages without an error
        residual = numpy.max(numpy.abs(matrix @ solution - current))
        norm = numpy.max(numpy.abs(matrix).sum(axis=1))
        scale = norm * numpy.max(numpy.abs(solution)) + numpy.max(current)
        if not residual <= BACKWARD_ERROR_LIMIT * scale:
            raise NetworkError(f"the network of pin {pin} solves with a residual of {residual:.3g} A"
                               f" against a scale of {scale:.3g} A")
        volts.update(zip(free, solution.tolist()))
    return volts


def resistance_to_pin(netlist, pin, terminals):
    """Mean terminal voltage per ampere (ohm) with equal currents into the terminal entries and
    the pin at 0 V; a node listed twice takes two shares."""
    terminals = list(terminals)
    volts = node_voltages(netlist, pin, terminals)
    return sum(volts[t] for t in terminals) / len(terminals)


# TERMINALS

def device_terminals(netlist, gate_net, terminal_net):
    """Per device gated from gate_net, its drain or source node on terminal_net."""
    found = []
    for dev in netlist.devices:
        if net_of(dev.g) != gate_net:
            continue
        ends = [n for n in (dev.d, dev.s) if net_of(n) == terminal_net]
        if len(ends) == 2:
            raise NetworkError(f"device {dev.name} has both drain and source on {terminal_net}")
        found += ends
    if not found:
        raise NetworkError(f"no device gated from {gate_net} has a drain or source on {terminal_net}")
    return found


def gate_terminals(netlist, gate_net, other_net=None):
    """Gate nodes of the devices gated from gate_net, optionally only those with a drain or source
    on other_net."""
    found = [dev.g for dev in netlist.devices
             if net_of(dev.g) == gate_net
             and (other_net is None or other_net in (net_of(dev.d), net_of(dev.s)))]
    if not found:
        where = "" if other_net is None else f" with a drain or source on {other_net}"
        raise NetworkError(f"no device gated from {gate_net}{where}")
    return found


# CAPACITANCE

def coupling(netlist, net_x, net_y):
    """Total capacitance (F) of the C elements between net_x and net_y; 0.0 when they share none."""
    nets = netlist.nets()
    for net in (net_x, net_y):
        if net not in nets:
            raise NetworkError(f"net {net} does not appear in {netlist.name}")
    if net_x == net_y:
        raise NetworkError(f"coupling of net {net_x} with itself")
    return sum(c.value for c in netlist.capacitors if {net_of(c.a), net_of(c.b)} == {net_x, net_y})


def ground_capacitance(netlist, net, ground="vss"):
    return coupling(netlist, net, ground)


# COMMAND LINE

QUERIES = """queries (each prints 'NAME = value'):
  r:NAME:PIN:GATE               resistance (ohm) from port PIN to the PIN-side drain or
                                source of every device gated from net GATE
  rg:NAME:GATE_PIN:GATE:OTHER   resistance (ohm) from port GATE_PIN to the gates of the
                                devices gated from GATE that have a drain or source on OTHER
  c:NAME:NETX:NETY              coupling capacitance (fF) between nets NETX and NETY

Resistances inject equal currents at every terminal, one share per device finger, with the
pin at 0 V and capacitors open, and report the mean terminal voltage per ampere. Any error
prints its reason on stderr, prints no figure and exits non-zero.
example: r:r_out_p_lo_p:out_p:lo_p"""


def query(netlist, text):
    kind, *fields = text.split(":")
    if kind == "r" and len(fields) == 3:
        name, pin, gate = fields
        value = resistance_to_pin(netlist, pin, device_terminals(netlist, gate, net_of(pin)))
    elif kind == "rg" and len(fields) == 4:
        name, pin, gate, other = fields
        value = resistance_to_pin(netlist, pin, gate_terminals(netlist, gate, other))
    elif kind == "c" and len(fields) == 3:
        name, net_x, net_y = fields
        value = coupling(netlist, net_x, net_y) * 1e15
    else:
        raise NetworkError(f"cannot read query '{text}'")
    if not name:
        raise NetworkError(f"query '{text}' has no name")
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m necmix.measure.network",
        description="Figures of a flat extracted netlist by nodal solve.",
        epilog=QUERIES, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file", help="extracted SPICE netlist (one flat .subckt)")
    parser.add_argument("queries", nargs="+", metavar="QUERY")
    args = parser.parse_args(argv)

    try:
        netlist = read(os.path.abspath(args.file))
        results = {}
        for text in args.queries:
            name, value = query(netlist, text)
            if name in results:
                raise NetworkError(f"two queries named {name}")
            results[name] = value
    except NetworkError as e:
        print(f"network: {e}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
