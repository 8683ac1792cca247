Design review
=============

This is the project's own table of the findings of the reviews of the plan ("Design review of
the necmix plan" and its later findings), each with the test or run that covers it today. A
finding is rated high when it would let a wrong sign-off or a missed binding row through,
medium when it would give a wrong figure or a run that cannot finish, and low when it costs
only time or touches a stretch row.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 24 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - DR-1 Headroom with legal LO pins, a real mirror tail and every corner
     - The only gain trial drove the switch gates at 1.05 +- 0.45 V (peak 1.5 V, above the pin
       rule) with an ideal tail. With a real 1:40 mirror tail and a legal DC-coupled LO
       (0.7 +- 0.5 V), nodes a and b sat at 0.3 V and the tail was in triode at 1.8 mA. The
       gain was 5.1 to 5.8 dB over tt, ss and ff against the 8 dB row.
     - high
     - The block may AC-couple its LO and RF inputs and bias the gates inside, because the rule
       is on the pins. Sizing works under the benches' own conditions at every corner and
       checks the whole headroom chain at the LO crossover at ss before anything is drawn.
     - tests/test_size.py refuses a declared LO one step past either rail at each of 1.08, 1.2
       and 1.32 V (test_drive_one_step_past_a_rail_is_refused) and reports a chain that fails
       at ss (test_pair_margin_at_ss, test_tail_at_ss_every_supply). doc/sizing.md shows the
       chain at every corner and supply from the sizing run of 2026-12-24 15:16 UTC at commit
       1027a40. A tail mirror stayed in triode in every design that kept the pins legal, so
       the core became pseudo-differential (S1 below).
   * - DR-2 core_current counted the bias reference twice, and its sign was open
     - The reference source hung from the one vdd source and the figure added I(ibias) to
       I(vdd) again, so a true 3.0 mA read 3.2 mA and failed. ngspice gives a negative I(vdd)
       for a source that delivers current, and a figure with that sign would pass the 3 mA
       limit at any current.
     - high
     - One vdd source feeds the pin and the reference. core_current is minus its mean current,
       so each current is counted once.
     - tests/test_measure.py, test_conv_through_ngspice: a resistor on vdd, a bias source and a
       pulse source, all on the one vdd source, read as the sum of their currents, positive.
       A double count of the bias or a flipped sign misses by 0.25 mA or by the sign.
       xschem/tb_conv.sch feeds ibias from the bench's one vdd source, and the schematic reads
       2.23 to 2.49 mA over the corners (doc/qmixer.md).
   * - DR-3 The CI budget did not add up
     - 40 samples at 60 s each are 40 core-minutes, not the 20 written. With twotone, noise,
       compare at three corners and the W fault, the simulations alone came to about 82
       core-minutes, more than 60 minutes on 2 cores before DRC, LVS and installs.
     - medium
     - A ledger by run count (necmix architecture, "Budgets") with conv at 25 s, twotone at
       75 s, noise at 6 minutes in CI and compare at tt only, about 50 core-minutes in all. It
       is measured on the first extracted core before more rows are added.
     - Partly built. The whole ``.ci/run`` time on two cores (``taskset -c 0,1``) and on all
       eight, each sign-off's wall time and core-minutes, and the per-check times from
       signoff's log stand in "DR-3 times" below, with the times before and after each view
       was built once. At schematic level one conv run takes 5.6 s
       and one twotone run 19.2 s on one core with KLU (doc/qmixer.md, Run times). The
       extracted per-run times come with "The core laid out whole", part 7.
   * - DR-4 The noise bench could not work as a plain deck, nor give a steady figure
     - A deck cannot place trnoise sources inside the extracted subcircuit. A 15-minute record
       holds about 4 to 14 independent bins in 9 to 11 MHz, which gives 1 to 2 dB of spread
       that moves between landings.
     - low
     - A ``command`` bench edits a copy of $SIGNOFF_NETLIST, and the band is widened to 2 to
       18 MHz. N_source is computed from 4kT * 100 ohm and the sideband gains measured in the
       same run. The bench prints its bin count and 1-sigma spread, and the long record goes
       in the datasheet.
     - Not built yet, and no open issue brings it. The planned tests size each trnoise source
       against 4kTR and 4kT gamma gm by hand and run the bench on a resistor-only netlist of
       known noise figure. The row stands pending as necmix:spec:nf_dsb.
   * - DR-5 A 40-sample image-rejection pass can flip after an unrelated layout edit
     - Samples are drawn per device, so a changed device list draws a new set. With 1 % of
       samples under 30 dB, a later run fails with probability 1 - 0.99^40 = 33 %.
     - high
     - The issue that brings the row also runs 300 samples and records both worsts. A
       300-sample worst under 30 dB is a listed miss until the design removes it.
     - At schematic level the 300-sample worst is 40.24 dB (sample 231, run at commit
       bec99d2) and the 40-sample worst 40.60 dB (sample 36, run at commit 8f039c4), both in
       doc/qmixer.md. The long form is run again on the extracted block.
   * - DR-6 The core's sizes were kept in four places
     - After the core is resized, the hand-written primitive test netlists, the bench bias
       values and the reference design's half widths stay stale. CI keeps passing rows on
       cells that the core no longer uses, and the study compares against a stale design.
     - high
     - The schematic is the one source of sizes, and xschem/drive.toml of the drive. The
       primitive test cells' LVS netlists are written at build time from cells/sizes.toml and
       the core's netlist.
     - Partly built. Every test cell that stands for a part of the core names the core's
       instances and takes its sizes from its netlist and its port currents from its operating
       state at tt under the LO (necmix/coreop.py, R6-2). In tests/test_testcells.py,
       test_a_switch_size_changed_in_a_copy_of_the_schematic_reaches_the_quad and
       test_a_passive_size_changed_in_the_core_reaches_the_test_cells resize a copy of
       xschem/qmixer.sch and find the new sizes in the drawn quad, rload and capmim cells;
       test_port_currents_come_from_the_core_s_operating_state holds the currents to hand sums
       of each state's device currents. The dp bench takes its bias from the crossover state
       (primitives datasheet, run P10). Not built yet is the test that holds gilbert_pair to half the core's
       transconductor width and current (no open issue).
   * - DR-7 CACE and signoff read different deck dialects
     - signoff decks use {vdd} and get models, corner and cells from signoff, while CACE
       substitutes only CACE{...}. A datasheet sweep would run every point at 1.2 V and 27 C
       while labelling it otherwise, or stop on an unknown parameter.
     - medium
     - Each testbench is written once with CACE tokens, and a committed substitution makes the
       signoff form. The fallback runs it in plain ngspice with the corner's .lib lines.
     - xschem/tb_conv.sch and tb_twotone.sch carry CACE tokens, and necmix/decks.py writes
       their signoff form and a plain ngspice form. tests/test_decks.py holds the signoff form
       free of models, temperature and tokens with the drive as {vdd} expressions
       (test_signoff_form_of_each_bench, test_the_deck_follows_the_drive_file), and the ngspice
       form's corner, temperature, supply and drive (test_ngspice_form_holds_the_conditions).
       The test over each datasheet point comes with the CACE datasheets, which no open issue
       brings (pending as necmix:cace). The dp bench is a plain signoff deck until then.
   * - DR-8 Issues of three hours cannot hold whole flow runs
     - One whole qmixer run takes 30 to 60 minutes and CI as long again, so an issue that
       iterates on whole runs gets one or two attempts.
     - low
     - Iterate with ``signoff sim ... --corner tt`` and ``signoff run ... --only
       drc,lvs,pex``, and keep the whole run for the landing. Each layout stage and each
       recorded attempt at a missed row is an issue of its own.
     - Nothing in the product, because this is a way of working. The dp bench was iterated
       with ``signoff sim signoff/primitives.toml dp --corner tt``.
   * - R2-1 The budget's fallback to "c" would sign off the block without wiring resistance
     - The plan let the blocks drop to parasitics "c" when a run was over budget. The ``dp``
       bench on the diffpair cell at tt gives a dc gain of 4.482 with "rc" and 4.574 with "c"
       (0.18 dB of the pair's gain lost in its own wiring), and an offset of 2.78 uV with "rc"
       against 1.6e-7 uV with "c". In the block the same loss, the supply and tail drops and
       the resistive I/Q imbalance would all vanish.
     - high
     - qmixer and gilbert_pair are signed off with "rc" always. An over-budget run is met by
       sharing the cores and moving long forms to the datasheet, never by a condition or the
       extraction.
     - signoff/qmixer.toml signs off qmixer and gilbert_pair with "rc" and says why. In
       tests/test_config.py, test_core_and_reference_are_signed_off_with_rc holds that, and
       test_every_mos_test_cell_is_extracted_with_rc holds "rc" on every MOS test cell. The dp
       figures are in doc/primitives.md (offset section), from runs of 2026-12-23. The block
       is not built, so the rule stands pending as necmix:qmixer_rc_always until "The core laid
       out whole", part 3, extracts it.
   * - R3 Parts of the specification that the plan had not placed
     - The plan had no own measure of the kit's LU.b and wide-metal space rules, no run at the
       crossings of the supply and temperature range, no rule against m= on the project's own
       subcircuits, and its review table lived where the specification does not put it. Each
       would have left a part of the specification unbuilt with nothing in the pending list to
       show it.
     - high
     - The plan places each of them (necmix architecture, "Crossings", "qmixer, the core
       block", "The project's own checks", "Review table" and "Sign-off"), with a named
       ``necmix:`` row in signoff/pending for each part until it exists.
     - The review table is this document. tests/test_own_checks.py holds necmix/checks/
       latchup.py and wide_metal.py to planted shapes at and one 5 nm step past each number
       (test_latchup_at_and_past_the_distance, test_wide_metal_at_and_past_each_number), and
       ``make checks`` runs both on every built cell (primitives datasheet, run P6). The
       crossings' figures are in the primitives datasheet (run P12) and in doc/qmixer.md
       (crossings run of 2026-12-24 18:03 UTC at commit 3da4d2b), both from ``make crossings``.
       tests/test_crossings.py holds signoff/crossings.toml to the six crossings
       (test_the_configuration_names_exactly_the_six_crossings,
       test_a_wrong_crossing_is_refused_by_name). tests/test_qmixer_schematic.py holds the core's schematic to kit devices
       with no multiplier but m=1 (test_only_kit_devices_and_no_multiplier_but_one).
   * - R4-1 Budget under "rc"
     - A 150 ns conv-like run of the extracted pair and two quads took 104 s, against 25 s in
       the ledger. With the block's own wiring the total passes 60 minutes on 2 cores.
     - high
     - ``options = "klu"`` in [spice] (27 s, the same figures to six digits), held by a test
       that runs one conv bench under both solvers. The noise record is a step count.
     - tests/test_solvers.py runs the conv bench under KLU and under Sparse 1.3 at tt and holds
       the gains within 0.01 dB, on the schematic until the block is extracted. At schematic
       level KLU takes conv from 7.7 to 5.6 s and twotone from 25.2 to 19.2 s on one core
       (doc/qmixer.md). The extracted per-run times join "DR-3 times" with "The core laid out
       whole", part 7.
   * - R4-2 Gain budget under "rc"
     - The same deck lost 2.45 dB to wiring. 1.3 dB of it came from the pair's drain network
       only because the deck held the pair in triode (nodes a and b at 0.21 V, 90 mV across
       it). A bench with a mirror tail and the LO at 1.0 +- 0.45 V lost 0.37 dB.
     - high
     - The pair keeps 100 mV above its Vdsat at ss, size.py sizes for 8 dB plus the measured
       loss plus 1 dB, and the via arrays follow the kit's current table (necmix
       architecture, "qmixer, the core block", layout loss).
     - doc/sizing.md (sizing run of 2026-12-24 15:16 UTC at commit 1027a40): the core-size
       pair and quad test cells lose 0.56 dB at tt and 0.58 dB at ss to their wiring, so the
       proposal is sized for 9.58 dB at every corner and reaches 10.09 dB at its least. The
       pair keeps 181 mV over its Vdsat at ss and 1.2 V. The earlier run (commit 8e99618)
       took the loss of three 8 um quad cells in parallel, 0.63 and 0.66 dB.
       tests/test_size.py, test_predicted_against_simulated_gain, holds the first-order gain
       within 2 dB of a simulation at tt. With the pair's gm at the LO crossover (R6-2) it is
       2.42 dB apart, so the test stays in as a listed miss (necmix:tests:predicted_gain). The
       block's own loss on the schematic and on the "rc" netlist comes with "The core laid out
       whole", part 6. The sizing run of 2026-12-24 17:31 UTC at commit ff63bd5 splits the
       predicted loss at ss, 125 C, 1.08 V: 0.64 of its 0.73 dB (wiring at 27 C) stays with
       every wiring resistor at a millionth of its value, so most of it is the wiring's
       capacitance, and the wiring at 125 C adds 0.027 dB. tests/test_size_crossings.py,
       test_the_hot_loss_by_hand_from_the_wiring_s_share_and_its_coefficient, holds that step to
       the resistive share times 0.003 a kelvin over 98 K (0.026 dB).
   * - R4-3 Crossings at 1.08 V drive the LO above the rail
     - A fixed 0.7 +- 0.5 V LO peaks at 1.20 V on a 1.08 V supply.
     - high
     - LO and RF levels are declared as fractions of vdd and written as {vdd} expressions
       (necmix architecture, "Conditions shared by every block bench").
     - size.py refuses a drive whose LO or RF pins leave 0 to vdd at 1.08, 1.2 or 1.32 V
       (tests/test_size.py, the test_drive tests), and doc/sizing.md prints the pin levels at
       each supply. The crossing runs drive the conv bench at those levels (doc/qmixer.md,
       Crossings, from the crossings run of 2026-12-24 18:03 UTC at commit 3da4d2b), and no
       device sees more than 1.287 V at ff, -40 C and 1.32 V.
   * - R4-4 Passive crossings cannot run as written
     - ``signoff sim --corner`` takes only corners of the configuration. At res_bcs the rload
       error reads about 10 % against the 2 % row, so the value rows miss there by
       construction.
     - medium
     - signoff/crossings.toml, run only by ``signoff sim``. A value error is taken against the
       kit model at that corner (necmix architecture, "Crossings").
     - signoff/crossings.toml includes both locked limits files, so its rows are the locked
       ones, and ``make crossings`` runs it. The rload and cap benches simulate a unit copy of
       each passive cell (its LVS schematic under another name) in the same run, and
       ``python3 -m necmix.measure.values --against model`` takes each value against it. signoff
       refuses a supply corner for a deck that never uses {vdd}, and the locked rows cannot say
       why, so the two benches run at a supply crossing's process and temperature at 1.2 V.
       tests/test_values.py, test_at_res_bcs_the_unit_moves_with_the_model_and_a_schematic_copy_reads_no_error
       and test_against_picks_the_reference_of_the_row_figure. At the crossings (primitives
       datasheet, run P12) the rload error reads 0 and the cap error 1.70 to 2.08 %.
   * - R4-5 Own checks differ from the kit
     - M1.f (0.6 um beside Metal1 wider than 10 um) was missing. Planted spaces of 0.219 and
       0.221 um are off the 5 nm grid, so a check written with <= passes both and still flags
       a legal 0.220 um gap. TopMetal2 under IND is exempt in the kit, and a check keyed on
       nSD finds no N+ in the kit's nmos.
     - medium
     - Rule numbers are read from the kit's table, planted values lie on the grid, and N+ is
       Activ outside pSD and NWell (necmix architecture, "The project's own checks"). The
       project's LU.b check is stricter than the kit's deck, which flags only N+ that touches
       nothing within 20 um.
     - tests/test_own_checks.py. The planted widths, runs and spaces lie on the 5 nm grid at
       and one step past each number of M1.e, M2.e, M1.f, M3.f and TM2.bR, with TopMetal2 under
       IND passed (test_wide_metal_covers_metal5_and_leaves_inductors_out). N+ is Activ outside
       pSD and NWell, and a diagonal corner 12 and 16 um off a tie reads 20 um
       (test_latchup_measures_the_diagonal).
       test_one_planted_violation_of_each_rule_against_the_kit_deck compares one violation of
       each rule with the kit's run_drc.py (rule, place, and space to 1 nm). On the same run an
       N+ strip that starts 1 um from its tie and runs to 38 um passes the deck and fails the
       project's check.
   * - L1 Every high-current exit was one Via2 on a 0.29 um Metal3 stub
     - The pair's drain exits carried 1.5 mA through one Via2 (3.8 times the 0.4 mA of the
       SG13G2 Process Specification, section 2.15) and the tail pad 3 mA (7.5 times). The
       Metal3 stubs were 2.5 and 5 times over, and the 0.50 um Metal2 straps 1.5 times.
       Extracted, the tail had 9.84 ohm and each drain 12 ohm, and the wiring cost 0.37 dB of
       gain in a mixer bench.
     - high
     - Each stripe leaves on a Metal2 stub with a Via1 column. Sources rise through Via2 columns
       to a Metal3 sheet, and drains go through three Via2 a stub to 1.12 um Metal3 buses. Each
       primitive takes its ports' currents (cells/sizes.toml) and refuses an element that
       cannot carry them. The limits are in necmix/tech.py with their citation.
     - tests/test_built_cells.py runs necmix/checks/capacity.py on every built test cell at its
       declared currents, and on the quad and the pair just at and just past their tightest
       element. tests/test_capacity.py holds the check to planted cells at and past each limit.
       tests/test_primitives.py holds the drawing code's refusals just past three elements. The
       extracted drain resistance fell from 12.03 to 0.725 ohm and the tail's from 9.94 to
       0.373 ohm (primitives datasheet, runs P0 and P2).
   * - L2 The quad's a and b pads could only leave through a 0.73 um gap
     - A resistance difference between a drain and the I and Q quads sets I/Q balance. 5 ohm
       more to the Q quad on both a and b gave 39.6 dB of image rejection, and 10 ohm gave
       33.6 dB.
     - high
     - a and b are Metal3 sheets over their rows, 2 um wide and as long as the row, which the
       block can tap anywhere through via arrays. Each holds 4.0 mA.
     - The capacity runs above. The equal taps to the I and Q quads belong to the block's
       recipe, which comes with "The core laid out whole".
   * - L3 The quad's four switches were not one geometry
     - The Metal3 output columns ran over the lo_p switches of row a and the lo_n switches of
       row b only. a coupled 2.52 fF to out_p and 2.30 fF to out_n (b the reverse). Row b's
       switches saw 25.4 ohm to their output pin against 15.6 ohm for row a's. ABAB put the lo_p
       and lo_n centroids 1.02 um apart.
     - medium
     - Each switch drains into a Metal3 bus of its own, and a vss shield lies between the two
       rows' facing buses. The block joins out_p's two buses and out_n's. ABAB stays, because
       ABBA puts 0.75 mA on a 0.21 um source stub and row b as a shifted copy would cross the LO
       nets (primitives datasheet, "Pattern").
     - Run P2 of the primitives datasheet: all four switches 4.113 ohm to their output pin, a
       to out_p and out_n 4.121 and 4.116 fF (within 0.13 %). tests/test_primitives.py holds
       the devices and their nets.
   * - L4 The LO connectors differed
     - lo_p was 7.55 um long and crossed two dummy-tie lines, lo_n was 8.59 um and crossed four.
       lo_n had 3.73 fF to vss against 3.20 fF.
     - medium
     - The dummies' gates join their own source stripe, so no tie line crosses anything. Both
       connectors run from row a's far top line to row b's, of one length, and cross only the
       shield.
     - Run P2: lo_p 2.53 fF and lo_n 2.66 fF to vss. The 4.8 % that remains comes from lo_n's
       far lines being the outermost lines of each row. It is written in the primitives
       datasheet and left as it is (about 0.4 % of each LO net's gate capacitance).
   * - L5 The pair's interleaved gate lines coupled g_p to g_n
     - Each device's poly ran under the other's near gate line, and the two Metal1 gate lines
       ran 0.22 um apart for 34 um, which gave 12.0 fF between g_p and g_n.
     - medium
     - Each gate of the pair is contacted on one side only, g_p above and g_n below.
     - Runs P0 and P2: g_p to g_n fell from 12.04 to 0.87 fF, and each gate's resistance rose from
       7.49 to 14.51 ohm. tests/test_primitives.py holds every pair finger contacted at one end.
   * - L6 Two cells with touching bounding boxes failed Act.b
     - Ring Activ was 0.20 um apart (0.21 um needed). Overlapping two cells by 0.4 um gave 42
       Cnt.b errors, because each ring side centred its own contacts.
     - medium
     - Ring contacts lie on a 0.36 um pitch from the cell's origin and each side's centre line on
       a pitch multiple. Two cells can share a side or keep 3 pitches between facing centre
       lines (pSD.b sets this).
     - tests/test_guardring.py runs the kit's DRC deck on a shared side, on rings 3 pitches apart
       (clean) and on rings 2 pitches apart (pSD.b errors). The pair_quad test cell places the
       quad on the pair's right side and is clean in signoff's DRC and LVS (run P1).
   * - L7 The quad's LO nets have no antenna check
     - Each LO net of the first-cut quad had 2.08 um2 of gate, so Ant.b (200) allowed about
       416 um2 of metal before a diode is needed. signoff runs no antenna rules.
     - medium
     - The core's quad (6.24 um2 of gate a LO net) leaves 1230.18 um2 of metal to the block's
       LO route. The kit's antenna deck runs in the tests.
     - tests/test_built_cells.py runs the kit's antenna deck on every test cell (clean) and adds a
       Metal2 strap to lo_p 1 um2 under and over the budget, which the deck passes and flags. The
       block's own run stands pending as necmix:antenna_lo.
   * - L8 Two mutants of the generators lived
     - Dropping the bottom poly of a far gate line left every finger of that device contacted
       at one end only, still LVS-clean. Dropping the contacts of a ring's left and right sides
       left it DRC-clean.
     - medium
     - A test counts, for every gate finger, which ends reach a contact through poly. A test
       checks that every ring side carries contacts at every pitch point and nowhere else.
     - tests/test_primitives.py applies tests/faults/gate_far_poly_dropped.patch to a copy and
       sees the both-end count fail. tests/test_guardring.py applies
       tests/faults/ring_side_contacts.patch likewise.
   * - L9 KLayout runs that start together raced on the kit's PCell file
     - The kit's PCell library loads through a fixed file in the temporary folder, and 1 of 8
       concurrent starts came up without SG13_dev.
     - medium
     - Every KLayout run of the Makefile and the tests gets its own TMPDIR, and so does each
       signoff run of ``make signoff``.
     - tests/test_concurrent_builds.py starts eight builds at once and sees all eight draw.

   * - R5-1 The quartered-W fault stops being caught once the layout exists
     - The fault's build rewrites only the schematic netlist. Once qmixer has a layout,
       signoff's copy keeps the full-width GDS, the extracted pair stays at 64 um and
       conversion_gain_i stays near 10 dB, so the fault is missed.
     - high
     - The fault's build also draws the layouts, from a recipe that reads its sizes from the
       schematic netlist, and it still fails spec:conversion_gain_i. The copy's layout build and
       extraction go into the budget ledger.
     - Open: "The core laid out whole", part 4. Until the layout exists the fault is caught on
       the schematic in every ``.ci/run`` (-0.36 dB at ss, doc/qmixer.md).
   * - R5-2 No row measures the ratio that sets the core's current
     - The core has no tail: its 1:16 outputs are the pair devices themselves, and the diode is
       a lone 4/0.13 um device of 2 fingers (0.13 mA, about 6 %, of core-current sigma). The
       mirror row was planned on a stand-alone mirror, and the test cells still held the first
       cut (an 8 um quad in 4 fingers, a 3 mA tail).
     - high
     - Test cells take their sizes from the core's netlist by instance name, and the diffpair
       cell is the core's pseudo-differential pair. The diode's fingers go into the pair's row
       at its centroid, on the pair's source sheet, and that structure is the mirror test cell,
       with the bleed sink and the PMOS bleed mirror beside it.
     - Built: the cells from the core (tests/test_testcells.py,
       test_the_core_size_cells_are_the_core_s_pair_and_switch and
       test_a_switch_size_changed_in_a_copy_of_the_schematic_reaches_the_quad). Open: the
       mirrors and mirror_ratio_error over every output, "The core's mirrors as common-centroid
       primitives, and the guard ring cell" (pending as primitives:spec:mirror_ratio_error).
   * - R5-3 CI gave the block's sign-off one core
     - The two sign-offs ran side by side at -j 1 each. The primitives' ended in under a minute
       and the second core then idled.
     - medium
     - ``make signoff`` runs the primitives' sign-off and then the block's, each with -j from
       the machine's core count, and prints each one's wall time. pytest runs under
       pytest-xdist with -n from the core count. No condition, count or extraction changed.
       GNU nproc reads OMP_NUM_THREADS, which the Makefile exports as 1, so the Makefile counts
       the cores with it unset.
     - "DR-3 times" below, on all eight cores and with ``taskset -c 0,1``.
   * - R5-4 The gain holds only into the specification's capacitive load
     - Each IF output sits at about 850 ohm, so 1 pF plus 2 kohm across the outputs gives
       5.14 dB at tt (the review's second simulation) against 10.085 dB into 0.5 pF alone
       (doc/qmixer.md).
     - medium
     - The row's condition stays. doc/qmixer.md states the benches' IF load (0.5 pF per output,
       no resistor) beside the gain; the datasheet gives the output impedance at 10 MHz and the
       gain into resistive loads as a plot.
     - The load is stated beside the gain in doc/qmixer.md. Open: the IF-load sweep and the
       output impedance, "The qmixer datasheet run by CACE", part 2.
   * - R5-5 The nominal image rejection printed the simulator's floor
     - With no mismatch, the figure read 97 to 110 dB depending on the settling time, digits
       that carry no meaning.
     - low
     - It is reported as "over 90 dB", never with digits.
     - doc/qmixer.md: signoff's 98.5 dB at tt after 50 ns of settling, and 135.5 dB after 150 ns
       in a second simulation of the same deck run to 250 ns (plain ngspice, commit 28c5537).
   * - R6-1 The hot crossings miss the gain row once layout loss is counted
     - conv on the core's schematic gives 8.07 dB at ss, 125 C and 1.08 V, and 8.11 and
       8.18 dB at tt and ff at 125 C and 1.08 V, against 10.09 dB at tt and 27 C. At a constant
       ibias the pair's gm falls from 11.92 to 9.90 mS. With the 0.63 to 0.66 dB of layout loss
       that the sizing predicts (more with hot metal) the block reaches about 7.4 dB. The plan
       ran the crossings only after extraction, so the layout would have frozen sizes closed at
       27 C.
     - high
     - The crossings run on the schematic first, and the sizing closes them with the predicted
       layout loss taken off before the layout is drawn. A constant-gm reference inside the
       block is one attempt beside a resize.
     - ``make crossings`` on the schematic of the 17:31 UTC core (crossings run of 2026-12-24
       18:03 UTC at commit 3da4d2b) gave 8.07 dB at ss, 125 C, 1.08 V and 8.18 dB at ff, 125 C,
       1.08 V, against targets of 8.75 and 8.73 dB. The sizing study (doc/sizing.md, Attempts at
       the hot crossings, sizing run of 2026-12-24 20:58 UTC) ran a resize, a replica-biased
       AC-coupled LO and a constant-gm reference, and the core carries the resize (pair 128 um
       from a 4-finger diode, R_L 875 ohm, four bleeding units a node, LO at 0.58 vdd, c_rf
       3.0 pF). The crossings run of 2026-12-24 21:30 UTC at commit d39ec2d gives 10.47 dB at
       ss_hot and 10.81 dB at ff_hot against 9.21 and 9.13 dB, and meets the target at every
       crossing (doc/qmixer.md, Crossings). The sizing script's checks miss only the pair's
       100 mV rule at ss_cold, by 5 mV (necmix:sizing:crossings). tests/test_size_crossings.py
       and tests/test_attempts.py hold each check at and just past its limit.
       necmix:crossings:qmixer stands until the extracted block runs them.
   * - R6-2 The core's DC operating point is a state it never runs in
     - With every LO pin at its common mode the op puts node a at 0.190 V and the pair 8 mV
       from triode at 0.889 mA. Under the LO node a sits at 0.389 V at the crossover and
       0.409 V on average, and the pair carries 1.082 to 1.099 mA. The dp bench, the test cells'
       port currents, the capacity check and the sizing script's op run all read the DC point.
     - medium
     - necmix/coreop.py writes two states: a DC solve at the LO crossover (lo_i_p and lo_q_p at
       V_cm + A/sqrt 2) and the mean over 24 LO periods of a short sine-LO run after 120 periods
       of settling. The dp bench reads the crossover, each test cell port takes the larger of
       the two, and the sizing script's op run freezes the LO at the crossover. Nothing reads
       the all-common-mode point.
     - tests/test_coreop.py: test_node_a_at_the_crossover_by_hand (one switch at the crossover's
       gate voltage and current puts its source within 10 mV of node a),
       test_the_cycle_mean_lies_between_the_crossover_and_the_peak (the DC crossover within
       10 mV of the transient's crossovers), test_each_state_balances and
       test_balance_exactly_at_its_limit. tests/test_testcells.py,
       test_port_currents_come_from_the_core_s_operating_state and
       test_a_port_takes_the_larger_state_in_either_order. tests/test_dp_bench.py holds the
       bench's dc gain to gm / (1/500 ohm + gds) of the crossover within 5 %. The offset
       (1.33 to 1.40 uV at tt, ss and ff) and the capacities are in the primitives datasheet,
       runs P10 and P11. The layouts did not change (P10).
   * - R6-3 The square-LO runs stopped in the project's post script
     - With pulse LO sources, ``python3 -m necmix.measure.conv`` stopped with "time does not
       increase": 5,904 of 71,224 time stamps repeat at ``numdgt=9`` beside the pulse edges,
       where ngspice's steps come down to a few attoseconds.
     - medium
     - The decks print time to 15 digits. The reader merges each run of rows that print one
       time into its last row, and still refuses a time that goes back.
     - tests/test_waveform_reader.py: test_a_square_lo_run_is_read_end_to_end (the conv deck
       with a square LO of 10 ps edges, 50 % duty and Q a quarter period after I, run in ngspice
       and read by the post script, with no stamp repeated),
       test_nine_digits_repeat_stamps_and_the_merge_keeps_the_figures,
       test_a_run_of_repeated_stamps_keeps_its_last_row and
       test_a_time_that_goes_back_or_stands_still_is_refused.
   * - R6-4 One bias option of the reference design halves its current
     - The core's diode at half ibias biases a half-width pair 8:1, which gives 0.229 mA a
       device and 0.99 mA at DC against the core's 1.92 mA.
     - medium
     - Only a diode of half the core's fingers at half ibias, and a test that holds the
       simulated currents of each pair device and of the vdd source to the core's.
     - Open: "The reference design gilbert_pair and the compare bench". Pending as the
       gilbert_pair rows of qmixer.
   * - R6-5 The square-LO difference is set by the LO's edge time and misses its row at 10 ps
     - A schematic run gave core minus reference -1.29, -1.04, -0.66 and +0.13 dB for edges of
       2, 10, 20 and 40 ps, and +2.32 dB under sine LO.
     - low
     - The 10 ps condition stays and the miss is printed. ``make datasheet`` sweeps the edge
       time and the LO amplitude for both cells, and the study explains each difference to
       0.3 dB.
     - Open: "The reference design gilbert_pair and the compare bench". Pending as
       necmix:spec:reference_gain_delta_square and necmix:spec:reference_gain_delta_sine.
   * - R6-6 A mutant draw over the own checks and measurements left survivors
     - 24 one-token mutants of 713 sites (seed 20261230): 18 killed, 1 equivalent on the 5 nm
       grid and 5 survivors. The dBm-to-volts formula was typed out twice, the worst cut group's
       box, equal two-tone frequencies, a window that starts at the first sample and the
       balance exactly at its limit had no test. A broken bisection in the ring check ran
       until a 300 s time-out.
     - low
     - One definition of the formula (necmix/drive.py), a short test for each case, and every
       search of the own checks (distance, gap and width) runs a counted number of steps and
       is an error when it does not close.
     - tests/test_measure.py (test_rf_peak_at_minus_30_dbm,
       test_twotone_refuses_tones_out_of_order, test_window_may_start_at_the_first_sample,
       test_last_window_may_start_at_the_settling_time,
       test_resample_over_a_window_from_the_first_sample); tests/test_capacity.py
       (test_worst_cut_group_names_its_box, test_poly_one_unit_off_the_body_is_no_head);
       tests/test_coreop.py, test_balance_exactly_at_its_limit; tests/test_own_checks.py,
       test_a_bisection_that_does_not_close_is_an_error and
       test_a_gap_search_that_does_not_close_is_an_error, each with a deliberate test bug of
       tests/faults; tests/test_capacity.py, test_a_width_search_that_does_not_close_is_an_error,
       with the same bug. Each case passes.
   * - S1 A tail mirror cannot stay in saturation under the pin and oxide rules
     - With the LO pins within 0 to vdd and the switch gates at most vdd (so the gate oxide stays
       under 1.32 V on a 1.32 V supply), the LO crossover sits near 1.04 V. The switches take
       about 0.6 V of it, so the pair and the tail share about 0.4 V. In the sizing study's
       three tail designs the tail was 24 to 100 mV short of its Vdsat at every corner. Without
       bleeding the gain was 5.6 to 6.0 dB against the 8 dB row.
     - high
     - The core is a pseudo-differential pair with its sources on vss. Its RF inputs are
       AC-coupled and biased from the mirror's diode, so the reference current still sets the
       pair's current and the pair is the mirror's output. PMOS bleeding sources keep the
       switches' drain-source voltage at ff. Later parts draw this topology: the core's
       schematic, the mirror at the pair's 1:16 and the block recipe.
     - doc/sizing.md, Alternatives (sizing run of 2026-12-24 15:16 UTC at commit 1027a40).
       The core's schematic draws this topology (doc/qmixer.md).
       tests/test_size.py checks the proposal's netlist (kit devices only, no m=, no ideal
       source) and its sizes against the test cells.
   * - N1 ngspice ran two threads a run whatever OMP_NUM_THREADS said
     - ngspice 45 starts two OpenMP threads for device evaluation unless its start-up file sets
       num_threads. Two conv-length runs of the first proposal side by side on two cores
       (taskset -c 0,1) each ran past 150 s. One alone took 7 to 16 s, and the same two held
       to one thread took 9 s each.
     - high
     - Every run folder's copy of the kit's .spiceinit ends with ``set num_threads=1``
       (necmix/ngspice.py), and both signoff configurations pass the same line in [spice]
       init.
     - tests/test_ngspice.py counts the threads of a running ngspice (one with the line, two
       without, with OMP_NUM_THREADS=1 in both) and checks that the test decks, the sizing
       runs and both signoff configurations carry the line.
   * - R7-1 The RF coupling divider lost 1.19 dB, not the 0.25 dB it was sized for
     - The review's AC run of the core of the 20:26 UTC sizing run (tt, 27 C, 1.2 V, LO frozen at
       its crossover) gives |v(g_rf_p)/v(rf_p)| = 0.872 at 2.41 GHz. The gate node holds about
       0.21 pF, while the sizing script sized c_rf (1.5 pF) from the model's cgg, 41 fF. The
       predicted gain was about 0.9 dB high and that gap was put down to soft commutation.
     - medium
     - The sizing script's op run adds an AC run at the RF and takes the gate node's capacitance
       from the divider it measures. c_rf is sized for 0.6 dB of divider loss (0.25 dB would take
       7 pF a side), which gives 3.0 pF.
     - tests/test_attempts.py, test_the_gate_load_is_the_same_through_two_coupling_capacitors
       (the same gate load through 1 pF and 4 pF, within a hand range from the model's oxide).
       sizing run of 2026-12-24 20:58 UTC at commit d6195c6.
   * - R7-2 The switches' headroom at ff_hot is what binds next
     - On the core of the 20:26 UTC sizing run the review's transient at the LO crossover
       gives the switches 49 mV over their Vdsat at
       ff_hot and an IIP3 of 0.0 dBm there. With the reference diode 3 sigma off (11.5 mV) they
       keep 8 mV, IIP3 -1.9 dBm and 2.93 mA. At ff, 125 C and 1.32 V, which is inside the
       specification's ranges but not one of its six crossings, they keep 42 mV at 3.10 mA
       (25 mV and 3.39 mA with the diode 3 sigma off).
     - medium
     - No change in this issue: the six crossings are the specification's, and IIP3 and the
       current rows hold at 27 C. The replica attempt keeps the switches 132 mV or more over
       Vdsat at every crossing and stays a way out, with a start-up check of its own (R7-6),
       should the extracted block lose this margin.
     - The sizing run of 2026-12-24 20:58 UTC gives the chosen core 57 mV and an IIP3 of
       0.2 dBm at ff_hot (conv and twotone transients). The sizing script's decks at ff, 125 C
       and 1.32 V give 50 mV, 3.08 mA and -0.6 dBm (2026-12-24 21:30 UTC). Pending as necmix:review:ff_hot_switch_headroom until the extracted block
       runs the crossings ("The core laid out whole", part 7).
   * - R7-3 The core current is 2.6 sigma of the diode's mismatch from its row at ff
     - The diode (8/0.13 um) has a sigma Vth of 3.8 mV and moves the core current by about
       0.11 mA a sigma. In the review's runs on the core of the 20:26 UTC sizing run, at ff,
       27 C and 1.2 V, the core drew 2.704 mA nominal and 3.042 mA with the diode 3 sigma off.
       The chosen core draws 2.691 mA there.
     - medium
     - A larger diode or a smaller share of the row for the pair, measured over 300 samples,
       in "The core's mirrors as common-centroid primitives", part 5.
     - doc/qmixer.md: over 300 samples at tt the core current spreads from 2.01 to 2.84 mA
       (sigma 0.129 mA, run of 2026-12-24 21:27 UTC at commit d39ec2d). Pending as
       necmix:mismatch:core_current_ff.
   * - R7-4 The sizing report gave two margins for one state
     - The Crossings section took its margins from coreop's DC solve at the crossover and the
       attempts from the conv transient's crossover instants. For one design the pair's margin
       at ss_cold read 0.100 V against 0.112 V and the switches' at ff_hot 0.067 V against
       0.049 V, and the 19:57 UTC report marked ss_cold missed in one table and met in the other.
     - low
     - The report names the source of each margin and prints the largest difference between
       the two under the resize. The sizing checks hold the DC state.
     - doc/sizing.md, Attempts at the hot crossings (sizing run of 2026-12-24 20:58 UTC at commit d6195c6).
   * - R7-5 Node a follows the LO amplitude
     - On the core of the 20:26 UTC sizing run, with the LO amplitude 10 % under its declared
       value at ss_hot, the gain falls from 10.54
       to 10.23 dB and the pair's margin from 0.119 to 0.097 V (0.088 V at ss_cold). Switching
       stays complete at 1.08 V: the off switch carries at most 2.6e-6 of the pair current.
     - low
     - None in the rows, which run at the declared drive. The datasheet's LO amplitude sweep
       ("The qmixer datasheet run by CACE", part 2) shows the gain against it.
     - Open: "The qmixer datasheet run by CACE", part 2.
   * - R7-6 The replica attempt's device voltage came from the bench's start
     - The 1.5 to 1.6 V that the replica attempt showed is a switch's Vgb in the first
       nanosecond. The benches' operating point holds each LO pin at its common mode, the sine
       starts a full amplitude away and the AC-coupled gate keeps the step until 10 kohm and
       0.5 pF settle. After 50 ns the largest is 1.16 V. A 3 sigma replica offset (17.5 mV)
       moves node a by 10 mV and the gain by 0.06 dB.
     - medium
     - The sizing report prints each attempt's largest device voltage after the settling beside
       the whole run's, and says why the replica would need a start-up check before it could
       be chosen.
     - doc/sizing.md, Attempts at the hot crossings (sizing run of 2026-12-24 20:58 UTC at commit d6195c6).
   * - R7-7 Start-up and supply ramp of the chosen core
     - On the core of the 20:26 UTC sizing run, vdd ramped over 1 us and over 10 ns to 1.08 V
       and 1.32 V at ss, -40 C and at ff, 125 C, with the LO frozen at its crossover: every final state equals the DC solve to about
       1e-6, and no latch was found. On the 10 ns ramp the vdd current peaks at 7.4 mA and
       settles to 1 % in about 140 ns. The constant-gm attempt also starts at all four, but draws
       3.18 mA at ff_hot.
     - low
     - None needed: the core takes its reference from the ibias pin and the PMOS mirror has no
       loop. A running-LO ramp and a real LO buffer were not run.
     - The review's ramp runs (not kept in the project).
   * - R8-4 Stale qmixer datasheet
     - Circuit held pre-resize values (c_rf 1.5 pF, R_L 950 ohm). Crossings implied 3 mA
       everywhere, yet ff, 125 C, 1.32 V draws 3.08 mA.
     - low
     - Schematic's values. Claim narrowed to six.
     - No test holds it yet.

DR-3 times
----------

Measured by ``.ci/run`` on clean clones with an empty HOME, one run after the other: on
2026-12-24 for commit 1082681 (sign-offs one after the other on every core, pytest under
pytest-xdist), and for the earlier commits b0f400c (the core's schematic and benches) and
f5053da (the pair and quad rework), when each signoff run used ``-j 1``, the two ran side by
side and pytest ran one test at a time. Core-minutes are the user and system time of signoff
and everything it waited for, as ``make signoff`` prints them.

.. list-table::
   :header-rows: 1

   * - Run
     - 1082681, ``taskset -c 0,1``
     - 1082681, all 8 cores
     - b0f400c, ``taskset -c 0,1``
     - f5053da, ``taskset -c 0,1``
   * - whole ``.ci/run``
     - 448 s
     - 208 s
     - 723 s
     - 374 s
   * - pytest
     - 245 s (720 tests, ``-n 2``)
     - 107 s (720 tests, ``-n 8``)
     - 395 s (566 tests)
     - 334 s (242 tests)
   * - signoff primitives, wall and core-minutes
     - 13 s, 0.4 core-minutes
     - 7 s, 0.4 core-minutes
     - not recorded (``-j 1``)
     - not recorded (``-j 1``)
   * - signoff primitives, drc / lvs / pex ("rc") / spec (``dp`` at 3 corners)
     - 13 s / 8 s / 8 s / 11 s (9 cells)
     - 6 s / 1 s / 2 s / 2 s (9 cells)
     - 18 s / 3 s / 4 s / 22 s (5 cells)
     - 14 s / 2 s / 3 s / 18 s (5 cells)
   * - signoff qmixer, wall and core-minutes
     - 105 s, 3.3 core-minutes
     - 36 s, 3.9 core-minutes
     - not recorded (``-j 1``)
     - (none)
   * - signoff qmixer, spec on the schematic (conv at 3 corners and 40 samples, twotone at 3
       corners) / the W fault (netlists and conv at 3 corners in a copy)
     - 96 s / 9 s
     - 30 s / 6 s
     - 282 s / 19 s
     - (none)

Each view built once. Until commit 5d34bea the GDS rule depended on the phony ``netlists``
target, so ``make checks`` and then ``make mixer`` each wrote every netlist, ran the core's op
and drew every layout (18 KLayout builds in one CI run). Now every view is a file with its
sources as prerequisites, and one CI run draws each of the 9 cells once and runs the core's
operating state once. Measured by ``.ci/run`` on clean clones with an empty HOME on
2026-12-24: the all-core runs one after the other, the two-core runs side by side on two
separate pairs of cores, so that both saw the same load on the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - 870b09d (before)
     - after
   * - whole ``.ci/run``, all 8 cores
     - 242 s
     - 199 s (ed872e3)
   * - pytest, all 8 cores
     - 108 s (720 tests)
     - 114 s (747 tests and one listed miss, ed872e3)
   * - signoff qmixer, all 8 cores, wall and core-minutes
     - 57 s, 6.1 core-minutes
     - 45 s, 4.9 core-minutes (ed872e3)
   * - whole ``.ci/run``, two cores (before on cores 2 and 3, after on 0 and 1, side by side)
     - 758 s
     - 777 s (e6b0cd1)
   * - pytest, two cores
     - 420 s
     - 471 s
   * - builds and own checks (the rest of the run), two cores
     - 121 s
     - 91 s
   * - signoff primitives / qmixer, two cores, wall
     - 20 s / 197 s (6.3 core-minutes)
     - 20 s / 195 s (6.3 core-minutes)

Building each view once saves about 30 s on two cores and about 40 s on eight. The new tests
(the core's operating state, the square-LO run and the planted search bugs) add about 50 s
on two cores. Two-core times on this machine vary by a third between runs: pytest at 870b09d
took 306 s, 420 s and 458 s in three runs of the same day, and 458 s against 451 s at e6b0cd1
when the two ran one after the other (845 and 825 s of user time).

Checks of one configuration run in parallel, so their times overlap and do not add up to the
configuration's wall time. On two cores pytest now takes just over half of a CI run. The necmix
architecture ("Budgets") gives 8 core-minutes to install, netlists, layouts and pytest, and
pytest alone takes 8.2 on two cores. The block's sign-off takes 3.3 to 3.9 core-minutes at
schematic level, against the ledger's 19 for the conv runs of one CI once they run on the
extracted block. The whole run takes 7.5 of the 60 minutes on two cores.
