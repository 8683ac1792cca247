# Primitive test cells: datasheet

These are the cells that `signoff run signoff/primitives.toml` signs off. necmix/build.py draws
each one from cells/sizes.toml, where each cell also declares the DC current of every port
that carries one. The figures come from four runs, all made on 2026-12-23 with signoff 1.6c:

| run | what was run |
|---|---|
| P0 | `make layouts`, `signoff extract signoff/primitives.toml diffpair quad` and `python3 -m necmix.measure.network` on the cells as they landed before this rework (commit 0f79749) |
| P1 | `make layouts` and `signoff run signoff/primitives.toml -v` on the cells described here |
| P2 | `signoff extract signoff/primitives.toml diffpair quad` after P1, then `python3 -m necmix.measure.network` on build/extracted/CELL.spice |
| P3 | `klayout -zz -r necmix/checks/capacity.py` on each GDS of P1 at the currents of cells/sizes.toml |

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

| cell | each device | placement | current | area | wiring C (rc) |
|---|---|---|---|---|---|
| diffpair | 64 um / 0.13 um, 32 fingers of 2 um | D + ABBABAAB x 4 + D | 1.5 mA a device, 3 mA tail | 271.87 um2 | 87.63 fF |
| diffpair_small | 16 um / 0.13 um, 8 fingers of 2 um | D + ABBABAAB + D | 0.375 mA a device, 0.75 mA tail | 98.55 um2 | 24.01 fF |

Each gate is contacted on one side only. g_p is contacted on a Metal1 line above the row and
g_n on one below, so the two gate nets never run side by side.

| port | metal | where | capacity, diffpair (P3) | tightest element |
|---|---|---|---|---|
| d_p | Metal3 | bus above the row | 2.24 mA | the bus, 1.12 um |
| d_n | Metal3 | bus below the row | 2.24 mA | the bus, 1.12 um |
| tail | Metal3 | sheet over the row | 4.0 mA | the sheet, 2.0 um |
| g_p | Metal2 | pad at the left end of g_p's line | no DC current | |
| g_n | Metal2 | pad at the right end of g_n's line | no DC current | |
| vss | Metal1 | ring, bottom side | no DC current | |

The block must tap d_p, d_n and tail through via arrays of its own. Each bus and the sheet are
whole pins, so the block can tap them anywhere along their length.

Extracted figures of the core-size pair (ohm and fF):

| figure | as landed (P0) | now (P2) |
|---|---|---|
| d_p to device A's drains | 12.03 | 0.725 |
| d_n to device B's drains | 12.03 | 0.725 |
| tail to device A's sources / B's | 9.94 / 9.94 | 0.373 / 0.372 |
| g_p to device A's gates | 7.49 | 14.51 |
| g_n to device B's gates | 7.49 | 14.51 |
| g_p to g_n | 12.04 | 0.87 |
| g_p to d_p / g_n to d_n | 2.12 / 2.12 | 2.34 / 2.34 |
| g_p to d_n / g_n to d_p | 1.06 / 1.06 | 0.87 / 0.87 |
| d_p to d_n | 0.62 | 0.22 |

Contacting each gate on one side nearly doubles the gate resistance, to 14.5 ohm. That is small
against a 100 ohm differential source, and in exchange the g_p to g_n coupling falls from
12.0 fF to 0.87 fF.

Offset row (diffpair_offset, at most 50 uV). The `dp` bench uses an ideal 2.4 mA tail sink,
583 ohm ideal loads to vdd, gates at 0.8 V and a DC sweep of the differential input (P1):

| corner | offset | dc gain (diagnostic) |
|---|---|---|
| tt | 1.52 uV | 4.564 |
| ss | 1.50 uV | 4.883 |
| ff | 1.54 uV | 4.331 |

The wiring now costs the pair 0.02 dB of dc gain at tt (4.564 against the 4.574 that the same
bench gave with "c" extraction). Before this rework it cost 0.18 dB (4.482). The operating
point is still the plan's first cut, not yet the core's (pending row necmix:dp_operating_point).

## quad (commutating switch quad)

| cell | each switch | placement a row | current | area | wiring C (rc) |
|---|---|---|---|---|---|
| quad | 8 um / 0.13 um, 4 fingers of 2 um | D + ABAB + D | 1.5 mA a switch | 127.89 um2 | 34.30 fF |
| quad_small | 4 um / 0.13 um, 2 fingers of 2 um | D + AB + D | 0.75 mA a switch | 100.15 um2 | 21.27 fF |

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

| port | metal | where | capacity, quad (P3) | tightest element |
|---|---|---|---|---|
| a | Metal3 | sheet over row a | 4.0 mA | the sheet, 2.0 um |
| b | Metal3 | sheet over row b | 4.0 mA | the sheet, 2.0 um |
| out_p | Metal3 | row a's top bus and row b's upper bus | 1.52 mA a switch | a 0.38 um drain stub, which carries two fingers |
| out_n | Metal3 | row a's lower bus and row b's bottom bus | 1.52 mA a switch | a 0.38 um drain stub |
| lo_p | Metal2 | left connector, both rows | no DC current | |
| lo_n | Metal2 | right connector, both rows | no DC current | |
| vss | Metal1 | ring, bottom side | no DC current | |

The quad holds 1.5 mA a switch with 1 % to spare (P3). The drain stub is as wide as the PCell's
0.51 um stripe pitch allows beside a 0.21 um source stub, under the 0.39 um at which Mn.e asks
for more space. quad_small has the same stub with two fingers, so it holds 0.76 mA a switch.

The four switches, extracted (ohm and fF):

| figure | as landed (P0) | now (P2) |
|---|---|---|
| out_p to its lo_p switch (row a) / its lo_n switch (row b) | 15.58 / 25.37 | 4.113 / 4.113 |
| out_n to its lo_n switch (row a) / its lo_p switch (row b) | 15.58 / 25.37 | 4.113 / 4.113 |
| a to out_p / a to out_n | 2.51 / 2.30 | 4.121 / 4.116 |
| b to out_n / b to out_p | 2.51 / 2.30 | 4.121 / 4.116 |
| a to the sources of the lo_p switch / of the lo_n switch | 11.68 / 11.56 | 1.446 / 1.378 |
| lo_p to its gates in row a / lo_n to its gates in row a | 8.96 / 8.96 | 9.23 / 9.39 |
| lo_p to vss / lo_n to vss | 3.20 / 3.73 | 2.53 / 2.66 |
| lo_p to lo_n | 1.31 | 1.28 |
| lo_p to out_p / lo_p to out_n | 0.65 / 0.61 | 0.56 / 0.56 |
| lo_n to out_p / lo_n to out_n | 0.61 / 0.64 | 0.56 / 0.56 |

All four switches see the same resistance to their output pin, and a and b couple to out_p and
out_n within 0.13 %. Three figures still differ between the lo_p and lo_n switches:

- lo_n couples 0.12 fF (4.8 %) more to vss than lo_p. With both-end contacts, lo_n's far lines are
  the outermost lines of each row, nearer the ring, while lo_p's far lines face the shield. The
  difference is about 0.4 % of the 29 fF of gate oxide that each LO net drives (2.08 um2 at the
  2.45 nm of the SG13G2 Process Specification, section 2.16).
- Gate resistance differs by 1.7 % (9.23 against 9.39 ohm).
- The resistance from a to the switches' sources differs by 0.07 ohm (1.446 against 1.378 ohm),
  although the row turns into itself under a half turn. The difference sits in the reduced
  network that Magic's resistance extraction writes, and 0.07 ohm is well under a switch's on
  resistance.

Pattern. ABAB puts the lo_p and lo_n centroids 1.02 um apart. Two arrangements of two units a
switch make them coincide, and neither is used:

- ABBA puts two fingers of one switch on the middle source stripe. At 1.5 mA a switch that stripe
  carries 0.75 mA, and a 0.21 um stub carries 0.6 mA. The primitive refuses ABBA above 1.2 mA a
  switch.
- Row b as a shifted copy of row a, with the roles of A and B exchanged, would make the centroids
  coincide with ABAB. lo_p would then join row a's left connector to row b's right one, and lo_n
  the other two, so the LO nets would cross between the rows and their connectors would differ.

A gradient across 1.02 um moves the switches' threshold by far less than their random mismatch.

Antenna. signoff runs no antenna rules, so the tests run the kit's antenna deck on every test
cell, and all are clean. Each LO net has 2.08 um2 of gate, so Ant.b (200) allows 416 um2 of
metal on it. The quad itself uses 8.02 um2 of this, which leaves 407.98 um2 for the block's LO
route. A test adds a Metal2 strap to lo_p 1 um2 under and 1 um2 over that figure, and the kit's
deck passes the first and flags the second. The block's own antenna run stands pending as
necmix:antenna_lo.

## pair_quad and the ring's placements

Every ring has its contacts on a 0.36 um pitch from its cell's origin, corners included, and
each side's centre line lies on a pitch multiple. Two cells whose origins are a whole number of
pitches apart can therefore be placed in two ways:

- They can share a ring side, with the two centre lines on one line. The shared side's shapes
  coincide.
- They can keep facing centre lines 3 pitches (1.08 um) apart or more. pSD.b sets this spacing.

pair_quad places the core-size quad with its left ring side on the core-size pair's right side,
their bottom sides on one line (47.76 x 12.84 um, 613.24 um2, P1).

## DRC and LVS

All five cells are clean in the kit's KLayout deck and match their schematics in LVS (P1).
signoff ran no density and no antenna rules. The dummies are shorted devices, so LVS drops them
on both sides.
