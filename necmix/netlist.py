import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNITS = ("", "m", "f", "h", "v", "a", "s", "ohm", "hz")  # after the scale, as in 0.13um
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?([a-z]*)$")


class NetlistError(ValueError):
    """A netlist that a recipe cannot read."""


def number(text):
    """'64u' -> 6.4e-05, '0.13u' -> 1.3e-07, '2' -> 2.0 (SPICE suffixes, case-insensitive)."""
    m = _NUM.match(str(text).strip().lower())
    if not m:
        raise NetlistError(f"'{text}' is not a SPICE number")
    if m.group(3) not in UNITS:
        raise NetlistError(f"'{text}' is not a SPICE number")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def _lines(text):
    """Physical lines joined at '+' continuations, comments and blanks dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError(f"a continuation with nothing to continue: '{raw}'")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read(text):
    """{subckt: {'ports': [...], 'instances': {name: {'nodes', 'model', 'params'}}}}"""
    cells, current = {}, None
    for line in _lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            if len(words) < 2:
                raise NetlistError(f"a .subckt with no name: '{line}'")
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            cells[current] = {"ports": ports, "instances": {}}
        elif key == ".ends":
            if current is None:
                raise NetlistError("an .ends with no open subcircuit")
            current = None
        elif key.startswith("."):
            continue  # .param, .include, .end and the like carry no instance
        elif current is None:
            continue  # top-level lines of a deck are not a cell's
        else:
            cells[current]["instances"][words[0]] = _instance(line, words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed with .ends")
    return cells


def _instance(line, words):
    if words[0][0].lower() not in "xmrc":
        raise NetlistError(f"cannot read this instance: '{line}'")
    plain = [w for w in words[1:] if "=" not in w]
    params = {}
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            if v[:1] in ("{", "'"):
                params[k.lower()] = v  # an expression, left to the simulator
                continue
            try:
                params[k.lower()] = number(v)
            except NetlistError:
                raise NetlistError(f"{k}={v!r} is not a number in '{line}'") from None
    if len(plain) < 2:
        raise NetlistError(f"an instance with no model or nodes: '{line}'")
    return {"nodes": plain[:-1], "model": plain[-1], "params": params}


def read_file(path):
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as e:
        raise NetlistError(f"cannot read netlist {path}: {e.strerror}") from e
    cells = read(text)
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return cells
