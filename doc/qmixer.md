# qmixer: shared-transconductor quadrature down-mixer

qmixer converts a 2.41 GHz differential RF input to I and Q outputs at 10 MHz with a 2.40 GHz
quadrature LO. One transconductor pair drives both Gilbert quads, so the pair adds nothing to
the I/Q mismatch. The block runs from 1.2 V and takes its bias from one reference current.

The schematic is `xschem/qmixer.sch`, drawn from the sizing proposal (`doc/sizing.md`). It is
the one source of the block's topology and device sizes. The layout is not drawn yet, so every
figure on this page is at schematic level.

## Circuit

- Transconductor: a pseudo-differential pair of sg13_lv_nmos, 64/0.13 um in 32 fingers a
  device, sources on vss. Drains are nodes a and b.
- RF inputs are AC-coupled into the gates through cap_cmim (0.90 pF). The gates are biased
  from the mirror's diode through rppd (10 kohm), so ibias sets the pair's current at 16 times
  the reference.
- Quads: eight switches of 24/0.13 um in 12 fingers. Each of nodes a and b feeds one switch
  of each polarity in both quads. The LO pins are the switch gates (DC-coupled).
- Loads: rppd of 850 ohm (2 um wide), each shunted by cap_cmim of 1.37 pF for an IF pole near
  100 MHz with the 0.5 pF next-stage load.
- Bleeding: four PMOS units (4/0.5 um, two on each of nodes a and b) carry part of the pair's
  current past the loads, mirrored from the reference.
- Every element is a kit device. No m= on any subcircuit of the project's own.

## Pins

| pin | direction | what | level at 1.2 V |
|---|---|---|---|
| vdd | supply | 1.2 V | |
| vss | supply | ground, substrate | 0 V |
| rf_p, rf_n | in | differential RF, AC-coupled inside | common mode 0.60 V (0.5 vdd) |
| lo_i_p, lo_i_n | in | I LO, switch gates | 0.72 +- 0.45 V (0.6 +- 0.375 vdd) |
| lo_q_p, lo_q_n | in | Q LO, 90 degrees after I | as the I LO |
| if_i_p, if_i_n | out | I output, differential | 0.79 V mean at tt |
| if_q_p, if_q_n | out | Q output, differential | 0.79 V mean at tt |
| ibias | in | reference current sunk into the mirror's diode | 77.5 uA |

## Drive

The drive is declared in `xschem/drive.toml` as fractions of vdd. Every bench writes the LO and
RF levels as expressions of {vdd}, so the pins stay between the rails at every supply.

| vdd (V) | LO low (V) | LO high (V) | RF common mode (V) |
|---|---|---|---|
| 1.08 | 0.243 | 1.053 | 0.540 |
| 1.2 | 0.270 | 1.170 | 0.600 |
| 1.32 | 0.297 | 1.287 | 0.660 |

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

From `signoff sim signoff/qmixer.toml conv twotone --schematic` at commit 8f039c4 (run of
2026-12-24 03:28 UTC), 1.2 V and 27 C. Every output drives the benches' IF load: 0.5 pF to
ground on each IF pin and no resistor, so the gains are into that load alone.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| gain I (dB), 0.5 pF per output | 10.085 | 10.085 | 10.322 | >= 8 |
| gain Q (dB), 0.5 pF per output | 10.085 | 10.085 | 10.322 | >= 8 |
| IIP3 I (dBm) | 6.79 | 7.53 | 3.81 | >= -4 |
| IIP3 Q (dBm) | 6.70 | 7.45 | 3.75 | >= -4 |
| image rejection, no mismatch (dB) | over 90 | over 90 | over 90 | >= 30 |
| core current (mA) | 2.344 | 2.226 | 2.492 | <= 3 |
| IM3 margin I at -30 dBm (dB) | 73.6 | 75.1 | 67.6 | |
| largest device voltage (V) | 1.17 | 1.17 | 1.17 | (1.32 V rule) |

The nominal image rejection is given as "over 90 dB" because its digits are the simulator's
floor, not the circuit's. signoff prints 98.5, 103.6 and 96.7 dB for the three corners. In a
second simulation, the conv deck at tt from `python3 -m necmix.decks --form ngspice` run in
plain ngspice to 250 ns (commit 28c5537, 2026-12-24 08:47 UTC), the same 100 ns window gives
98.5 dB after 50 ns of settling and 135.5 dB after 150 ns. The gains agree to 0.0003 dB between the two windows.

Every binding row is met on the schematic at every corner. The transconductor W fault (both
pair devices at a quarter of their width, tests/faults/transconductor_w_quartered.patch) drops
the gain to -0.36 dB at ss and is caught by conversion_gain_i (`signoff run
signoff/qmixer.toml` in `.ci/run` at commit b0f400c).

## Image rejection over mismatch

The row asks for 30 dB in every one of 40 fixed-seed mismatch samples at tt. We also ran the
long form of 300 samples, so that a pass by a hair would show.

| run | samples | worst (dB) | sample | spread of gain I (dB) | spread of core current (mA) |
|---|---|---|---|---|---|
| 40 samples, the run above | 40 | 40.60 | 36 | 9.71 to 10.55 | 2.15 to 2.62 |
| `signoff sim signoff/qmixer.toml conv --schematic --samples 300` at commit bec99d2 (run of 2026-12-24 03:23 UTC) | 300 | 40.24 | 231 | 9.03 to 10.69 | 1.89 to 2.68 |

The worst sample of 300 keeps 10.2 dB over the row. The mismatch of the 1:16 mirror moves the
core current by 0.13 mA (1 sigma) and the gain with it. The gain and phase errors between I and
Q stay under 0.17 dB and 0.15 degrees.

## Crossings

The rows are signed off at 27 C and 1.2 V. We also run the conv bench on the schematic at the six
crossings of the supply, temperature and passive ranges, outside CI, with `make crossings`
(`signoff sim signoff/crossings.toml conv --schematic --samples 0` at each). The LO and RF levels
follow the supply. The figures below come from the crossings run of 2026-12-24 18:03 UTC at
commit 3da4d2b. On the schematic each gain is also held to 8 dB plus the layout loss that the
sizing run of 2026-12-24 17:31 UTC at commit ff63bd5 predicts at that crossing (doc/sizing.md,
Crossings), because the layout will cost that much.

| crossing | process | temp (C) | vdd (V) | res, cap | gain I (dB) | gain Q (dB) | target on the schematic (dB) | image rejection | core current (mA) | largest device voltage (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | mos_ss | -40 | 1.08 | typ | 10.009 | 10.009 | 8.60 | over 90 dB | 2.043 | 1.053 |
| ss_hot | mos_ss | 125 | 1.08 | typ | 8.075 | 8.075 | 8.75 (missed) | over 90 dB | 2.135 | 1.053 |
| ff_hot | mos_ff | 125 | 1.08 | typ | 8.185 | 8.184 | 8.73 (missed) | over 90 dB | 2.436 | 1.053 |
| ff_cold | mos_ff | -40 | 1.32 | typ | 11.364 | 11.364 | 8.59 | over 90 dB | 2.570 | 1.287 |
| ss_bcs | mos_ss | 27 | 1.2 | bcs | 9.213 | 9.212 | 8.66 | over 90 dB | 2.229 | 1.170 |
| ff_wcs | mos_ff | 27 | 1.2 | wcs | 10.950 | 10.950 | 8.67 | over 90 dB | 2.486 | 1.170 |

Every row (gain at least 8 dB, image rejection at least 30 dB, current at most 3 mA) is met at
every crossing, and no device sees more than 1.287 V. The two hot crossings at 1.08 V miss the
schematic's target by 0.68 and 0.55 dB, so the block would fall under 8 dB there once its layout
costs what the sizing predicts. Design review R6 traces this to the pair's gm, which falls by about
17 % from 27 C to 125 C at a constant ibias. These misses stand in signoff/pending (necmix:crossings:qmixer:ss_hot and :ff_hot).
The sizing script's own checks at the crossings, with the study's 1 dB allowance and the pair's
100 mV rule, are in doc/sizing.md. The crossings on the extracted block follow its layout
(necmix:crossings:qmixer).

## Agreement with the sizing study

The conv bench and the sizing script's own conv deck are written apart. At tt they agree to
the digits that the sizing report prints (sizing run of 2026-12-24 15:16 UTC at commit
1027a40: 10.09 and 10.08 dB, 2.344 mA, against 10.085 dB and 2.344 mA here).
tests/test_decks.py holds the gain within 0.02 dB of the sizing report.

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
- The crossings on the extracted block, and a design that keeps 8 dB plus the layout loss at the
  two hot crossings.
- The CACE datasheet and its long forms (input power sweep, more samples).
