import argparse
import math
import os
import re
import sys

from necmix import testcells
from necmix.measure.conv import default_file, report

# bench -> (primitive, prefix of the deck's names, unit, scale from the deck's SI value)
BENCHES = {"rload": ("rload", "r", "ohm", 1.0), "cap": ("capmim", "c", "ff", 1e15)}
# the deck's name of a value's unit copy (the kit devices at the cell's sizes) ends in this
UNIT = "_unit"
AGAINST = ("asked", "model")
_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")


class ValuesError(ValueError):
    """A values file or a test cell table that gives no figure."""


def read_values(path):
    """'name = value' lines that ngspice's print writes; every other line is refused."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as e:
        raise ValuesError(f"cannot read {path}: {e.strerror}") from e
    values = {}
    for count, line in enumerate(lines, 1):
        if not line.strip():
            continue
        m = _LINE.match(line.strip())
        try:
            value = float(m.group(2)) if m else math.nan
        except ValueError:
            value = math.nan
        if not m or not math.isfinite(value):
            raise ValuesError(f"{path} line {count}: not a 'name = number' line: '{line.strip()}'")
        if m.group(1) in values:
            raise ValuesError(f"{path} line {count}: {m.group(1)} is given twice")
        values[m.group(1)] = value
    if not values:
        raise ValuesError(f"{path} holds no value")
    return values


def asked_values(bench, table, core):
    """{deck name: value asked for, in the bench's unit} for every cell of the bench's primitive."""
    primitive, prefix, _, _ = BENCHES[bench]
    asked = {}
    for cell, spec in table.items():
        if spec.get("primitive") != primitive:
            continue
        for letter, value in testcells.passive_design(cell, spec, core)["asked"].items():
            asked[f"{prefix}_{cell}_{letter.lower()}"] = value
    if not asked:
        raise ValuesError(f"the table has no {primitive} cell for the {bench} bench")
    return asked


def split_units(measured):
    """(the cells' values, the unit copies' values), each under the cell's deck name."""
    cells = {name: value for name, value in measured.items() if not name.endswith(UNIT)}
    units = {name[:-len(UNIT)]: value for name, value in measured.items() if name.endswith(UNIT)}
    return cells, units


def unit_values(units, asked, scale=1.0):
    """Each unit copy's value in the bench's unit, under its cell's deck name; a missing, extra or
    non-positive one is refused."""
    missing = sorted(f"{name}{UNIT}" for name in set(asked) - set(units))
    extra = sorted(f"{name}{UNIT}" for name in set(units) - set(asked))
    if missing or extra:
        raise ValuesError(f"the run gives no unit copy's value for {missing}" if missing else
                          f"the run gives unit copies' values that no test cell asks for: {extra}")
    out = {}
    for name in asked:
        value = units[name] * scale
        if not value > 0:
            raise ValuesError(f"{name}{UNIT} is {value:g}: a value must be positive")
        out[name] = value
    return out


def errors_pct(measured, asked, scale=1.0):
    """Each value's error against the value asked for (or against its unit copy's), in percent;
    a missing, extra or non-positive value is refused."""
    missing = sorted(set(asked) - set(measured))
    extra = sorted(set(measured) - set(asked))
    if missing or extra:
        raise ValuesError(f"the run gives no value for {missing}" if missing else
                          f"the run gives values that no test cell asks for: {extra}")
    out = {}
    for name, want in asked.items():
        got = measured[name] * scale
        if not got > 0 or not want > 0:
            raise ValuesError(f"{name} is {got:g} against {want:g}: a value must be positive")
        out[name] = 100.0 * (got - want) / want
    return out


def worst(errors):
    """(name, error) of the largest magnitude; a tie goes to the first name in order."""
    if not errors:
        raise ValuesError("no error to pick the worst of")
    return max(sorted(errors.items()), key=lambda item: abs(item[1]))


def figures(bench, path, sizes=os.path.join("cells", "sizes.toml"), core=testcells.CORE_NETLIST, against="asked"):
    """Every value, the value asked for, the unit copy's value and both errors; value_error_abs_pct is
    the worse error against the values asked for, or against the unit copies with against="model"."""
    if against not in AGAINST:
        raise ValuesError(f"against is one of {AGAINST}, not {against!r}")
    _, _, unit, scale = BENCHES[bench]
    asked = asked_values(bench, testcells.load(sizes), testcells.read_core(core))
    measured, units = split_units(read_values(path))
    errors = errors_pct(measured, asked, scale)
    model = unit_values(units, asked, scale)
    model_errors = errors_pct(measured, model, scale)
    out = {}
    for name in asked:
        out[f"{name}_{unit}"] = measured[name] * scale
        out[f"{name}_asked_{unit}"] = asked[name]
        out[f"{name}_error_pct"] = errors[name]
        out[f"{name}{UNIT}_{unit}"] = model[name]
        out[f"{name}_model_error_pct"] = model_errors[name]
    model_worst = abs(worst(model_errors)[1])
    out["value_error_abs_pct"] = model_worst if against == "model" else abs(worst(errors)[1])
    out["model_error_abs_pct"] = model_worst
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m necmix.measure.values",
                                 description="Each passive's value from the rload or cap bench against the value "
                                             "asked for and against its unit copy, the kit model's own value in the "
                                             "same run.")
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("file", nargs="?", help="the deck's values (default $SIGNOFF_DIR/BENCH.txt)")
    ap.add_argument("--sizes", default=os.path.join("cells", "sizes.toml"))
    ap.add_argument("--core", default=testcells.CORE_NETLIST)
    ap.add_argument("--against", choices=AGAINST, default="asked",
                    help="what value_error_abs_pct is taken against (default: the values asked for)")
    args = ap.parse_args(argv)

    def run():
        return figures(args.bench, args.file or default_file(f"{args.bench}.txt"), args.sizes, args.core,
                       args.against)

    return report("values", run, errors=(ValueError,))


if __name__ == "__main__":
    sys.exit(main())
