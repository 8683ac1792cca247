# Primitive test cells: datasheet

These are the cells that `signoff run signoff/primitives.toml` signs off. necmix/build.py draws
each one from its LVS schematic, which necmix/testcells.py writes. A cell that stands for a part
of the core (diffpair, quad, rload, rload_bias, capmim, capmim_rf) names the core's instances in
cells/sizes.toml and takes model and sizes from build/spice/qmixer.spice. Its port currents come
from the core's operating state at tt under its LO, which `make netlists` writes to
build/spice/qmixer_op.json (necmix/coreop.py). Each port takes the larger of two states:

- the LO crossover, a DC solve with lo_i_p and lo_q_p at V_cm + A/sqrt 2 and the n pins as far
  below, where nodes a and b sit lowest and the four loads share the current equally;
- the cycle mean, each node voltage and device current averaged over 24 LO periods of a sine-LO
  run after 120 periods of settling (RF pins at their common mode, 0.5 pF on each IF pin).

The DC point with every LO pin at its common mode is a state the core never runs in, so nothing
reads it. In the core of P10, node a sat at 0.190 V there against 0.389 V at the crossover. The
*_small cells keep sizes of their own at the same current a micron of width. The figures come
from these runs, all with signoff 1.6c:

| run | what was run |
|---|---|
| P0 | `make layouts`, `signoff extract signoff/primitives.toml diffpair quad` and `python3 -m necmix.measure.network` on the cells as they landed before this rework (commit 0f79749), 2026-12-23 |
| P1 | `make layouts` and `signoff run signoff/primitives.toml -v` on the MOS cells described here, 2026-12-23 |
| P2 | `signoff extract signoff/primitives.toml diffpair quad` after P1, then `python3 -m necmix.measure.network` on build/extracted/CELL.spice, 2026-12-23 |
| P3 | `klayout -zz -r necmix/checks/capacity.py` on each GDS of P1 at the currents of cells/sizes.toml, 2026-12-23 |
| P4 | `make layouts` and `signoff run signoff/primitives.toml -v` at commit 9d7d459, 2026-12-24 05:54 UTC |
| P5 | `klayout -zz -r necmix/checks/capacity.py` on the rload and rload_bias GDS of P4, 2026-12-24 |
| P6 | `make checks` (the project's ring, LU.b and wide-metal checks) on the GDS that `make layouts` wrote at commit 9c2dd35, 2026-12-24 06:59 UTC |
| P7 | `make mixer` (netlists, the core's op, layouts, `signoff run -v` of both configurations) at commit 28c5537, 2026-12-24 08:34 UTC |
| P8 | `klayout -zz -r necmix/checks/capacity.py` on each GDS of P7 at the currents that `python3 -m necmix.testcells --currents` prints, and `python3 -m necmix.measure.network` on the diffpair and quad netlists of P7's pex, 2026-12-24 |
| P9 | `make checks` on the GDS of P7, 2026-12-24 08:56 UTC |
| P10 | `make mixer` at commit e1f475a, with the port currents and the dp bias from the crossover and cycle-mean states, 2026-12-24 15:08 UTC. Every GDS is the same as P7's (KLayout's LayoutDiff), so P9's own checks and P7's DRC and LVS stand |
| P11 | `klayout -zz -r necmix/checks/capacity.py` on each GDS of P10 at the currents that `python3 -m necmix.testcells --currents` prints, 2026-12-24 |
| P12 | `make crossings` at commit 3da4d2b (the test cells of P10's sizes at the six crossings, `signoff sim signoff/crossings.toml dp rload cap`), 2026-12-24 18:03 UTC |
| P13 | `make layouts` and `signoff run signoff/primitives.toml -v -j 4` at commit d39ec2d (the 128 um pair, 875 ohm loads, c_if 1.32 pF and c_rf 3.0 pF), 2026-12-24 21:35 UTC |
| P14 | `make crossings` at commit d39ec2d, whose uncommitted changes were documents only (the test cells of P13's sizes at the six crossings), 2026-12-24 21:30 UTC |
| P15 | `klayout -zz -r necmix/checks/capacity.py` on each GDS of P13 at the currents that `python3 -m necmix.testcells --currents` prints, commit d39ec2d, 2026-12-24 21:45 UTC |
| P16 | `make checks` on the GDS of P13, commit d39ec2d, 2026-12-24 21:45 UTC |
| T1 | layout trials of the capacitor array on scratch copies of capmim.py (not committed), `signoff run --only lvs,pex` with "c", 2026-12-24 |

An extracted resistance (P0, P2) is the mean voltage at a device's finger terminals per ampere
when equal currents go into every finger and the port's pin is held at 0 V. Capacitances are
the sums of the extracted coupling capacitors between two nets.

## The row

Both primitives are built from one row of units. A unit is the kit's nmos PCell with two
fingers (source, drain, source), so neighbouring units share their outer source stripe. A row
is a dummy unit, the placement pattern and a second dummy unit.

- Every stripe gets a Via1 column over its contacts and a Metal2 stub of its own. Drain stubs are
  0.38 um wide and source stubs 0.21 um wide.
- Sources rise through a Via2 column to a Metal3 sheet over the active area. Device A's drains go
  up to a 1.12 um Metal3 bus above the row and device B's go down to one below, each stub
  through three Via2.
- Each dummy's gate is joined to its middle stripe, which is on the source net, so the dummy is
  off and nothing crosses the gate lines on the way to a tie.
- With a pattern that reverses into its own swap (ABBABAAB, ABAB), the row turns into itself
  under a half turn with A and B exchanged.
- The devices sit at the centre of their substrate ring.
- The drawing code refuses a size or current that an element cannot carry, naming the element.

Currents are judged at their worst case. Any one device on a port may carry the port's whole
current, spread over its fingers, as in a fully steered pair or a switch that is on. The
limits are those of the SG13G2 Process Specification, section 2.15 "Maximum Current Densities":
0.3 mA a contact, 0.4 mA a via, Metal2 and Metal3 at 0.6 mA up to 0.3 um and 2 mA/um above.

## diffpair (interdigitated sg13_lv_nmos pair)

The core's pseudo-differential pair: both devices' sources are on one Metal3 sheet over the row,
which is the vss pin. The sheet reaches the ring's left side through a Metal3 strip and a
Via2 and Via1 column. It is tied on that side only, because a tie on both sides closes a loop
through the ring that the capacity check cannot split between its paths.

| cell | each device | placement | current under the core's LO (tt, P15) | area (P13) | wiring C, rc (P13) |
|---|---|---|---|---|---|
| diffpair | m_gm_p, m_gm_n: 128 um / 0.13 um, 64 fingers of 2 um | D + ABBABAAB x 8 + D | 1.166 mA a device, 2.333 mA on vss | 503.81 um2 (71.16 x 7.08 um) | 170.44 fF |
| diffpair_small | 16 um / 0.13 um, 8 fingers of 2 um | D + ABBABAAB + D | 0.146 mA a device, 0.292 mA on vss | 98.55 um2 | 22.87 fF |

The pair carries 1.142 mA a device at the crossover and 1.166 mA in the cycle mean
(build/spice/qmixer_op.json at d39ec2d), so its ports take the mean (P15). diffpair_small takes
the same current a micron, so its currents fell with the wider pair.

Each gate is contacted on one side only. g_p is contacted on a Metal1 line above the row and
g_n on one below, so the two gate nets never run side by side.

| port | metal | where | capacity, diffpair (P15) | tightest element |
|---|---|---|---|---|
| d_p | Metal3 | bus above the row | 2.24 mA, 1.92 times the current | the bus, 1.12 um |
| d_n | Metal3 | bus below the row | 2.24 mA, 1.92 times | the bus, 1.12 um |
| vss | Metal3 | sheet over the row, tied to the ring's left side | 4.0 mA, 1.71 times | the sheet, 2.0 um |
| g_p | Metal2 | pad at the left end of g_p's line | no DC current | |
| g_n | Metal2 | pad at the right end of g_n's line | no DC current | |

The dummies and the ring are on vss as well. The block must tap d_p, d_n and the sheet through
via arrays of its own. Each bus and the sheet are whole pins, so the block can tap them anywhere
along their length.

Extracted figures of the pair before the resize (ohm and fF). P8 is the 64 um pair of 32
fingers, and P0 and P2 are the core-size pair of their time with a tail pin, before the sheet
became vss. The 128 um pair of P13 has not been through the network measure yet, so no column
belongs to it:

| figure | as landed (P0) | tail pin (P2) | sheet on vss (P8) |
|---|---|---|---|
| d_p to device A's drains | 12.03 | 0.725 | 0.725 |
| d_n to device B's drains | 12.03 | 0.725 | 0.725 |
| the sheet's pin to device A's sources / B's | 9.94 / 9.94 | 0.373 / 0.372 | 0.373 / 0.372 |
| g_p to device A's gates | 7.49 | 14.51 | 14.51 |
| g_n to device B's gates | 7.49 | 14.51 | 14.51 |
| g_p to g_n | 12.04 | 0.87 | 0.87 |
| g_p to d_p / g_n to d_n | 2.12 / 2.12 | 2.34 / 2.34 | 2.34 / 2.34 |
| g_p to d_n / g_n to d_p | 1.06 / 1.06 | 0.87 / 0.87 | 0.87 / 0.87 |
| d_p to d_n | 0.62 | 0.22 | 0.22 |

In the 64 um pair, contacting each gate on one side nearly doubled the gate resistance, to
14.5 ohm. That is small against a 100 ohm differential source, and in exchange the g_p to g_n
coupling fell from 12.0 fF to 0.87 fF.

Offset row (diffpair_offset, at most 50 uV). The `dp` bench runs the extracted pair at the
core's LO crossover at tt, which `make netlists` writes into build/benches/dp_core.spice:

- The gates sit at the core's bias, a kit diode of m_ref's size (8 um / 0.13 um, 4 fingers) at
  the core's ibias of 82.2 uA. The core's crossover state at d39ec2d puts this node at 0.540 V.
- Each drain is fed through an equal 500 ohm ideal load from a source at node a's voltage plus
  the drop of the core's pair current (0.3787 V at 1.142 mA, P13).
- The sources reach vss through the cell's own extracted sheet.
- A DC sweep of the differential input finds the input that zeroes the differential output.

| corner | offset (P13) | dc gain (P13) | drain voltage at zero input (P13) | offset of the 64 um pair (P10) |
|---|---|---|---|---|
| tt | 0.356 uV | 4.844 | 0.383 V | 1.361 uV |
| ss | 0.344 uV | 5.041 | 0.396 V | 1.325 uV |
| ff | 0.368 uV | 4.891 | 0.366 V | 1.398 uV |

The row is met at all three corners with 136 times its figure to spare. The offset is about a
quarter of the 64 um pair's. At the crossover the pair sits 219 mV above its Vdsat (0.379 V
against 0.159 V in the same state). Its dc gain into 500 ohm is close to gm / (1/500 ohm + gds)
of that state, 4.86 against the 4.844 measured at tt (tests/test_dp_bench.py holds the schematic
pair to that hand figure within 5 %). The drains sit 4.3 mV above node a's crossover voltage at
tt. At ss and ff the same bias moves them by 13 mV and 17 mV.

## quad (commutating switch quad)

The quad is one of the core's two quads: m_sw_i1 and m_sw_i2 on a, m_sw_i4 and m_sw_i3 on b.

| cell | each switch | placement a row | current on a, b and each output under the core's LO (tt) | area (P7) | wiring C, rc (P7) |
|---|---|---|---|---|---|
| quad | 24 um / 0.13 um, 12 fingers of 2 um | D + ABAB x 3 + D | 0.441 mA (P15) | 234.20 um2 (18.24 x 12.84 um) | 87.79 fF |
| quad_small | 4 um / 0.13 um, 2 fingers of 2 um | D + AB + D | 0.0735 mA (P15) | 100.15 um2 | 21.27 fF |

At the crossover one switch of each node in this quad carries 0.429 mA and the other none. Over
the cycle the quad's share of node a is 0.441 mA (build/spice/qmixer_op.json at d39ec2d), which
the ports take (P15). The switches kept their size at d39ec2d, and only the core's current
through them moved.

Row a on top holds the two switches on a, which are out_p/lo_p (A) and out_n/lo_n (B). Row b is
the mirror image of row a on b, with out_n/lo_p (A) and out_p/lo_n (B). Every finger is
contacted at both ends.

- lo_p joins both rows' left connectors and lo_n the right ones. The two connectors have the
  same length, and the only thing either one crosses is the shield.
- Each switch drains into a Metal3 bus of its own. out_p is row a's top bus and row b's upper
  bus, and out_n is row a's lower bus and row b's bottom bus.
- Each bus is labelled as a pin, and the block joins out_p's two buses and out_n's two buses.
  The test cells list both nets as `joined` for LVS.
- A Metal3 line on vss between the two facing buses shields each row's source from the other
  row's outputs. It is tied to the ring at both ends.

| port | metal | where | capacity, quad (P15) | tightest element |
|---|---|---|---|---|
| a | Metal3 | sheet over row a | 4.0 mA, 9.07 times the current | the sheet, 2.0 um |
| b | Metal3 | sheet over row b | 4.0 mA, 9.07 times | the sheet, 2.0 um |
| out_p | Metal3 | row a's top bus and row b's upper bus | 2.24 mA, 5.08 times | a bus, 1.12 um |
| out_n | Metal3 | row a's lower bus and row b's bottom bus | 2.24 mA, 5.08 times | a bus, 1.12 um |
| lo_p | Metal2 | left connector, both rows | no DC current | |
| lo_n | Metal2 | right connector, both rows | no DC current | |
| vss | Metal1 | ring, bottom side | no DC current | |

At the core's current the 1.12 um output buses are the tightest element (P15). A drain stub is
as wide as the PCell's 0.51 um stripe pitch allows beside a 0.21 um source stub, under the
0.39 um at which Mn.e asks for more space, and carries two fingers, so it holds 0.76 mA. That
is the tightest element of quad_small's outputs (10.34 times its 0.0735 mA, P15).

The four switches, extracted (ohm and fF). P0 and P2 are the earlier 8 um quad, P8 the core's
24 um switch:

| figure | 8 um, as landed (P0) | 8 um (P2) | 24 um, now (P8) |
|---|---|---|---|
| out_p to its lo_p switch (row a) / its lo_n switch (row b) | 15.58 / 25.37 | 4.113 / 4.113 | 1.443 / 1.443 |
| out_n to its lo_n switch (row a) / its lo_p switch (row b) | 15.58 / 25.37 | 4.113 / 4.113 | 1.443 / 1.443 |
| a to out_p / a to out_n | 2.51 / 2.30 | 4.121 / 4.116 | 11.42 / 11.41 |
| b to out_n / b to out_p | 2.51 / 2.30 | 4.121 / 4.116 | 11.42 / 11.41 |
| a to the sources of the lo_p switch / of the lo_n switch | 11.68 / 11.56 | 1.446 / 1.378 | 0.568 / 0.560 |
| lo_p to its gates in row a / lo_n to its gates in row a | 8.96 / 8.96 | 9.23 / 9.39 | 7.21 / 7.36 |
| lo_p to vss / lo_n to vss | 3.20 / 3.73 | 2.53 / 2.66 | 5.45 / 5.95 |
| lo_p to lo_n | 1.31 | 1.28 | 7.97 |
| lo_p to out_p / lo_p to out_n | 0.65 / 0.61 | 0.56 / 0.56 | 1.59 / 1.59 |
| lo_n to out_p / lo_n to out_n | 0.61 / 0.64 | 0.56 / 0.56 | 1.58 / 1.58 |

All four switches see the same resistance to their output pin, and a and b couple to out_p and
out_n within 0.09 %. Three figures still differ between the lo_p and lo_n switches:

- lo_n couples 0.49 fF (9.0 %) more to vss than lo_p. With both-end contacts, lo_n's far lines are
  the outermost lines of each row, nearer the ring, while lo_p's far lines face the shield. The
  difference is about 0.6 % of the 88 fF of gate oxide that each LO net drives (6.24 um2 at the
  2.45 nm of the SG13G2 Process Specification, section 2.16).
- Gate resistance differs by 2.2 % (7.21 against 7.36 ohm).
- The resistance from a to the switches' sources differs by 0.008 ohm (0.568 against 0.560 ohm),
  although the row turns into itself under a half turn. The difference sits in the reduced
  network that Magic's resistance extraction writes, and is far under a switch's on
  resistance.

Pattern. ABAB puts the lo_p and lo_n centroids 1.02 um apart. Two arrangements of two units a
switch make them coincide, and neither is used:

- ABBA puts two fingers of one switch on a shared source stripe, whose 0.21 um stub carries
  0.6 mA, so the primitive refuses ABBA above 1.2 mA a switch. It was ruled out at the first
  cut's 1.5 mA a switch. At the core's 0.441 mA (P15) it would fit, but ABBA does not reverse
  into its own swap, so the row would no longer turn into itself under a half turn. The quad
  keeps ABAB until the block's recipe weighs the two.
- Row b as a shifted copy of row a, with the roles of A and B exchanged, would make the centroids
  coincide with ABAB. lo_p would then join row a's left connector to row b's right one, and lo_n
  the other two, so the LO nets would cross between the rows and their connectors would differ.

A gradient across 1.02 um moves the switches' threshold by far less than their random mismatch.

Antenna. signoff runs no antenna rules, so the tests run the kit's antenna deck on every test
cell, and all are clean. Each LO net of the core's quad has 6.24 um2 of gate, so Ant.b (200)
allows 1248 um2 of metal on it. The quad itself uses 17.82 um2 of this, which leaves 1230.18 um2
for the block's LO route. A test adds a Metal2 strap to lo_p 1 um2 under and 1 um2 over that
figure, and the kit's deck passes the first and flags the second. The block's own antenna run stands pending as
necmix:antenna_lo.

## pair_quad and the ring's placements

Every ring has its contacts on a 0.36 um pitch from its cell's origin, corners included, and
each side's centre line lies on a pitch multiple. Two cells whose origins are a whole number of
pitches apart can therefore be placed in two ways:

- They can share a ring side, with the two centre lines on one line. The shared side's shapes
  coincide.
- They can keep facing centre lines 3 pitches (1.08 um) apart or more. pSD.b sets this spacing.

pair_quad places the core-size quad with its left ring side on the core-size pair's right side,
their bottom sides on one line (88.80 x 12.84 um, 1140.19 um2, P13). The pair's vss sheet and the
quad's shield both reach the shared ring, so the two cells' vss is one net.

## rload (rppd load pair)

A matched pair of straight rppd resistors (the kit's PCell, b = 0, one segment) side by side,
with a dummy strip at each end. The generator is asked for a resistance and a width, and takes
the body length from the kit model: 260 ohm a square over the width plus its 12 nm of offset,
and 35 ohm um at each head. The length is put on the 5 nm grid, which moves the value by
under 0.01 %.

- Strips sit 0.30 um apart, so that the neighbours' pSD, SalBlock and EXTBlock merge.
- Each resistor's top head is its own pin on Metal2 (through a row of Via1), and both bottom
  heads join on one Metal2 bar, the common pin.
- The dummies' heads are tied to the substrate ring on Metal1. Both ends of a dummy are on one
  net, so LVS drops the dummies and the schematic leaves them out.
- The kit's KLayout PCell draws EXTBlock over the body and both heads (a test checks that no
  resistor poly is left outside it), and its head contact is the PCell's own bar, which the
  kit's DRC passes. The two rppd traps of `signoff help drawn` concern resistors that Magic
  writes, so neither arises here.
- Any one resistor may carry a port's whole current. The drawing code refuses a current over
  the body (1.2 mA per um of width, from the kit's PCell table), the head's contacts, its Via1
  row or its Metal2 pad.

| cell | from the core | each resistor | value asked for | area (P13) |
|---|---|---|---|---|
| rload | r_load_i_p, r_load_i_n | 2 um x 6.5 um | 874.96 ohm | 134.06 um2 |
| rload_bias | r_rf_p, r_rf_n | 0.5 um x 19.415 um | 9999.18 ohm | 137.39 um2 |

Ports of rload (rload_bias has the same, on g_rf_p, g_rf_n and ibias):

| port | metal | where | capacity, rload (P15) | capacity, rload_bias (P5) | tightest element |
|---|---|---|---|---|---|
| if_i_p | Metal2 | pad over resistor A's top head | 1.8 mA | 0.3 mA | the head's contact bar |
| if_i_n | Metal2 | pad over resistor B's top head | 1.8 mA | 0.3 mA | the head's contact bar |
| vdd (common) | Metal2 | bar over both bottom heads | 1.8 mA | 0.3 mA | one head's contact bar |
| vss | Metal1 | ring, bottom side | no DC current | | |

A contact bar counts as the contacts that fit along it (six on a 2 um head, one on a 0.5 um
head), as the kit's PCell counts it for its own current limit, at 0.3 mA a contact. Under the
core's LO each load carries 0.441 mA and the common end 0.882 mA, which leaves 4.08 and 2.04
times the current (P15). The bias pair carries only the pair's gate current, 16.7 pA a
resistor (P15).

Row rload_value_error (at most 2 %). The `rload` bench holds both cells and sets each
resistor's own end to 0.1 V with the common end and the substrate at 0 V. necmix/measure/values.py
takes each resistor against the value asked for (P13). rload_bias read the same in P4.

| resistor | tt | ss | ff |
|---|---|---|---|
| rload A, B | 874.961 ohm, +0.00004 % | the same | the same |
| rload_bias A, B | 9999.18 ohm, +0.00002 % | the same | the same |

With "c" extraction the figure holds the generator's length and Magic's reading of the drawn
device, not wiring resistance, which the passives' cells leave out. Resistors and capacitors stay
typical at every corner of the rows, so the three corners agree. At the crossings each value is
taken against a unit copy (see Crossings).

## capmim (cap_cmim array)

Two to four equal capacitors, each of `units` square cap_cmim units (the kit's PCell) in two
rows of a common-centroid pattern: ABCD/DCBA for the core's four c_if, AB/BA for its two c_rf.
The unit's side comes from the value asked for with the kit model's 1.5 fF/um2 of area and
40 aF/um of edge, on the grid. Every capacitor has as many units in each row, and the pattern
is refused unless all capacitors share one centroid.

- A ring of dummy strips surrounds the array, 1.8 um from the units (TM1.b between top plates,
  Mn.f between bottom plates). Each strip is as long as the unit beside it and 2 um deep, and
  the corners are 2 um squares. A Metal5 and TopMetal1 band ties both plates of every dummy
  together, with TopVia1 every 2 um, and three via stacks tie the band to the substrate ring.
- Every unit faces the channel between the rows. Its TopMetal1 tab reaches its capacitor's
  Metal5 track through one TopVia1. The two tabs of a capacitor (one a row) add up to the
  same length for every capacitor, every track spans every tab, and each track is its top pin
  along its whole length.
- Where all bottom plates are one net (c_if, on vdd), each row's plates are one Metal5 sheet
  and Metal5 straps join the rows at both ends. The straps are the bottom pin. Where each
  capacitor has its own bottom (c_rf), each unit's plate drops through Via4 and Via3 in its
  edge to a Metal3 tab and its capacitor's Metal4 track, which is the bottom pin.
- The dummies are shorted, so LVS drops them. The schematic holds each unit as its own
  cap_cmim, top plate first.

| cell | from the core | units | unit side | value asked for | area (P13) |
|---|---|---|---|---|---|
| capmim | c_if_i_p, c_if_i_n, c_if_q_p, c_if_q_n (bottoms on vdd) | 2 a capacitor, ABCD/DCBA | 20.92 um | 1319.87 fF | 7459.5 um2 |
| capmim_rf | c_rf_p, c_rf_n (bottoms on rf_p, rf_n) | 2 a capacitor, AB/BA | 31.57 um | 3000.26 fF | 7184.9 um2 |

Row cap_value_error (at most 3 %). The `cap` bench holds both cells and drives one top plate at
a time at 10 MHz, with every other top plate, the bottoms and the substrate at 0 V (P13):

| capacitor | net | measured | error |
|---|---|---|---|
| capmim A | if_i_p | 1341.11 fF | +1.610 % |
| capmim B | if_i_n | 1340.20 fF | +1.541 % |
| capmim C | if_q_p | 1340.20 fF | +1.541 % |
| capmim D | if_q_n | 1341.14 fF | +1.611 % |
| capmim_rf A | g_rf_p | 3028.15 fF | +0.930 % |
| capmim_rf B | g_rf_n | 3028.02 fF | +0.925 % |

The units themselves give -0.02 % (capmim) and -0.005 % (capmim_rf) of it, from the grid (their
unit copies in P13). The rest is what the extraction adds to the top plate, 20.6 to 21.5 fF for
each c_if (P13). The trials of T1 were made on the earlier 21.32 um unit. There a lone unit
accounted for about 4.9 fF of the 25.2 to 25.7 fF that each top plate got (P4), two units for
about 9.7 fF, and the track and tabs for the remainder.

The wiring is equal between the capacitors to within what the geometry allows. A and D have
the two outer tracks, each beside one other track, and B and C the inner ones. The
outer tracks couple more to the substrate and less to their neighbours, so A and D read 0.91 to
0.94 fF (0.07 %) more than B and C (P13). I and Q differ by that much at most (A against C, B
against D).

How the track was chosen (T1, top plate's extracted wiring a capacitor, c_if of 21.32 um units):

| top-plate route | wiring |
|---|---|
| TopMetal2 tracks 2 um wide across the whole array and the band, TopVia2 from each tab | 37.5 to 40.1 fF (2.7 to 2.9 %) |
| the same with 4 um and 6 um between tracks | 37.8 to 39.3 fF |
| Metal5 tracks 0.62 um wide over the tabs' span, 1 um apart | 27.0 to 28.4 fF |
| the same, 2 um apart (as drawn) | 25.2 to 25.7 fF |
| the same, 3 um apart | 24.6 to 25.6 fF |

The TopMetal2 design met the row at 2.9 %, but the same parasitics over the 10 % lower kit
capacitance of cap_bcs, which that crossing takes the value against, come to 3.3 %. For the
design as drawn the same estimate gave 2.1 %. Both were estimates for the 21.32 um units, and
the crossing run of those cells gave 2.08 % (P12). The present cells give 1.81 % at cap_bcs
(P14, see Crossings).

## Crossings

`make crossings` runs each test cell's bench at the six crossings of the supply, temperature and
passive ranges (P14). The rows stay those of the sign-off. At a crossing the rload and cap benches
take each value against a unit copy, the kit devices of the cell's own LVS schematic simulated in
the same run, so that the row holds what the layout adds and not the process spread. The two
benches have no supply, so at the four supply crossings they run at the crossing's process and
temperature at 1.2 V. The dp bench keeps the core's bias at tt (its gate diode, ibias and the
drain voltages at the LO crossover) and takes the crossing's process, temperature and supply.

| crossing | process, temp, vdd, res and cap | dp offset (uV) | dp dc gain | rload unit A (ohm) | rload error | capmim unit A (fF) | capmim_rf unit A (fF) | cap error |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, -40 C, 1.08 V, typ | 0.338 | 5.57 | 869.13 | 0 % | 1319.3 | 2999.4 | 1.630 % |
| ss_hot | ss, 125 C, 1.08 V, typ | 0.360 | 4.29 | 888.92 | 0 % | 1320.1 | 3001.2 | 1.629 % |
| ff_hot | ff, 125 C, 1.08 V, typ | 0.388 | 4.21 | 888.92 | 0 % | 1320.1 | 3001.2 | 1.629 % |
| ff_cold | ff, -40 C, 1.32 V, typ | 0.358 | 5.36 | 869.13 | 0 % | 1319.3 | 2999.4 | 1.630 % |
| ss_bcs | ss, 27 C, 1.2 V, res_bcs, cap_bcs | 0.344 | 5.04 | 790.97 | 0 % | 1188.3 | 2701.1 | 1.809 % |
| ff_wcs | ff, 27 C, 1.2 V, res_wcs, cap_wcs | 0.368 | 4.89 | 958.96 | 0 % | 1450.9 | 3299.1 | 1.482 % |

Every cell meets its row at every crossing: diffpair_offset (at most 50 uV), rload_value_error
(at most 2 %) and cap_value_error (at most 3 %). A load resistor reads 874.96 ohm at tt (P13),
and its unit copy 9.6 % less at res_bcs and 9.6 % more at res_wcs (P14). That is the process
spread which the unit copy takes out.

- The rload error is 0 at every crossing because the passive cells are extracted with "c": the
  extracted resistor is the kit device at the drawn size, so the figure only catches a wrong size
  or a device that Magic reads otherwise.
- The capacitor error grows at cap_bcs (1.81 %) and shrinks at cap_wcs (1.48 %), because the
  wiring's own capacitance stays while the MIM capacitance moves by about 10 %.
- The dp dc gain falls at 125 C with the pair's gm, while the offset stays between 0.338 and
  0.388 uV.

## DRC and LVS

All nine cells are clean in the kit's KLayout deck and match their schematics in LVS (P4, again
P7 with the core-size pair and quad, and P13 with the 128 um pair and the resized loads and
capacitors). In P13 the drc, lvs and pex checks stay open only on the mirror and guardring
cells, which are not drawn yet.
signoff ran no density and no antenna rules. The dummies are shorted devices, so LVS drops them
on both sides.

## Own layout checks

`make checks` runs three KLayout scripts of the project on every built cell (P6). P9 gives the
same figures with the core's pair and switch, and P16 with the resized cells of P13. Each prints
its worst case with its place and value, and exits 1 on a violation and 2 on an input it cannot
read. The rule numbers come from the kit's DRC table.

- necmix/checks/guard_ring.py finds the ring as p+ active under Metal1, outside NWell. The ring
  must close around every device body (active, gate poly, MIM), and every part of it must lie
  within 1 um in x and y of a contact. A gap is measured as the width that closes it.
- necmix/checks/latchup.py measures LU.b over every part of each N+ area (active outside pSD
  and NWell), as a Euclidean distance to the nearest contacted p+ tie outside NWell. The kit's
  deck flags only an N+ area with no part within 20 um, so a strip that starts beside a tie
  passes the deck and fails here.
- necmix/checks/wide_metal.py checks M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR as the
  kit's deck words them, with TopMetal2 under IND left out of the wide lines.

| cell | ring | LU.b, farthest N+ from a tie | closest wide-line space |
|---|---|---|---|
| diffpair | closed, 1 hole | 3.040 um | none within twice the rule |
| diffpair_small | closed, 1 hole | 3.040 um | none within twice the rule |
| quad | closed, 1 hole | 4.170 um | M3.e 0.240 um (rule 0.240 um) |
| quad_small | closed, 1 hole | 3.400 um | M3.e 0.240 um (rule 0.240 um) |
| pair_quad | closed, 2 holes | 4.170 um | M3.e 0.240 um (rule 0.240 um) |
| rload | closed, 1 hole | no N+ | none within twice the rule |
| rload_bias | closed, 1 hole | no N+ | none within twice the rule |
| capmim | closed, 1 hole | no N+ | M5.f 0.600 um (rule 0.600 um) |
| capmim_rf | closed, 1 hole | no N+ | M5.f 0.600 um (rule 0.600 um) |

Every cell passes all three. Two spaces sit exactly at their rule. In the quads it is 0.240 um
between the 1.12 um Metal3 drain bus and the 0.30 um Metal3 line below it, and in the arrays it
is 0.600 um between a row's Metal5 bottom-plate sheet and the Metal5 of the dummy strips.

tests/test_own_checks.py draws planted shapes at and one 5 nm step past each number, and
compares one planted violation of each rule with the kit's own deck (run_drc.py with the
metal1, metaln, topmetal2 and latchup tables). The two agree on the rule, the place and the
space to 1 nm.
