# necmix

Analog layout primitives for IHP SG13G2, written as short KLayout Python (klayout.db under
`klayout -zz`) on the kit's SG13_dev PCells, and the proof that they work: a 2.4 GHz
quadrature down-mixer whose two Gilbert cells share one transconductor pair, laid out whole
from those primitives and signed off after parasitic extraction over corners and mismatch.
It is for RF designers building 2.4 GHz receivers on SG13G2 at 1.2 V.

## Set-up and the two commands

On a fresh machine with the tools below, from a clone:

    make mixer    # the main job: write every netlist, draw every layout, sign off what exists
    make test     # the project's tests (pytest in .venv), the own layout checks, then the whole sign-off
    make checks   # the project's guard ring, LU.b and wide-metal checks on every built cell
    make sizing   # the sizing study of the core, written to doc/sizing.md (not part of CI)
    make crossings  # the core's schematic and the test cells at the six crossings (not part of CI)

The Makefile sets up the environment, so nothing else needs setting. It sets
`PDK=ihp-sg13g2` (the machine's default kit may be another) and `KLAYOUT_PATH` to the kit's
KLayout folder, points the project's own decks at the kit's ngspice start-up file, runs
ngspice on one thread, and makes `~/.xschem` when HOME is empty. Every KLayout run gets its
own TMPDIR, because the kit's PCell library loads through one fixed file in the temporary
folder and runs that start together race on it. `make test` makes the venv from
`pyproject.toml` (pinned) on its first run. CI runs `.ci/run`, which installs what is
missing, runs `make test` and prints the pending list.

The machine must have:

- the ihp-sg13g2 kit under `$PDK_ROOT` (its KLayout PCells, DRC deck and ngspice models)
- KLayout 0.30 (`klayout -zz`), xschem 3.4, ngspice 45 with OSDI, Magic, Netgen and Python 3.11 or newer
- `signoff`, the machine's sign-off command, which the project needs and does not carry

`make mixer` runs `signoff run signoff/primitives.toml` and then `signoff run
signoff/qmixer.toml`, each with `-j` from the machine's core count and the venv first on PATH
for the benches' post scripts, and prints each one's wall time. pytest runs under pytest-xdist
with `-n` from the core count, and `make checks` with `-j` likewise. The last line of each signoff run is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` is not a sign-off. It means that everything that failed stands in
`signoff/pending` with its reason.

## What is where

| path | what |
|---|---|
| `necmix/tech.py` | layers and rule values, read from the kit's KLayout files |
| `necmix/pcells.py` | SG13_dev PCell variants; refuses sizes the PCells draw broken |
| `necmix/wiring.py` | wires, vias, pins and labels on metal |
| `necmix/patterns.py` | placement patterns as strings ('ABBABAAB') |
| `necmix/primitives/` | one function a primitive: `diffpair`, `quad` (and their shared `row`), `rload`, `capmim`, `guardring` |
| `necmix/passives.py` | the kit models' rppd and cap_cmim values, and the sizes that give a requested value |
| `necmix/ngspice.py` | the kit's ngspice start-up file in each run folder, held to one thread |
| `necmix/netlist.py` | reads SPICE subcircuits: instance -> model, w, l, ng |
| `necmix/coreop.py` | the core's operating state at tt under its LO (`make netlists`): a DC solve at the LO crossover and the mean over LO periods of a short run, each with every net's voltage and each device's current, for the test cells' port currents and the dp bench's bias |
| `necmix/testcells.py` | writes each test cell's LVS schematic from `cells/sizes.toml` and, for the cells that stand for a part of the core, the core's instances and operating state |
| `necmix/build.py` | `klayout -zz -r necmix/build.py -rd cell=NAME -rd out=PATH` |
| `necmix/sizing/` | the gain theory in sympy (`theory.py`), the kit's device curves (`curves.py`) and the sizing script: `size.py` runs the steps of `proposal.py`, `runs.py` (benches and transients), `headroom.py` (headroom, oxide and crossing checks), `loss.py` (layout loss, also with the wiring at a crossing's temperature), `attempts.py` (the attempts at the hot crossings, with their mismatch runs through `signoff sim`) and `report.py`, over `conditions.py` (the bench conditions and the six crossings) and `design.py` (the netlist of a design, with the replica-biased LO and the constant-gm reference of the attempts) |
| `necmix/crossings.py` | `make crossings`: `signoff sim signoff/crossings.toml` at the six crossings, one table of every figure against its row in build/crossings/table.md |
| `necmix/measure/phasor.py` and its neighbours | post processing of the conv and twotone benches: phasors, image rejection, IIP3, core current |
| `xschem/qmixer.sch`, `xschem/qmixer.sym` | the core's schematic, drawn from the sizing proposal: the one source of its topology and device sizes |
| `xschem/tb_conv.sch`, `xschem/tb_twotone.sch` | the conv and twotone testbenches, written once with CACE tokens; the symbol is a primitive, so a testbench takes the core from `CACE{DUT_path}` |
| `xschem/xschemrc` | the kit's xschemrc plus the project's `xschem/` folder |
| `necmix/decks.py` | a testbench's netlist with its CACE tokens filled in, for signoff (`--form signoff`) or for plain ngspice (`--form ngspice`) |
| `necmix/measure/oxide.py` | the largest gate-oxide or drain-source voltage of any device over a run |
| `xschem/drive.toml` | the core's declared LO, RF and bias drive, written by `make sizing` |
| `necmix/drive.py` | reads and writes that drive, and refuses one that puts a pin outside its rails at 1.08, 1.2 or 1.32 V |
| `necmix/checks/guard_ring.py`, `latchup.py`, `wide_metal.py` | the project's own layout checks: the ring closed around every device, LU.b over every part of each N+ area, and the kit's wide-line space rules (`klayout -zz -r necmix/checks/NAME.py -rd gds=PATH [-rd cell=NAME]`) |
| `necmix/checks/capacity.py` | each port's current capacity along its path in a drawn cell, against the process specification's table |
| `necmix/measure/network.py` | resistances and couplings of an extracted netlist, by nodal solve |
| `necmix/measure/values.py` | post processing of the rload and cap benches: each value against the one asked for and against its unit copy, the kit devices at the cell's sizes in the same run |
| `cells/sizes.toml` | the primitive test cells: primitive, the core's instances or a size of their own, placement pattern |
| `benches/` | ngspice decks that signoff runs (`dp`: the pair's offset at the core's LO crossover; `rload`, `cap`: the passives' values) |
| `signoff/` | signoff configurations (`crossings.toml` is run by `make crossings` alone), the locked limits, and `pending` |
| `doc/` | datasheets, the sizing report and its predicted layout loss at each crossing (`sizing_loss.csv`, read by `make crossings`), and the design review table (`doc/design_review.rst`) |
| `tests/` | pytest, with inputs the project writes in `cases/`, inputs from elsewhere in `fixtures/` and deliberate test bugs in `faults/` |

Built files go to `build/` and are never committed.

## State

The interdigitated pair and the commutating quad are drawn at the core's own sizes, which their
test cells read from the core's netlist by instance name, and at one smaller size each; the
core-size pair and quad are drawn once more side by side, sharing a ring side. The pair is the
core's pseudo-differential pair, its sources on a sheet to vss. Each port carries the current
that the core's state under its LO at tt gives it (the larger of the LO crossover and the cycle
mean) within the process specification's limits. All five cells are clean in the kit's DRC and
in LVS, extracted with wiring resistance, and the pair's offset at the core's LO crossover meets
its row at tt, ss and ff. Figures and the runs that made them are in `doc/primitives.md`.

`make sizing` proposes the core from the kit's device curves and checks the proposal in
simulation at tt, ss and ff and at the six crossings (`doc/sizing.md`). The core is a
pseudo-differential pair, because a tail mirror cannot stay in saturation under the pin and oxide
rules at 1.2 V. The study also records three attempts at the hot, low-supply crossings (a resize,
an AC-coupled LO biased from a switch replica, a constant-gm reference) and carries the resize.

The core is drawn in xschem from that proposal (`xschem/qmixer.sch`). `make netlists` writes
its netlist and the conv and twotone decks, and `signoff run signoff/qmixer.toml` holds every
binding row to the schematic at tt, ss and ff, with image rejection over 40 mismatch samples.
The schematic meets them all (`doc/qmixer.md`).

The core's load and bias resistor pairs and its two capacitor arrays are drawn as the `rload` and
`capmim` primitives at the core's own sizes, which their test cells read from the core's netlist.
All four cells are clean in DRC and LVS, and their values after extraction meet their rows
(`doc/primitives.md`).

`make crossings` runs the core's schematic and the primitive test cells at six crossings of the
supply, temperature and passive ranges (`signoff/crossings.toml`, never run by CI). Every test
cell meets its row at all six. The schematic meets every row and keeps 8 dB plus the layout loss
that `make sizing` predicts at each of the six crossings (`doc/qmixer.md`, Crossings). At ff,
125 C and 1.32 V it draws 3.08 mA (the sizing script's conv deck, 2026-12-24 21:30 UTC), over the
current row, which stands in `signoff/pending`. The sizing script's own crossing checks miss the
pair's 100 mV rule at ss_cold by 5 mV, which also stands there.

`make checks` runs the project's own guard ring, LU.b and wide-metal checks on every built
cell, and all nine pass (`doc/primitives.md`, own layout checks).

The core's layout, the mirror and guard-ring test cells and the reference design are not built
yet, and each stands in `signoff/pending` with its reason.
