# Design review: the project's table

One row for each finding of the design review of the plan ("Design review of the necmix
plan", findings DR-1 to DR-8) and of the second review of the plan (cases R2-1 on). Each row
names the test or run that covers it and where its figure is, or says 'not built yet' and
which part of which issue brings it. Later issues fill their rows.

| finding | what covers it | where the figure is | state |
|---|---|---|---|
| DR-1 headroom: legal LO pins, a real mirror tail, every corner | not built yet: size.py's tests (a declared LO outside 0..vdd refused, a chain that fails at ss reported) and the sizing report, from the sizing issue, parts 2 and 7 | docs/sizing.md, once written | open |
| DR-2 core_current counted once, with its sign | not built yet: the post-script test with a resistor on vdd and a known bias current, from the sizing issue, part 5 | tests of necmix/measure/, once written | open |
| DR-3 the CI budget | the whole `.ci/run` time on two cores (`taskset -c 0,1`) and the per-check times from signoff's log, below; the extracted conv and twotone times come with the core's layout issue, part 6 | this table, DR-3 times | partly: only the primitives run so far |
| DR-4 the noise bench as a command bench with a steady figure | not built yet; no issue filed; its row stands pending as necmix:spec:nf_dsb | - | open |
| DR-5 a 40-sample pass that flips later | not built yet: the 300-sample long form, from the issue that brings image_rejection; pending as necmix:image_rejection_300 | docs/, once run | open |
| DR-6 the core's sizes in one place | tests/test_testcells.py: test_a_size_changed_in_one_place_reaches_the_layout (a resized copy of cells/sizes.toml reaches the drawn devices) and test_every_listed_cell_gets_its_schematic. Not built yet: the test that resizes the core's schematic in a copy (the other primitives' issue, part 8), the gilbert_pair half-width test, and the dp bench's operating point read from the core (pending as necmix:dp_operating_point) | pytest output of `make test` | partly |
| DR-7 one testbench for CACE and signoff | not built yet: tb_conv and tb_twotone with CACE tokens and the committed substitution, from the sizing issue, part 4. The dp bench is a plain signoff deck until then | - | open |
| DR-8 iterate with `signoff sim` and `--only`, whole runs for the landing | a way of working, nothing in the product: the dp bench was iterated with `signoff sim signoff/primitives.toml dp --corner tt` | - | followed |
| R2-1 a slow CI run must not sign off the mixer without its wiring resistance | held for the plan (its fallback to "c"). signoff/qmixer.toml now signs off qmixer and gilbert_pair with "rc" always and says why; tests/test_config.py holds that, and that every MOS test cell is "rc". The block is not built, so the rule stands pending as necmix:qmixer_rc_always. The shortest run that shows the case: the `dp` bench on the diffpair cell at tt gives a dc gain of 4.482 with "rc" and 4.574 with "c" (0.18 dB of the pair's gain lost in its own wiring), and an offset of 2.78 uV with "rc" against 1.6e-7 uV with "c" | docs/primitives.md, offset section; runs of 2026-12-23 | open until the block is extracted |

## DR-3 times

Measured on 2026-12-23, `.ci/run` on clean clones of the first primitives issue's work,
with an empty HOME (signoff runs with `-j 1` each, the two side by side):

| run | time |
|---|---|
| whole `.ci/run`, all 8 cores of the machine | 69 s |
| whole `.ci/run`, `taskset -c 0,1` | 76 s |
| pytest (85 tests, 24 of them KLayout runs), two cores | 45 s |
| signoff primitives on two cores: drc of 4 cells / lvs / pex ("rc") | 12 s / 2 s / 2 s |
| signoff primitives on two cores: spec, `dp` at 3 corners | 17 s |

The ledger of the necmix architecture (section "Budgets") gives about 1 core-minute to the primitive
benches and 10 to DRC, LVS and extraction of all cells; the four cells drawn so far use
well under a minute of it.
