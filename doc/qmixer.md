# qmixer: shared-transconductor quadrature down-mixer

qmixer converts a 2.41 GHz differential RF input to I and Q outputs at 10 MHz with a 2.40 GHz
quadrature LO. One transconductor pair drives both Gilbert quads, so the pair adds nothing to
the I/Q mismatch. The block runs from 1.2 V and takes its bias from one reference current.

The schematic is `xschem/qmixer.sch`, drawn from the sizing proposal (`doc/sizing.md`). It is
the one source of the block's topology and device sizes. The layout is not drawn yet, so every
figure on this page is at schematic level.

## Circuit

- Transconductor: a pseudo-differential pair of sg13_lv_nmos, 128/0.13 um in 64 fingers a
  device, sources on vss. Drains are nodes a and b.
- RF inputs are AC-coupled into the gates through cap_cmim (3.0 pF). The gates are biased
  from the mirror's diode (8/0.13 um in 4 fingers) through rppd (10 kohm), so ibias sets the
  pair's current through a 1:16 ratio of widths. Under the LO at tt a pair device carries
  1.166 mA, 14.2 times ibias (coreop's cycle mean in build/spice/qmixer_op.json, `make netlists`
  at commit 34a6fc2).
- Quads: eight switches of 24/0.13 um in 12 fingers. Each of nodes a and b feeds one switch
  of each polarity in both quads. The LO pins are the switch gates (DC-coupled).
- Loads: rppd of 875 ohm (2 um wide), each shunted by cap_cmim of 1.32 pF for an IF pole near
  100 MHz with the 0.5 pF next-stage load.
- Bleeding: eight PMOS units (4/0.5 um, four on each of nodes a and b) carry part of the pair's
  current past the loads, mirrored from the reference through a 1:1 NMOS sink.
- Every element is a kit device. No m= on any subcircuit of the project's own.

## Pins

| pin | direction | what | level at 1.2 V |
|---|---|---|---|
| vdd | supply | 1.2 V | |
| vss | supply | ground, substrate | 0 V |
| rf_p, rf_n | in | differential RF, AC-coupled inside | common mode 0.60 V (0.5 vdd) |
| lo_i_p, lo_i_n | in | I LO, switch gates | 0.696 +- 0.45 V (0.58 +- 0.375 vdd) |
| lo_q_p, lo_q_n | in | Q LO, 90 degrees after I | as the I LO |
| if_i_p, if_i_n | out | I output, differential | 0.81 V mean at tt |
| if_q_p, if_q_n | out | Q output, differential | 0.81 V mean at tt |
| ibias | in | reference current sunk into the mirror's diode | 82.2 uA |

## Drive

The drive is declared in `xschem/drive.toml` as fractions of vdd. Every bench writes the LO and
RF levels as expressions of {vdd}, so the pins stay between the rails at every supply.

| vdd (V) | LO low (V) | LO high (V) | RF common mode (V) |
|---|---|---|---|
| 1.08 | 0.221 | 1.031 | 0.540 |
| 1.2 | 0.246 | 1.146 | 0.600 |
| 1.32 | 0.271 | 1.261 | 0.660 |

## Benches

The testbenches `xschem/tb_conv.sch` and `xschem/tb_twotone.sch` are written once with CACE
tokens. `make netlists` netlists them with xschem and `python3 -m necmix.decks --form signoff`
fills in the drive and writes `build/benches/conv.spice` and `twotone.spice`. The same
substitution with `--form ngspice` gives a plain ngspice deck at a stated corner, which the
project's tests run.

- conv: one RF tone at 2.41 GHz and -30 dBm, 150 ns at a 10.4 ps step, a 100 ns window after
  50 ns of settling. `python3 -m necmix.measure.conv` prints the gains, the image rejection,
  the core current and, from the node file, the largest device voltage.
- twotone: tones at 2.41 and 2.412 GHz of -30 dBm each, 550 ns, a 500 ns window.
  `python3 -m necmix.measure.twotone` prints the IIP3 of each output and the IM3 margins.

## Figures at schematic level

From `signoff sim signoff/qmixer.toml conv twotone --schematic` at commit d39ec2d (run of
2026-12-24 21:27 UTC), 1.2 V and 27 C. Every output drives the benches' IF load: 0.5 pF to
ground on each IF pin and no resistor, so the gains are into that load alone.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| gain I (dB), 0.5 pF per output | 12.526 | 12.511 | 12.901 | >= 8 |
| gain Q (dB), 0.5 pF per output | 12.525 | 12.510 | 12.899 | >= 8 |
| IIP3 I (dBm) | 5.76 | 6.87 | 2.48 | >= -4 |
| IIP3 Q (dBm) | 4.96 | 6.45 | 1.99 | >= -4 |
| image rejection, no mismatch (dB) | over 70 | over 70 | over 70 | >= 30 |
| core current (mA) | 2.486 | 2.320 | 2.691 | <= 3 |
| IM3 margin I at -30 dBm (dB) | 71.5 | 73.7 | 65.0 | |
| largest device voltage (V) | 1.146 | 1.146 | 1.146 | (1.32 V rule) |

The nominal image rejection is given as "over 70 dB". signoff prints 81.1, 90.1 and 76.8 dB for
the three corners, with 0.002 dB or less of gain error and 0.013 degrees or less of phase error
between I and Q. The core has no mismatch in these runs, so we read the digits as the
simulator's floor, not the circuit's. For the older core (pair 64 um) a second simulation of
the conv deck at tt in plain ngspice, run to 250 ns (commit 28c5537, 2026-12-24 08:47 UTC),
gave 98.5 dB after 50 ns of settling and 135.5 dB after 150 ns in the same 100 ns window. We
did not repeat that run on this core.

Every binding row is met on the schematic at every corner. The transconductor W fault (both
pair devices at a quarter of their width, tests/faults/transconductor_w_quartered.patch) drops
the gain far under the row and is caught by conversion_gain_i (`signoff run
signoff/qmixer.toml` in `.ci/run`). Its patch now quarters the 128 um pair (32 um in 16 fingers).

## Image rejection over mismatch

The row asks for 30 dB in every one of 40 fixed-seed mismatch samples at tt. We also ran the
long form of 300 samples, so that a pass by a hair would show.

| run | samples | worst (dB) | sample | spread of gain I (dB) | spread of core current (mA) |
|---|---|---|---|---|---|
| 40 samples, the run above | 40 | 40.59 | 36 | 12.07 to 13.06 | 2.28 to 2.76 |
| `signoff sim signoff/qmixer.toml conv --schematic --samples 300` at commit d39ec2d (run of 2026-12-24 21:27 UTC) | 300 | 40.08 | 141 | 11.35 to 13.19 | 2.01 to 2.84 |

The worst sample of 300 keeps 10.1 dB over the row. The gain and phase errors between I and Q
stay under 0.18 dB and 0.15 degrees. The mismatch of the 1:16 mirror moves the core current by
0.13 mA (1 sigma at tt), and the gain with it. At ff the core draws 2.69 mA, so a diode three
sigma off would take it past the 3 mA row (design review R7-3, necmix:mismatch:core_current_ff).

## Crossings

The rows are signed off at 27 C and 1.2 V. We also run the conv bench on the schematic at six
crossings of the supply, temperature and passive ranges, outside CI, with `make crossings`
(`signoff sim signoff/crossings.toml conv --schematic --samples 0` at each). The LO and RF levels
follow the supply. The figures below come from the crossings run of 2026-12-24 21:30 UTC at
commit d39ec2d (its uncommitted changes were documents). On the schematic each gain is also held
to 8 dB plus the layout loss that the sizing run of 2026-12-24 20:58 UTC predicts at that crossing
(doc/sizing.md, Crossings), because the layout will cost that much.

| crossing | process | temp (C) | vdd (V) | res, cap | gain I (dB) | gain Q (dB) | target on the schematic (dB) | image rejection | core current (mA) | largest device voltage (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | mos_ss | -40 | 1.08 | typ | 12.489 | 12.489 | 8.99 | over 70 dB | 2.086 | 1.031 |
| ss_hot | mos_ss | 125 | 1.08 | typ | 10.472 | 10.471 | 9.21 | over 70 dB | 2.230 | 1.031 |
| ff_hot | mos_ff | 125 | 1.08 | typ | 10.806 | 10.806 | 9.13 | over 70 dB | 2.645 | 1.031 |
| ff_cold | mos_ff | -40 | 1.32 | typ | 14.017 | 14.015 | 8.90 | over 70 dB | 2.779 | 1.261 |
| ss_bcs | mos_ss | 27 | 1.2 | bcs | 11.669 | 11.669 | 9.05 | over 70 dB | 2.323 | 1.146 |
| ff_wcs | mos_ff | 27 | 1.2 | wcs | 13.536 | 13.534 | 9.02 | over 70 dB | 2.687 | 1.146 |

Every row (gain at least 8 dB, image rejection at least 30 dB, current at most 3 mA) is met at
each of the six crossings in the table, and so is the schematic's target, by 1.26 dB at ss_hot and
1.68 dB at ff_hot. No device sees more than 1.261 V. At ff, 125 C and 1.32 V, inside the ranges but
not one of the six, the core draws 3.08 mA, over the 3 mA row (the sizing script's conv deck,
2026-12-24 21:30 UTC, listed in signoff/pending as necmix:review:ff_hot_switch_headroom).

The core of the 17:31 UTC sizing run (pair 64 um, R_L 850 ohm, LO at 0.6 vdd) missed the target at
both hot crossings at 1.08 V (8.07 and 8.18 dB). A constant ibias loses about 17 % of the pair's
gm from 27 C to 125 C. The sizing study (doc/sizing.md, Attempts at the hot crossings) ran three
ways out:

| attempt | ss_hot gain (dB) | ff_hot gain (dB) | least IIP3 at 27 C (dBm) | why not chosen |
|---|---|---|---|---|
| resize under a constant ibias (chosen) | 10.47 | 10.81 | 1.99 (ff) | |
| LO AC-coupled, gates biased from a switch replica | 10.34 | 10.60 | -0.11 (ss) | the benches' start step puts a switch gate up to 1.605 V against the 1.32 V rule (1.159 V after the settling), the IIP3 is lower, and it adds twelve devices |
| constant-gm reference inside | 9.98 | 10.96 | 1.73 (ff) | 2.98 mA at ff against the 3 mA row, 1.55 mA at ss_cold and 3.20 mA at ff_hot, where its switches keep 17 mV over their Vdsat; under the sizing target at ss_hot |

The resize doubles the pair's width at the same mirror ratio (a 4-finger diode), which raises its
gm/Id and lowers its Vdsat. Four PMOS bleeding units a node let the loads rise to 875 ohm
without taking the switches' Vds at ff_hot, and the LO common mode drops to 0.58 vdd. The RF
coupling capacitor grows to 3.0 pF, because the gate node holds 0.21 pF at the RF (design
review R7-1).

The sizing script's own checks, which add the study's 1 dB and the pair's 100 mV rule, are met
but one: the pair keeps 95 mV over its Vdsat at ss_cold in coreop's DC state at the LO crossover
(106 mV in the conv transient). That stands in signoff/pending (necmix:sizing:crossings). The
switches keep 57 mV over their Vdsat at ff_hot, the thinnest headroom left (design review R7-2,
necmix:review:ff_hot_switch_headroom). The crossings on the extracted block follow its layout
(necmix:crossings:qmixer).

## Agreement with the sizing study

The conv bench and the sizing script's own conv deck are written apart. At tt they agree to
the digits that the sizing report prints (sizing run of 2026-12-24 20:58 UTC: 12.53 dB and
2.486 mA, against 12.526 dB and 2.486 mA here). tests/test_decks.py holds the gain within
0.02 dB of the sizing report.

## Run times

One ngspice run on one core of this machine, schematic netlist, tt:

| bench | KLU | Sparse 1.3 |
|---|---|---|
| conv (150 ns) | 5.6 s | 7.7 s |
| twotone (550 ns) | 19.2 s | 25.2 s |

The two solvers give the same gains within 0.01 dB (tests/test_solvers.py). The configuration
uses KLU because the extracted netlists gain the most from it.

## Not yet done

- The layout, and every row after "rc" extraction: the figures above carry no wiring.
- The crossings on the extracted block.
- The CACE datasheet and its long forms (input power sweep, LO amplitude, more samples).
