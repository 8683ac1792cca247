import argparse
import ast
import math
import operator
import os
import re
import sys

from necmix.drive import KEYS, DriveError, read_drive

FIXED = {"simpath": ".", "N": "0"}  # one run a folder
SIGNOFF_SUPPLIES = ("corner", "temperature", "PDK_ROOT", "PDK", "DUT_path")
FROM_ENVIRONMENT = ("PDK_ROOT", "PDK")
KIT = "ihp-sg13g2"
FORMS = ("signoff", "ngspice")
DIGITS = 10

TOKEN = re.compile(r"CACE\{([^{}\[\]]*)\}")
LEFTOVER = re.compile(r"CACE\s*[{\[]", re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
ABSOLUTE = re.compile(r"(^|[\s:=])/[^\s/]")
SIGNOFF_OWN = re.compile(r"^\s*\.(lib|include|inc|temp)\b|^\s*\.param\s+vdd\b", re.IGNORECASE)
VDD = "vdd"

ARITHMETIC = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow}
SIGNS = {ast.USub: operator.neg, ast.UAdd: operator.pos}


class DeckError(ValueError):
    """A testbench netlist, drive file or setting that cannot make a deck."""


def load_drive(path):
    """The declared drive's values as deck text, with the drive's own checks (pins within the rails)."""
    try:
        drive = read_drive(path)
    except DriveError as e:
        raise DeckError(str(e)) from e
    return {k: repr(getattr(drive, k)) for k in KEYS}


def parse_sets(pairs):
    out = {}
    for pair in pairs:
        name, sep, value = pair.partition("=")
        name = name.strip()
        if not sep or not NAME.match(name) or not value.strip():
            raise DeckError(f"--set takes name=value, not '{pair}'")
        out[name] = value.strip()
    return out


def split_token(body):
    """'p_rf_dbm=-30' -> ('p_rf_dbm', '-30'); 'vdd' -> ('vdd', None)."""
    name, sep, default = body.partition("=")
    name = name.strip()
    if not NAME.match(name):
        raise DeckError(f"cannot read the token CACE{{{body}}}")
    return name, (default.strip() if sep else None)


def token_names(line):
    return {split_token(m.group(1))[0] for m in TOKEN.finditer(line)}


def expressions(line):
    """(start, end, inner text) of every CACE[...] of a line, brackets matched."""
    out, i = [], 0
    while True:
        start = line.find("CACE[", i)
        if start < 0:
            return out
        depth, j = 0, start + 4
        while j < len(line):
            if line[j] == "[":
                depth += 1
            elif line[j] == "]":
                depth -= 1
                if depth == 0:
                    break
            j += 1
        if depth:
            raise DeckError(f"a CACE[ with no closing bracket: '{line.strip()}'")
        out.append((start, j + 1, line[start + 5:j]))
        i = j + 1


def evaluate(node, expr, vdd_value, allow_pow):
    """The number of an arithmetic tree; vdd is a name only where vdd_value is given."""
    if isinstance(node, ast.Expression):
        return evaluate(node.body, expr, vdd_value, allow_pow)
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id == VDD and vdd_value is not None:
        return vdd_value
    if isinstance(node, ast.UnaryOp) and type(node.op) in SIGNS:
        return SIGNS[type(node.op)](evaluate(node.operand, expr, vdd_value, allow_pow))
    if isinstance(node, ast.BinOp) and type(node.op) in ARITHMETIC:
        if isinstance(node.op, ast.Pow) and not allow_pow:
            raise DeckError(f"CACE[{expr}]: an expression of vdd takes only + - * / and parentheses, not **")
        left = evaluate(node.left, expr, vdd_value, allow_pow)
        right = evaluate(node.right, expr, vdd_value, allow_pow)
        try:
            return ARITHMETIC[type(node.op)](left, right)
        except (ZeroDivisionError, OverflowError) as e:
            raise DeckError(f"CACE[{expr}]: {e}") from e
    if isinstance(node, ast.Name):
        raise DeckError(f"CACE[{expr}]: the name '{node.id}' has no value")
    raise DeckError(f"CACE[{expr}]: only numbers, vdd, + - * / ** and parentheses are taken")


def bare(value):
    """A token's value inside an expression: a plain non-negative number as it is, else in parentheses."""
    try:
        plain = float(value) >= 0 and not value.lstrip().startswith(("+", "-"))
    except ValueError:
        plain = False
    return value if plain else f"({value})"


def number(value):
    if isinstance(value, complex) or not math.isfinite(value):
        raise DeckError(f"an expression gives {value}, not a number")
    return format(value, f".{DIGITS}g")


class Substitution:
    def __init__(self, form, drive, sets, environ):
        if form not in FORMS:
            raise DeckError(f"unknown form '{form}'; the forms are {', '.join(FORMS)}")
        refused = sorted(set(sets) & (set(drive) | set(FIXED)))
        if refused:
            raise DeckError(f"--set {', '.join(refused)}: drive levels come from the drive file and "
                            f"simpath and N are fixed")
        if form == "signoff":
            refused = sorted(set(sets) & (set(SIGNOFF_SUPPLIES) | {VDD}))
            if refused:
                raise DeckError(f"--set {', '.join(refused)}: signoff supplies these in the signoff form")
        self.form = form
        self.values = dict(drive)
        self.values.update(FIXED)
        if form == "ngspice":
            for name in FROM_ENVIRONMENT:
                if environ.get(name):
                    self.values[name] = environ[name]
            # the machine's default kit is another one, and its paths would only fail later in ngspice
            if self.values.get("PDK", KIT) != KIT:
                raise DeckError(f"PDK is {self.values['PDK']}, not the project's kit {KIT} (set PDK={KIT})")
        self.values.update(sets)
        self.used = set()

    def value(self, body):
        name, default = split_token(body)
        self.used.add(name)
        if name == VDD and self.form == "signoff":
            return None
        if name in self.values:
            return self.values[name]
        if default:
            return default
        raise DeckError(f"the token CACE{{{name}}} has no value (give --set {name}=VALUE)")

    def plain(self, text):
        def one(m):
            value = self.value(m.group(1))
            return "{" + VDD + "}" if value is None else value
        return TOKEN.sub(one, text)

    def expression(self, inner):
        has_vdd = False

        def one(m):
            nonlocal has_vdd
            value = self.value(m.group(1))
            if split_token(m.group(1))[0] == VDD:
                has_vdd = True
            return VDD if value is None else bare(value)
        expr = TOKEN.sub(one, inner).strip()
        try:
            tree = ast.parse(expr, mode="eval")
        except SyntaxError as e:
            raise DeckError(f"CACE[{inner}] is not an expression: {e.msg}") from e
        symbolic = has_vdd and self.form == "signoff"
        value = evaluate(tree, inner, 1.0 if symbolic else None, allow_pow=not has_vdd)
        if symbolic:
            return "{" + re.sub(r"\s+", "", expr) + "}"
        return number(value)

    def line(self, text):
        out, last = [], 0
        for start, end, inner in expressions(text):
            out.append(self.plain(text[last:start]))
            out.append(self.expression(inner))
            last = end
        out.append(self.plain(text[last:]))
        return "".join(out)


def joined(text):
    """Physical lines with xschem's '+' continuations joined on."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def bench_name(lines):
    for line in lines:
        m = re.match(r"^\*\*\s*sch_path:\s*(\S+)", line)
        if m:
            testbench = os.path.splitext(os.path.basename(m.group(1)))[0]
            if not testbench.startswith("tb_") or len(testbench) == 3:
                raise DeckError(f"the schematic {testbench} is not a testbench (tb_NAME)")
            return testbench
    raise DeckError("no '** sch_path:' line: not a testbench netlist that xschem wrote")


def write_deck(text, form, drive, sets, environ=None):
    """The deck of one form from xschem's netlist of a testbench."""
    environ = os.environ if environ is None else environ
    lines = joined(text)
    testbench = bench_name(lines)
    subst = Substitution(form, drive, sets, environ)

    body = []
    for line in lines:
        stripped = line.strip()
        comment = stripped.startswith("*")
        if "IS MISSING" in stripped:
            raise DeckError(f"xschem found no symbol for an instance of {testbench}: '{stripped}'")
        if comment and (ABSOLUTE.search(stripped) or stripped.lower().startswith("** sch_path")):
            continue
        if not comment and stripped.lower().startswith(".subckt"):
            raise DeckError(f"{testbench} writes the body of subcircuit {' '.join(stripped.split()[1:2])}; "
                            "the device under test must come from CACE{DUT_path} (a primitive symbol)")
        if form == "signoff" and token_names(line) & set(SIGNOFF_SUPPLIES):
            continue
        body.append(subst.line(line))

    unused = sorted(set(sets) - subst.used)
    if unused:
        raise DeckError(f"--set {', '.join(unused)}: no such token in {testbench}")
    for line in body:
        if LEFTOVER.search(line):
            raise DeckError(f"a CACE token is left in the deck: '{line.strip()}'")
        if form == "signoff" and SIGNOFF_OWN.search(line):
            raise DeckError(f"signoff supplies models, temperature, vdd and cells, so the signoff form "
                            f"may not hold '{line.strip()}'")
    bench = testbench[3:]
    title = (f"* {bench} bench of qmixer, written by python3 -m necmix.decks from xschem/{testbench}.sch; "
             "do not edit")
    return "\n".join([title] + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m necmix.decks")
    parser.add_argument("--form", required=True, choices=FORMS)
    parser.add_argument("--drive", required=True)
    parser.add_argument("--set", action="append", default=[], dest="sets", metavar="NAME=VALUE")
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        drive = load_drive(args.drive)
        sets = parse_sets(args.sets)
        try:
            with open(args.netlist) as fh:
                text = fh.read()
        except OSError as e:
            raise DeckError(f"cannot read {args.netlist}: {e.strerror}") from e
        deck = write_deck(text, args.form, drive, sets)
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        partial = args.out + ".partial"
        with open(partial, "w") as fh:
            fh.write(deck)
        os.replace(partial, args.out)
    except (DeckError, OSError) as e:
        # a stale deck from an earlier run must not stand in for this one
        if os.path.exists(args.out):
            os.remove(args.out)
        print(f"necmix.decks: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
