import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib

from necmix.measure.values import ValuesError, read_values
from necmix.sizing.conditions import CROSSINGS, GAIN_ROW_DB
from necmix.sizing.report import run_label

CONFIG = os.path.join("signoff", "crossings.toml")
PENDING = os.path.join("signoff", "pending")
LOSS_FILE = os.path.join("doc", "sizing_loss.csv")
OUT = os.path.join("build", "crossings")
BLOCK_BENCHES = ("conv",)
CELL_BENCHES = ("dp",)
# signoff refuses a supply corner for a deck that never uses {vdd}, and the locked rows cannot say
# why, so the passives run at a supply crossing's process and temperature at the nominal supply
PASSIVE_BENCHES = ("rload", "cap")
BLOCK = "qmixer"
GAIN_ROWS = ("conversion_gain_i", "conversion_gain_q")
_FIGURES = re.compile(r"^([a-z]\w*) ([a-z]\w*(?: temp=\S+)?): (.+)$")
_PAIR = re.compile(r"^([a-z]\w*)=(\S+)$")
_NAMED = re.compile(r"^([a-z]\w*)\s*=\s*(\S+)$")
# the other lines that signoff sim prints
_KNOWN = (re.compile(r"^row \w+, "), re.compile(r"^Not a sign-off\. "))


class CrossingsError(ValueError):
    """A configuration, a run or a file that gives no crossing figure."""


# CONFIGURATION

def _load(path):
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except OSError as e:
        raise CrossingsError(f"cannot read {path}: {e.strerror}") from e
    except tomllib.TOMLDecodeError as e:
        raise CrossingsError(f"{path} is not TOML: {e}") from e


def check_corners(config, path=CONFIG):
    """The configuration's own corners against the six crossings: name, process, temperature,
    supply and the passives' corners. A missing, extra or differing one is refused by name."""
    corners = config.get("corner", [])
    names = [c.get("name") for c in corners]
    wanted = {c.name: c for c in CROSSINGS}
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise CrossingsError(f"{path} names the crossing {', '.join(twice)} twice")
    missing = [n for n in wanted if n not in names]
    extra = [str(n) for n in names if n not in wanted]
    if missing or extra:
        parts = []
        if missing:
            parts.append(f"lacks the crossing {', '.join(missing)}")
        if extra:
            parts.append(f"has {', '.join(extra)}, which is not a crossing")
        raise CrossingsError(f"{path} " + " and ".join(parts))
    for corner in corners:
        want = wanted[corner["name"]]
        for key, value in (("process", want.process), ("temp", want.temp), ("vdd", want.vdd)):
            got = corner.get(key)
            same = got == value if key == "process" else isinstance(got, (int, float)) and math.isclose(got, value)
            if not same:
                raise CrossingsError(f"{path}: crossing {want.name} has {key} {got!r}, not {value:g}"
                                     if key != "process" else
                                     f"{path}: crossing {want.name} has process {got!r}, not {value!r}")
        for key, value in (("res", want.res), ("cap", want.cap)):
            got = corner.get(key, "typ")
            if got != value:
                raise CrossingsError(f"{path}: crossing {want.name} has {key} {got!r}, not {value!r}")
    return [c.name for c in CROSSINGS]


def rows(config, root="."):
    """{figure: [row, ...]} of the rows that the included limits files hold, samples left out
    (make crossings runs none)."""
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    found = {}
    for name in includes:
        for row in _load(os.path.join(root, name)).get("spec", []):
            if row.get("samples") or row.get("stretch"):
                continue
            found.setdefault(row["figure"], []).append(row)
    if not found:
        raise CrossingsError("the crossings configuration includes no rows")
    return found


# SIGNOFF'S OUTPUT

def parse(text, benches, corners):
    """{(bench, crossing): {figure: value}} from signoff sim's output, where corners maps each printed
    corner (a name, or a name and 'temp=T') to its crossing; every bench must print at every corner,
    and a line of no known form is refused."""
    corners = corners if isinstance(corners, dict) else {c: c for c in corners}
    found = {}
    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or any(k.match(line) for k in _KNOWN):
            continue
        m = _FIGURES.match(line)
        if not m or m.group(1) not in benches or m.group(2) not in corners:
            raise CrossingsError(f"line {count} of signoff's output is not a figure line of a crossing: '{line}'")
        figures = {}
        # signoff shortens a long line to its first figures
        pairs = re.sub(r" and \d+ more$", "", m.group(3)).split(", ")
        for pair in pairs:
            p = _PAIR.match(pair)
            try:
                value = float(p.group(2)) if p else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CrossingsError(f"line {count}: cannot read '{pair}'")
            figures[p.group(1)] = value
        key = (m.group(1), corners[m.group(2)])
        if key in found:
            raise CrossingsError(f"line {count}: {key[0]} at {key[1]} is printed twice")
        found[key] = figures
    missing = [f"{b} at {c}" for b in benches for c in corners.values() if (b, c) not in found]
    if missing:
        raise CrossingsError(f"signoff printed no figures for {', '.join(missing)}")
    return found


def folder_of(where):
    """The run folder that signoff sim names after a printed corner."""
    return where.replace(" temp=", "_temp_")


def run_figures(folder):
    """Every figure of one run: its post script's 'name = number' lines, every one of which must read,
    or else the 'name = number' lines among ngspice's own in the deck's log."""
    post, log = os.path.join(folder, "post.log"), os.path.join(folder, "run.log")
    if os.path.isfile(post):
        try:
            return read_values(post)
        except ValuesError as e:
            raise CrossingsError(str(e)) from e
    try:
        with open(log) as fh:
            lines = fh.read().splitlines()
    except OSError as e:
        raise CrossingsError(f"cannot read the run's figures {log}: {e.strerror}") from e
    figures = {}
    for line in lines:
        m = _NAMED.match(line.strip())
        try:
            value = float(m.group(2)) if m else math.nan
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            figures[m.group(1)] = value
    if not figures:
        raise CrossingsError(f"{log} holds no figure")
    return figures


def collect(printed, out_dir, names):
    """Each run's figures from its folder, each held to what signoff printed for it (5 digits)."""
    where = {crossing: printed_corner for printed_corner, crossing in names.items()}
    found = {}
    for (bench, crossing), shown in printed.items():
        figures = run_figures(os.path.join(out_dir, "spec", bench, folder_of(where[crossing])))
        for name, value in shown.items():
            if name not in figures or not math.isclose(figures[name], value, rel_tol=1e-4, abs_tol=1e-12):
                raise CrossingsError(f"{bench} at {crossing}: signoff printed {name}={value:g}, its run folder "
                                     f"holds {figures.get(name)}")
        found[(bench, crossing)] = figures
    return found


def read_loss(path=LOSS_FILE):
    """{crossing: predicted layout loss (dB)} from the sizing run's file."""
    try:
        with open(path) as fh:
            lines = [line for line in fh if not line.startswith("#")]
    except OSError as e:
        raise CrossingsError(f"cannot read the predicted layout loss {path}: {e.strerror} (make sizing)") from e
    loss = {}
    for row in csv.DictReader(lines):
        try:
            value = float(row["loss_db"])
        except (KeyError, TypeError, ValueError):
            raise CrossingsError(f"{path}: cannot read the loss of {row.get('crossing')!r}") from None
        if not math.isfinite(value):
            raise CrossingsError(f"{path}: the loss of {row.get('crossing')!r} is not a number")
        loss[row.get("crossing")] = value
    missing = [c.name for c in CROSSINGS if c.name not in loss]
    if missing:
        raise CrossingsError(f"{path} holds no predicted loss for {', '.join(missing)}")
    return loss


# TABLE

def judge(value, row):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f">= {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def table(figures, row_index, loss, schematic_cells):
    """One line a figure: (crossing, cell, figure, value, row, limit, verdict). On the block's
    schematic each gain row is also held to 8 dB plus the layout loss predicted there."""
    cells = {r["figure"].split(".")[0]: r["cell"] for rs in row_index.values() for r in rs if "cell" in r}
    lines = []
    for crossing in [c.name for c in CROSSINGS]:
        order = BLOCK_BENCHES + CELL_BENCHES + PASSIVE_BENCHES
        for (bench, corner), printed in sorted(figures.items(), key=lambda item: (
                order.index(item[0][0]) if item[0][0] in order else len(order), item[0][0])):
            if corner != crossing:
                continue
            for name, value in printed.items():
                row_list = row_index.get(f"{bench}.{name}", [])
                if not row_list:
                    lines.append((crossing, cells.get(bench, bench), name, value, "", "", ""))
                for row in row_list:
                    verdict = "met" if judge(value, row) else "MISS"
                    cell = row.get("cell", cells.get(bench, bench))
                    lines.append((crossing, cell, name, value, row["name"], limit_text(row), verdict))
                    if row["name"] in GAIN_ROWS and cell in schematic_cells:
                        target = GAIN_ROW_DB + loss[crossing]
                        lines.append((crossing, cell, name, value, f"{row['name']} on the schematic",
                                      f">= {target:.2f} (8 dB + predicted loss {loss[crossing]:.2f} dB)",
                                      "met" if value >= target else "MISS"))
    return lines


def pending_keys(path=PENDING):
    try:
        with open(path) as fh:
            return {line.split()[0] for line in fh if line.strip() and not line.startswith("#")}
    except OSError as e:
        raise CrossingsError(f"cannot read {path}: {e.strerror}") from e


def listed(cell, crossing, keys):
    return f"necmix:crossings:{cell}:{crossing}" in keys or f"necmix:crossings:{cell}" in keys


NOTE = ("The rload and cap benches have no supply, so at a supply crossing they run at its process and "
        "temperature at the nominal 1.2 V.")


def markdown(lines, keys, runs):
    out = [f"From {runs} (make crossings). {NOTE}", "",
           "| crossing | cell | figure | value | row | limit | verdict |", "|---|---|---|---|---|---|---|"]
    for crossing, cell, name, value, row, limit, verdict in lines:
        if verdict == "MISS":
            verdict += " (listed)" if listed(cell, crossing, keys) else " (not in signoff/pending)"
        out.append(f"| {crossing} | {cell} | {name} | {value:.5g} | {row} | {limit} | {verdict} |")
    return "\n".join(out) + "\n"


# RUN

def runs():
    """Each signoff sim of make crossings: (folder, benches, corners, --at, schematic, {printed corner:
    crossing})."""
    every = [c.name for c in CROSSINGS]
    supply = [c for c in CROSSINGS if c.res == "typ" and c.cap == "typ"]
    processes = sorted({c.process for c in supply})
    temps = sorted({c.temp for c in supply})
    swept = {f"{p} temp={float(t)}": None for p in processes for t in temps}
    for c in supply:
        swept[f"{c.process} temp={float(c.temp)}"] = c.name
    if None in swept.values():
        raise CrossingsError("the supply crossings' processes and temperatures make combinations that are no crossing")
    passive = [c.name for c in CROSSINGS if c not in supply]
    return [("qmixer", BLOCK_BENCHES, every, None, True, {n: n for n in every}),
            ("cells", CELL_BENCHES, every, None, False, {n: n for n in every}),
            ("passives_at_temperature", PASSIVE_BENCHES, processes, "temp=" + ",".join(f"{t:g}" for t in temps),
             False, swept),
            ("passives", PASSIVE_BENCHES, passive, None, False, {n: n for n in passive})]


def simulate(name, benches, corners, at, schematic, names, jobs, out_dir, config=CONFIG):
    command = ["signoff", "sim", "-j", str(jobs), "--out", os.path.join(out_dir, name), config, *benches,
               "--corner", ",".join(corners)]
    if at:
        command += ["--at", at]
    if schematic:
        command += ["--schematic", "--samples", "0"]
    try:
        proc = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as e:
        raise CrossingsError("signoff is not on the PATH") from e
    with open(os.path.join(out_dir, f"{name}.log"), "w") as fh:
        fh.write(" ".join(command) + "\n" + proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-5:]
        raise CrossingsError(f"signoff sim of {' '.join(benches)} exited {proc.returncode}: " + " | ".join(tail))
    return collect(parse(proc.stdout, benches, names), os.path.join(out_dir, name), names)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m necmix.crossings",
                                 description="The block's schematic and the primitive test cells at the six "
                                             "crossings, one table.")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out", default=OUT)
    args = ap.parse_args(argv)
    start = time.monotonic()
    label = run_label("the crossings run")
    try:
        config = _load(CONFIG)
        check_corners(config)
        row_index = rows(config)
        loss = read_loss()
        keys = pending_keys()
        os.makedirs(args.out, exist_ok=True)
        figures = {}
        for run in runs():
            figures.update(simulate(*run, args.jobs, args.out))
    except CrossingsError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    lines = table(figures, row_index, loss, {BLOCK})
    text = markdown(lines, keys, label)
    path = os.path.join(args.out, "table.md")
    with open(path, "w") as fh:
        fh.write(text)
    print(text, end="")
    misses = [line for line in lines if line[6] == "MISS"]
    unlisted = [line for line in misses if not listed(line[1], line[0], keys)]
    print(f"crossings: {len(lines)} figures, {len(misses)} misses ({len(unlisted)} not in signoff/pending); "
          f"table in {path}; {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
