# Primitive test cells: datasheet

The cells that `signoff run signoff/primitives.toml` signs off, drawn by necmix/build.py from
cells/sizes.toml. Every figure below comes from one run: `make mixer` on 2026-12-23 with
signoff 1.6c (its log is build/signoff-primitives.txt), unless the line names another run.

## diffpair (interdigitated sg13_lv_nmos pair)

| cell | each device | placement | area | wiring C (rc) |
|---|---|---|---|---|
| diffpair | 64 um / 0.13 um, 32 fingers of 2 um | D + ABBABAAB x 4 + D | 244.47 um2 | 71.78 fF, 536 resistors |
| diffpair_small | 16 um / 0.13 um, 8 fingers of 2 um | D + ABBABAAB + D | 92.69 um2 | 20.67 fF, 133 resistors |

Ports: d_p, d_n (Metal3, left and right), g_p, g_n (Metal2 gate connectors, left and
right), tail (Metal3 pad at the centre), vss (the substrate ring, Metal1). Each row end
holds a two-finger dummy, gate on vss, source and drain on tail; the LVS schematic lists
the two as one device of four fingers. Every gate finger is contacted at both ends.

The pattern ABBABAAB is common-centroid in each repeat of eight, and it reverses into its
own swap, so the whole cell turns into itself under a half turn with p and n exchanged:
the wiring that one device sees, the other sees too.

Offset row (diffpair_offset, at most 50 uV; bench `dp`: ideal 2.4 mA tail sink, 583 ohm
ideal loads to vdd, gates at 0.8 V, DC sweep of the differential input):

| corner | offset | dc gain (diagnostic) |
|---|---|---|
| tt | 2.78 uV | 4.48 |
| ss | 2.74 uV | 4.81 |
| ff | 2.82 uV | 4.22 |

The residual of about 2.8 uV appears only with wiring resistance: the same bench on the
same cell extracted with "c" gives 1.6e-7 uV and a gain of 4.574, equal to the schematic's
(`signoff sim` of `dp` at tt with parasitics "c" in a copy of the configuration, 2026-12-23).
Its source in the extracted resistor network was not traced. The operating point is the
plan's first cut, not yet the core's (pending row necmix:dp_operating_point).

## quad (commutating switch quad)

| cell | each switch | placement a row | area | wiring C (rc) |
|---|---|---|---|---|
| quad | 8 um / 0.13 um, 4 fingers of 2 um | D + ABAB + D | 117.40 um2 | 25.49 fF, 131 resistors |
| quad_small | 4 um / 0.13 um, 2 fingers of 2 um | D + AB + D | 95.36 um2 | 16.81 fF, 79 resistors |

Ports: a, b (Metal3 pads at the centre of each row), lo_p, lo_n (Metal2 connectors, left
and right, each joining both rows), out_p, out_n (Metal3, left and right of row a), vss.
Row a holds the switches on a (out_p/lo_p and out_n/lo_n); row b is row a's mirror image
on b (out_n/lo_p and out_p/lo_n), so the four switches have one geometry. The outputs
cross between the rows on Metal3 columns of one length. The quad has no row of its own;
the core's image rejection and gain prove it.

## DRC and LVS

All four cells: no violation in the kit's KLayout deck (density and antenna rules not run,
as signoff notes), and LVS matches devices and ports (same run).
