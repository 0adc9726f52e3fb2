Design review
=============

We keep here every fault found in the plan, with the case that shows it, the fix
and what covers it. A cover in a part not built yet names the bench or test that
will carry it, and that part stands in signoff/pending until it is built.

First review of the plan
------------------------

Three reviewers read the requirements and the plan before any design work, each
hunting one kind of fault. The plan already carries their fixes (the architecture,
with its design review). None was rejected.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1, B1
     - An ideal clock source returns on its falling edge the charge it gave on its
       rising edge. On a StrongARM clock load at tt it counted 0.3 fJ per decision
       where a CMOS driver draws 16 fJ, so the optimiser would grow clocked devices
       for nothing.
     - serious
     - The energy bench adds the clock source's rising-edge charge times VDD to the
       VDD charge times VDD.
     - the energy bench, which counts the clock's charge over the edge and the high
       phase after it (see E1) and prints that share as energy_clock_fj, and two
       tests in tests/test_second_checks.py: the clock pin's AC capacitance
       integrated over the swing against that share within 5 %, and the bench on
       two kit MIM capacitors finding 3·C·VDD² per period within 10 % (see E1)
   * - O2
     - The noise deck was rendered once per kit, so ss_hot (18.6 nV/√Hz) would be
       driven with the tt density (13.3 nV/√Hz) and pass wrongly.
     - serious
     - The deck runs ``.noise`` at each corner on signoff's netlist and sets the
       trrandom sigma with ``alterparam`` and ``reset``.
     - the noise bench at every corner in both signoff runs, and
       test_noise_sources_follow_the_noise_analysis in tests/test_second_checks.py,
       which holds the preamplifier output's rms with the sources on to the
       ``.noise`` integral within 15 % at tt and ss_hot on both kits
   * - O3
     - The Verilog-A model makes no noise in a transient run (a white_noise()
       resistor showed 0 V rms), so it decides the same way every cycle.
     - serious
     - The model ships in a SPICE wrapper with trrandom input sources sized from
       the measured noise.
     - model test against the transistor cell, paired on one trrandom waveform
       (pending, shuttra:model:veriloga)
   * - O4
     - ``make`` promised datasheets that need a Pareto front from the hours-long
       ``make size`` and a 1 GHz energy no bench measured.
     - serious
     - ``make`` runs size-ci, the datasheet takes the newest front and names its
       pass, and the energy bench prints energy_1ghz_fj.
     - the energy bench prints energy_1ghz_fj at tt in both signoff runs, with its
       output rises held by row energy_toggles_1ghz; make datasheet (pending,
       shuttra:view:datasheet)
   * - O5, B2, L4
     - Two correct sigma estimates from 16 and 40 independent samples differ by
       more than 15 % in 49 % of draws, so a fixed-seed comparison passes or fails
       by chance.
     - serious
     - The optimiser's offset code runs on signoff's 40 sample decks and each
       sample's offset must agree within 0.2 mV.
     - paired offset check (pending, shuttra:sizing:offset_pairing)
   * - B3
     - One 120-cycle ramp took 6.1 s (SG13G2) and 8.8 s (SKY130), so the full
       NSGA-II search came to 36 to 53 CPU-hours per kit.
     - serious
     - Price one evaluation first and set population, generations and samples for
       about an hour on 8 cores. Bisection with reset inside the loop.
     - make size (pending, shuttra:sizing:nsga2)
   * - B4
     - About 109 runs per kit reached the 60 minute CI limit on two cores with no
       margin, and CI time was to be measured on 8 cores.
     - serious
     - Every issue runs .ci/run pinned to two cores and reports CPU-minutes per
       step. Ramp searches take at most 32 cycles.
     - .ci/run prints CPU-minutes per step, with the two kits' signoff runs side
       by side and each reported on its own; each closing note gives them for a
       run under ``taskset -c 0,1``
   * - B5
     - A CDF fit on 200 decisions has 9 to 12 % error on sigma, so a 0.90 mV design
       fails and a 1.1 mV design can pass.
     - serious
     - About 1000 decisions near ±1.6 sigma, design sized for 0.85 mV, limit kept
       at 1 mV.
     - the noise bench, 1000 decisions with 400 at each of ±1.6 sigma, and the fit
       tests of tests/test_measure.py, which hold the fit's standard error to the
       hand figure of 4.53 % for that record within 5 %
   * - L1
     - At ss, −40 °C, 1.08 V an NMOS pair at VCM 0.60 V leaves 70 to 90 mV for its
       tail, nothing for an enable switch. A PMOS pair needs its source above the
       supply. PMOS diode loads on SKY130 put the latch input near 0.39 V.
     - serious
     - NMOS input pair on both kits, no tail switch, two headroom rules at ss_cold
       in hand sizing and as optimiser constraints.
     - bench op, rows tail_margin and latch_margin at every corner on the
       comparator schematic, and the comparator sizing note. Our own study moved
       the figures, see D1 and F1.
   * - L2
     - A row with samples and no corners list is judged at tt alone, so a sigma
       failing at ss_cold passes.
     - serious
     - The locked offset row samples tt and the four extremes.
     - the offset bench, run by signoff over 40 samples at tt, ss_cold, ss_hot,
       ff_cold and ff_hot; the locked limits, held equal in the kit YAML by
       tests/test_limits.py
   * - L3
     - After +200 mV, 4.6 mV of the old sign is left at the latch against 5 mV from
       −1 mV, so a cell reading 650 ps after a small input decides at 750 ps.
     - serious
     - The delay bench takes each ±1 mV decision after ±200 mV of the opposite
       sign and prints the worse sign.
     - delay bench at every corner, and the decide bench, which also steps the
       supply
   * - L5
     - A patch deleting the comparator's ring left the ring check nothing to judge,
       so it printed nothing and passed. LVS and DRC see no missing ring while
       another tap ties the substrate.
     - serious
     - The ring check takes the required rings from the YAML ring types and fails
       on any it cannot find.
     - tests/test_checks.py (a cell with its ring missing fails) and, with the
       comparator layout, the deleted-ring fault (pending,
       shuttra:fault:ring_deleted)

Second review of the plan
-------------------------

Four cases came from a second reading of the plan (issue "Cases from a second
review of the plan"). Each held. The decisions that answer them are in "Design
decisions ahead of the build", and each stands in signoff/pending until its part is
built.
Cases 2 to 4 are also rows of our own signoff configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A flash comparator with a ladder tap on INN sees the tap voltage as its
       common mode. The lowest of seven 40 mV taps is 0.48 V. ``make
       study-headroom`` at ss, −40 °C gives 0.577 V of Vgs at 25 µA, so at 0.48 V
       the pair carries 2.2 µA with the tail at 0 V.
     - serious
     - Each flash comparator subtracts its tap on sampling capacitors, so both
       inputs sit at VCM. The flash gets a row for the common mode each comparator
       sees (amended by D1 to D3).
     - flash benches (pending, shuttra:block:flash)
   * - R2
     - The noise row holds only the preamplifier. A design at 0.85 mV with 1.2 mV
       of kT/C at the latch input behind a gain of 2 has 1.04 mV in all and passes.
     - serious
     - The bench prints the root-sum-square of the fitted sigma and the latch
       estimate at that corner, held at 1 mV by our row noise_total, and the
       optimiser uses the same sum (amended by D4 and D7).
     - row noise_total from the noise bench at every corner, and the second-method
       check of the latch estimate in tests/test_second_checks.py (pending,
       comparator-*:spec:noise_total and shuttra:case:latch_noise)
   * - R3
     - With buffers, OUTP and OUTN return to one level while CLK is low. An
       encoder capturing then reads one code for every input, and every row of the
       comparator still passes.
     - serious
     - SR latch output stage. The outputs hold the last decision through CLK low,
       the model does the same, and the decide bench reads the held value before
       each rising edge (amended by D8).
     - row held_outputs (pending, comparator-sg13g2:spec:held_outputs) and the
       model test
   * - R4
     - With a constant input the outputs stay still through the measured periods.
       An SG13G2 cell printing 245 fJ leaves out 7.2 fJ for the two 5 fF loads
       alone and passes a 250 fJ limit.
     - serious
     - The energy bench drives ±1 mV changing sign every period, at 500 MHz and
       1 GHz, as does the optimiser's energy deck (amended by D9).
     - rows energy_toggles and energy_toggles_1ghz at tt on the comparator
       schematic; the optimiser's energy deck (pending, shuttra:case:energy_input)

Review of the decisions
-----------------------

One fresh reviewer read the requirements, the plan and a first draft of "Design
decisions ahead of the build", and nothing else of the project. Its nine findings
are below. Its figures come from its own short ngspice runs with the kit's PSP
models, which the project does not keep, except where a project run is named. Each
fix is now in those decisions.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss_cold the first headroom rule needs 0.159 V at the tail for 10 µA per
       side. At VCM 0.60 V no side up to 96 µm leaves that much (0.125 V at 96 µm
       in ``make study-headroom-sweep``), and a 96 µm side puts about 89 fF on
       each input, which halves the flash gain behind 100 fF sampling capacitors.
     - serious
     - The comparator sizing raises the SG13G2 common mode, which the sampling
       capacitors allow, or changes the first stage, after a design review of that
       change. The studies state their drain bias.
     - ``make study-headroom-sweep``, then bench op on the comparator at 0.75 V,
       row tail_margin at every corner (133.7 mV at ss_cold on SG13G2 in the
       signoff run of this change)
   * - D2
     - A flash row "within the range the comparator was signed off at" names a
       range that does not exist. A top-plate reset switch left the node 12 mV off
       0.60 V and would fail a correct flash.
     - minor
     - Each block states a common-mode window, and the comparator's offset, delay
       and decide benches run at its edges at ss_cold and ff_hot.
     - flash and tree benches (pending, shuttra:case:flash_common_mode)
   * - D3
     - The search tree also compares against fixed levels. A level of 0.48 V on INN
       turns its pair off at ss_cold (2.2 µA in ``make study-headroom``).
     - serious
     - No reference level reaches a comparator gate in any block. The tree takes
       its levels on sampling capacitors too.
     - tree bench at ss_cold at its lowest and highest thresholds (pending,
       shuttra:block:search_tree)
   * - D4
     - kT/C over the preamplifier gain leaves out the latch's integration factor
       4γ / ((gm/ID)·|Vthp|), about 1.2 at tt and 2.1 at ff_hot. At ff_hot a design
       reads 0.84 mV in all and passes, where the factor gives 1.54 mV.
     - serious
     - Include the factor per corner from the latch pair's operating point, use the
       two-node differential kT/C, and compare with a second method at tt, ss_cold
       and ff_hot within 1.5×.
     - test_latch_estimate_follows_the_latch_alone in tests/test_second_checks.py,
       the second method with trrandom noise currents across the latch's NMOS
       devices, at tt, ss_cold and ff_hot (listed misses on SKY130, pending,
       shuttra:case:latch_noise)
   * - D5
     - "Capacitance from the netlist" is zero on the schematic, and about 0.5 fF of
       wiring on the extracted netlist gives 1.44 mV and fails a good design.
     - minor
     - The deck measures each integration node's capacitance from its AC admittance
       with CLK high and prints it.
     - the noise bench prints latch_node_ff on the schematic. The extracted figure
       comes with the comparator layout (pending, shuttra:cell:comparator)
   * - D6
     - With the latch share in the figure, the model's paired noise test either
       differs by 15 % on a good model or compares a figure with itself.
     - minor
     - Drive the model with the cell's waveform scaled by total over preamplifier
       share, and compare the model with the total.
     - model test (pending, shuttra:model:veriloga)
   * - D7
     - The locked noise row is described as the preamplifier's transient sources. A
       figure holding the latch share too would read 1.01 mV for a design whose
       described figure is 0.80 mV.
     - minor
     - noise_mv_rms stays as the lock describes it. The bench prints
       noise_total_mv_rms, held at 1 mV by our own row noise_total.
     - rows noise and noise_total, both measured by the noise bench on the
       comparator schematic (pending for the layout, comparator-sg13g2:spec:noise_total)
   * - D8
     - A NAND SR latch starts from its symmetric point, 0.585 V on both outputs at
       tt, so the read before the first rising edge is neither value and counts one
       wrong decision on a good cell.
     - minor
     - Compare the read before edge k + 1 with decision k from the second decision
       on, and state that the outputs are undefined until the first decision.
     - row held_outputs and a measurement test with a mid-rail first read
       (pending, comparator-sg13g2:spec:held_outputs)
   * - D9
     - A design too slow to resolve 1 mV within the high phase never toggles, leaves
       out about 7.2 fJ of load charge and sits at the cheap end of the Pareto front.
     - minor
     - The bench prints the output rises in the measured periods and the optimiser
       treats a missing rise as infeasible.
     - row energy_toggles and the planted fault slow_latch, 100 fF more on each
       latch node, which that row fails in both signoff runs; the optimiser's part
       (pending, shuttra:case:energy_input)

Review of the comparator change
-------------------------------

The plan's review of the comparator change (common mode, resistor loads, SR latch
behind inverters, headroom rules as measured rows) has six findings. The plan carries
their fixes, and the comparator schematic is built to them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A NAND latch on the StrongARM nodes loads the node that can flip with more
       Miller capacitance, and the latch repeated its last decision up to 7 mV at
       its gates at ss_cold and 32 mV at ff_hot on SG13G2.
     - serious
     - Two equal inverters between the StrongARM nodes and an SR latch of NOR gates,
       each NOR with its set input in the same place of its stack.
     - delay and decide benches, each 1 mV decision after 200 mV of the other sign,
       at every corner; the topology check holds the schematic equal on both kits
   * - C2
     - At ss_cold an 8 µm pair at 10 µA per side stepped from −200 mV to +1 mV still
       showed the old sign 1.31 ns later, past the 1 ns low phase.
     - serious
     - The preamplifier recovers within the low phase at every corner, and every
       bench changes its input at the CLK falling edge that ends a decision.
     - delay and decide benches at every corner; the recovery figures of the
       comparator sizing note
   * - C3
     - A res_xhigh_po of w 0.35 µm by l 2 µm has 4.3 % sigma, 4.4 mV at the input at
       ff_hot, and the study's typical resistors hid signoff's res low corner.
     - serious
     - Each load resistor drawn for 1 % sigma or less, offset and noise budgeted at
       the lowest gain over the seven corners with signoff's resistor corners.
     - offset bench over 40 samples at five corners with the resistor corners; the
       resistor sigma and the offset budget of the comparator sizing note
   * - C4
     - With CLK high the StrongARM sits at its metastable point with 2.4 µA at
       ss_cold, so a latch margin read there was −49.5 mV whatever the headroom.
     - serious
     - Bench op reads the latch pair's Vgs from a replica device, drain at VDD, at
       the stated evaluation current, and the preamplifier output with CLK low.
     - bench op, row latch_margin at every corner
   * - C5
     - The PMOS precharge switch of the flash is back-biased by its n-well at the
       highest supply, 22.2 kΩ at 1.98 V against 14.2 kΩ at 1.62 V on SKY130.
     - minor
     - The flash sizes the switch and checks its settling at ss_cold and the
       highest supply.
     - flash benches (pending, shuttra:block:flash)
   * - C6
     - The design decisions still named the old common mode.
     - minor
     - Moved to 0.75 V and 1.20 V with the kit files.
     - the kit files, read by every bench; "Design decisions ahead of the build"

Review of the check and naming change
-------------------------------------

The issue on checks and loader limits changes the plan in six places. The centroid
check asks for exact coincidence and equal gate areas where the plan says within the
kit's grid. Each built cell is named CELL_KIT_TAG, TAG the first six hex digits of the
SHA-1 of the sizes it is drawn from. The checks read a named cell out of a bigger
layout. Pieces that touch only at a corner are not one ring. The loader takes the
ring's least opening from the kit's rules, and the views are moved into build/KIT only
once every cell has built. One fresh reviewer read the requirements and the plan with
this change and nothing else of the project, and built its cases with klayout.db,
ngspice and netgen in a scratch folder. Its ten findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A tolerance of half a database unit misses one finger moved one grid step
       once a device has ten or more fingers (0.5 nm at 10, 0.31 nm at 16), and on
       a layout whose database unit is its grid a two-finger move passes at exactly
       half a unit.
     - serious
     - The centroid check compares exactly, each device's first moment times the
       other's gate area, in whole numbers. The gate areas must be equal too.
     - tests/test_checks.py, one of sixteen fingers moved one grid step in x, y and
       diagonally, two fingers on a unit as large as the grid, a quarter unit apart
   * - K2
     - Flattening a whole top cell mixes the gates of every primitive in it. A
       diffpair with one A finger moved +5 nm beside one moved −5 nm comes out
       exact, and a clean mirror beside a clean diffpair comes out neither equal
       nor 1:k.
     - serious
     - The checks read the named cell wherever it sits in the file, copy it alone
       and flatten the copy. The comparator's rings are checked round each placed
       primitive once its layout is drawn.
     - tests/test_checks.py, each pair of an assembly read alone and opposite moves
       side by side each failing; the deleted-ring fault with the comparator layout
       (pending, shuttra:fault:ring_deleted)
   * - K3
     - Only the top cell carries the tag, so two sizes whose builders leave child
       cells of one name merge those children when read into one layout, and a
       gate area doubles without a warning.
     - serious
     - Every builder leaves one flat cell and nothing else, so no child name can
       collide. Reading a file of another database unit into a layout rescales what
       it holds, which matters once the comparator layout places primitives.
     - tests/test_views.py, two sizes of one primitive sit in one layout, each
       build holding its top cell alone; the database unit with the comparator
       layout (pending, shuttra:cell:comparator)
   * - K4
     - The plan gives the crosspair the ports A B S B. ngspice binds the drain B
       to the first B and leaves the bulk open, and netgen reports a duplicate pin.
     - serious
     - The crosspair's drains are named DA and DB, as the diffpair's are, so its
       ports are DA DB S B.
     - tests/test_views.py, the crosspair's subcircuit with ports DA DB S B on
       both kits; signoff lvs of both crosspair flavours on both kits
   * - K5
     - The least ring opening taken from the spacing rules alone undersizes the
       implant and metal holes, which reach past the tap, and leaves out what the
       ring holds. Floating-point steps refuse good values (0.29 / 0.005 is
       57.99999999999999).
     - serious
     - Each layer the loop draws counts its own space plus twice its reach past the
       tap, with SG13G2's enclosed-area rules as well (F20). A ring round devices
       keeps its distance by the kit's keep-out rules, as before. Grid steps are
       compared with a tolerance.
     - tests/test_kit.py, each ring layer out of its hole; least cases of
       tests/cases/kit_cases.yaml on both kits; signoff drc at the least opening
       (closing note of the issue)
   * - K6
     - A staging folder that leaves build/KIT alone on failure keeps the last good
       views there for a direct signoff run to judge, and moving files in one by
       one leaves old tags beside new ones.
     - serious
     - A failed build removes the views in build/KIT. A good one replaces the gds,
       spice and benches folders whole.
     - tests/test_views.py, a failed build and a kit that does not load leave no
       views, a build holds exactly the kit's cells
   * - K7
     - A SHA-1 over the YAML entry as written gives three tags for one size (2
       against 2.0, keys reordered), and splitting a name at its first underscore
       maps ptap_ring to ptap.
     - minor
     - Numbers are hashed as floats with sorted keys, and the name is read back
       from its end. A collision of six hex digits is not detected. Each kit builds
       one size of each primitive today, and the comparator layout, which places
       several, must refuse two cells of one name.
     - tests/test_views.py, the tag in any process and with 4 for 4.0, each built
       name mapped back to its primitive; the collision with the comparator layout
       (pending, shuttra:cell:comparator)
   * - K8
     - A fault made through the YAML would now be refused by the loader before DRC
       runs, and a fault that changes a size changes its cell's name.
     - minor
     - None needed. Our four faults patch code or the comparator template, whose
       name carries no tag, and each copy builds the names its configuration
       lists.
     - the four faults of both signoff configurations, run in CI
   * - K9
     - ABAB repeated along one row never puts the centroids on one place, so the
       plan's table offers a pattern the loader refuses.
     - minor
     - Known. ABAB needs a second, mirrored row, which is not drawn yet.
     - tests/cases/kit_cases.yaml, ABAB refused (pending,
       shuttra:layout:diffpair_rows)
   * - K10
     - One A finger 10 nm wider and another 10 nm narrower, placed symmetrically,
       keep both the gate area and the centroid.
     - minor
     - Every gate of the pair has one size, and A and B have as many gates.
     - tests/test_checks.py, wider and narrower fingers, one finger one grid step
       longer, unequal gate counts

Review of the bench change
--------------------------

The energy, overdrive and kickback benches change the plan in four places. The energy
bench counts the clock source's charge over the rising edge and the high phase after
it, where the plan says "while CLK rises". The hand check integrates the clock pin's
AC capacitance over the swing. The kickback inputs sit 1 mV apart, changing sign
every period. The overdrive sweep runs 16 decisions with its rows at tt and ss_cold.
One fresh reviewer read the requirements, the plan and this change and nothing else
of the project. It built its own SG13G2 comparator (ideal 10 kΩ loads, its own sizes,
no equaliser) and inverter loads on both kits in a scratch folder, so its figures
show the mechanisms, not our cell's values. It showed E1 to E5 by simulation and
argued E6 to E9. On its cell the clock source gave +18.5 fJ on the rising edge,
+3.0 fJ in the high phase, −17.1 fJ on the falling edge and −4.5 fJ in the low
phase, and a 20 ns clock ramp gave 22.1 fJ, which agrees with the edge and the high
phase (21.5 fJ) and not with the edge alone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Neither test of the issue fails a bench that counts the edge alone. The AC
       check at 25 levels gave 20.3 fJ against 18.5 fJ for the edge alone, −9 %
       and inside 20 %. A MIM capacitor is linear, so any window that holds the
       rising edge gives C·VDD².
     - serious
     - A second MIM capacitor from CLK to a node that falls 300 ps into the high
       phase, so that the known load draws charge while CLK is high and the answer
       is 3·C·VDD² (2·C·VDD² for the edge alone). The hand check runs at 97 levels
       and is held to 5 %.
     - tests/test_second_checks.py, the known load (658.0 fJ against 654.9 fJ from
       the kit's capacitance figures on SG13G2, 2014.5 against 2002.8 fJ on SKY130)
       and the hand check;
       tests/test_measure.py, clock charge in the high phase counted and in the low
       phase not. A scratch copy whose window ended at the top of the rising edge
       failed the known load, the hand check and both synthetic cases with charge
       in the high phase.
   * - E2
     - The clock pin's capacitance at one operating point, times VDD², read 16.0 fJ
       at CLK low and 17.3 fJ at CLK high on the reviewer's cell, −26 % and −19.5 %
       against the right 21.5 fJ, while the edge alone would pass. Our cell gives
       9.60 fF and 11.21 fF on SG13G2, 13.8 and 16.1 fJ against 19.4 fJ.
     - serious
     - The hand check integrates the capacitance over the clock swing, which we read
       as the issue's "capacitance from an AC run".
     - tests/test_second_checks.py, the hand check
   * - E3
     - The capacitance peaks sharply where the latch switches, between samples of a
       coarse sweep. 13, 25, 49 and 97 levels gave 20.6, 20.3, 21.3 and 21.4 fJ
       against 21.5 fJ.
     - minor
     - 97 levels. Our cell reads 19.17 against 19.45 fJ on SG13G2 and 11.68 against
       11.76 fJ on SKY130, −1.4 % and −0.7 %, where 25 levels read −5.0 % and
       −1.0 %.
     - tests/test_second_checks.py, the hand check at 5 %
   * - E4
     - With 12 fF more on each preamplifier output the 0.1 mV decision came out
       wrong, and a measure that takes the next rise of the deciding output
       printed 2241 ps at tt, a curve that still falls with overdrive. At ss_cold a
       0.1 mV decision settled 140 ps after CLK fell.
     - serious
     - Our measure, like the delay bench's, only takes a rise before the next
       rising edge, so a wrong decision gives no figure. A decision must also hold
       its sign just before the next rising edge, and one that settles after CLK
       falls is noted.
     - tests/test_measure.py, a wrong decision, a decision not held and a late one;
       the SG13G2 0.1 mV figure, which now fails (F25)
   * - E5
     - The kickback grows with the input difference. On the reviewer's cell through
       1 kΩ the largest excursion was 57.8 mV at 1 mV, 63.6 mV at 30 mV and 88.0 mV
       at 300 mV, the differential part 1.1, 10.6 and 44.9 mV. ±200 mV changing
       sign read 248 mV, nearly all the source's own step lagging through 1 kΩ.
     - serious
     - Two more runs with 10 mV and 100 mV held, and the worst of the three
       printed. Each input is measured against its own source.
     - the kickback bench in both signoff runs, where the 100 mV run is the worst
       at every corner on both kits; tests/test_measure.py, the worst run of each
       figure in both orders and the sources 100 mV apart
   * - E6
     - Only the 500 MHz toggles had a row. A design that misses rises at 1 GHz
       prints a low energy_1ghz_fj, and the datasheet puts it beside 143 fJ.
     - minor
     - Our row energy_toggles_1ghz, eight rises at tt.
     - both signoff configurations
   * - E7
     - The overdrive rows name ss_cold as the slowest corner. After re-sizing or
       extraction another corner may be slower.
     - minor
     - A test finds the delay bench's worst corner over all seven.
     - tests/test_second_checks.py, the slowest corner test on both kits
   * - E8
     - The overdrive bench might never check the overdrive it applied, and a scale
       error shared with the delay bench would pass the 5 % match.
     - minor
     - None needed. Our measure reads INP less INN at each rising edge and refuses
       a marked decision more than 1 % off its overdrive.
     - tests/test_measure.py, an overdrive 1.5 % off refused and 0.5 % off accepted
   * - E9
     - The change departs from the plan's "while CLK rises", from "at the common
       mode" and from the 8 cycles of the kickback bench without saying so.
     - minor
     - Design decisions ahead of the build (sections Clock charge of the energy
       bench and Inputs of the kickback bench) give each departure and its reason.
       The plan is not ours to edit.
     - the design decisions and the README's bench table

Review of the noise bench
-------------------------

The noise bench carries out the plan's noise steps with choices the plan leaves
open. Its white density is the lowest input density where the gain is flat, its one
source holds each value for 50 ps, its latch estimate reads the latch nodes at the
symmetric point with CLK high, and a second method checks the estimate on the latch
alone. One fresh reviewer read the requirements, the plan, a description of this
change and the bench, its measurement and its tests, and nothing else of the
project. It showed N1, N3 and N4 with its own scratch runs (its own StrongARM with its
own sizes for N1 and N5, the bench's fit code on synthetic records for N3 and N4) and
argued the rest. A second study for this change ran the latch alone pair by pair on
our cell (Design decisions ahead of the build, section Noise bench).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The estimate takes the integration time as C·|Vthp| / ID with the latch
       nodes alone, and leaves out the first phase, where the input pair pulls the
       drain nodes down by about Vthn. On the reviewer's latch the nodes took
       92.6 ps to fall by |Vthp| where the formula gives 42.5 ps.
     - serious
     - Studied, not adopted. kT/C of the latch nodes held near VDD plus the drain
       nodes scaled by Vthn/|Vthp| matched our input pair alone within 1.27 at six
       cases, but leaves out the cross pair and reads SG13G2 about half too low.
     - the study of Design decisions, section Noise bench; the latch comparison
       (pending, shuttra:case:latch_noise)
   * - N2
     - 2kT/C stands in for the cross pair. For a differential input kT/C already
       covers the input pair (0.643 mV in the reviewer's Monte Carlo against 0.644
       for kT/C and 0.910 for 2kT/C), and the two factors of 2 cancel on SG13G2
       only. On our cell the cross pair carries 0.86 of 1.08 mV on SG13G2 at tt and
       0.49 of 1.17 mV on SKY130.
     - serious
     - Kept 2kT/C, which never reads more than 10 % below the latch alone. No
       cross-pair term tried held both kits.
     - test_latch_estimate_follows_the_latch_alone, listed misses at SKY130
       ss_cold and ff_hot (pending, shuttra:case:latch_noise)
   * - N3
     - Levels fixed about zero fail a cell with a small offset. At 0.39 mV of sigma
       an offset of 0.7 mV made the fit refuse every record, and from 0.4 mV up the
       fits spread more.
     - serious
     - The deck bisects the noise-free threshold in 10 decisions before the run and
       spreads the levels about it.
     - noise_threshold_mv in every noise run, and the fit's refusal of an offset
       outside its levels in tests/test_measure.py
   * - N4
     - In the order 0, +, −, +, − zero always follows the lower level. A memory of
       +0.1 mV read sigma 14 % high and −0.1 mV 7.5 % low.
     - minor
     - A pattern of twenty in which each level follows a higher and a lower level
       equally often.
     - measure.NOISE_PATTERN, used by the bench and the latch comparison
   * - N5
     - The latch nodes are read at the metastable point, where the cross PMOS
       conduct. The reviewer's node gave 23.1 fF there and 12.7 fF held near VDD,
       and on our cell 9.46 and 7.16 fF on SG13G2 at tt. A resolved point would go
       unseen.
     - minor
     - The post script refuses nodes more than 5 % apart. The held reading went
       into the N1 study and is not used.
     - tests/test_measure.py, nodes 4.9 % and 5.1 % apart each way round
   * - N6
     - The second method took gm as gm/ID at the evaluation current times the
       current, so a cross NMOS turning on from zero got too little noise (gm/ID of
       25.5 at 1 µA against 5.4 at 200 µA in the reviewer's sweep). It shares gamma
       with the estimate, so an error there cancels.
     - minor
     - gm follows each device's current through a table from a replica swept from
       0.3 µA to three times the evaluation current. gamma stays shared.
     - the latch comparison in tests/test_second_checks.py
   * - N7
     - The plan's row noise_glitches reads noise.output_glitches, which the bench
       does not print.
     - minor
     - Not mended here. The glitch count comes with the output stage that holds
       its value (its own issue).
     - pending, shuttra:row:noise_glitches and shuttra:row:output_glitches
   * - N8
     - The determinism test ran 100 decisions, the fit's least, so one unresolved
       decision would stop it before it compared anything.
     - minor
     - 150 decisions, and the figures file and the waveform compared as text.
     - test_noise_figures_repeat_under_one_seed
   * - N9
     - The noise runs are not priced against the CI budget of B4.
     - minor
     - .ci/run reports CPU-minutes per step pinned to two cores.
     - the closing note of this change

Probes of the checks and measurements
-------------------------------------

At review the checks were probed with layout cases and code mutants kept outside the
project (issue "Repairs from the review"). Four kinds of slip got through, each now
with its case in our tests.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A ptap ring with 14 cuts along its bottom and none elsewhere passed the ring
       check, which asked for one cut of each layer anywhere over the loop.
     - serious
     - Each edge of the loop's hole faces one side, the part of the loop straight
       across from it, and every cut layer must reach along every side. A hole
       edge shorter than one cut is a jog and not a side.
     - tests/test_checks.py, each side bare in turn, mcon bare on one side on
       SKY130, one cut left on each side and a notched hole passing
   * - P2
     - A crosspair whose ring metal1 was shorted to S passed, since the check only
       asked that the ring's net carry B.
     - serious
     - The ring's metal1 net must carry its own label and no other.
     - tests/test_checks.py, S's metal2 strap dropped onto the ring of each
       ring-bearing pair and mirror, and a second port label on each ring type
   * - P3
     - A check of the loop alone, not of the n-well inside the loop's hole,
       survived, as no test put a hole in the well inside an nwell ring.
     - minor
     - The check already covers the hole. The case is added.
     - tests/test_checks.py, a one grid step hole in the well in the middle of
       the ring's hole and against its side
   * - P4
     - Three mutants of shuttra.bench.measure survived. The held-output read after
       the rising edge instead of before it, the delay at the last rise through
       half the supply instead of the first, and a strict comparison at half the
       supply instead of an inclusive one.
     - minor
     - The measurements were right. Synthetic waveforms that tell each mutant
       apart are added, each with its known answer.
     - tests/test_measure.py, outputs changing within 30 ps after the next edge
       (decide and overdrive), outputs flipped 45 ps before it, an output rising
       twice in one decision, and one resting exactly at half the supply

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The plan gives about 0.52 V of Vgs at 25 µA for ss, −40 °C and 70 to 90 mV
       left for the tail at 0.60 V. ``make study-headroom`` gives 0.577 V for one
       side of the present diffpair (w 6 µm, l 0.13 µm), and 0.520 V only at tt,
       −40 °C. The model's tail saturation voltage is 0.109 to 0.134 V, so even the
       plan's 70 to 90 mV is short of the first headroom rule (see D1).
     - serious
     - As D1. The rule is held in simulation at ss_cold, never from the plan's
       figure.
     - bench op, row tail_margin at every corner
   * - F2
     - signoff's lvs fails any cell whose schematic holds no device, and a guard
       ring alone is wiring, so ptap_ring can never pass lvs alone.
     - minor
     - None in the design. The ring check stands in, and the same ring passes lvs
       inside diffpair on port B.
     - make check (ring check on ptap_ring), pending row
       comparator-sg13g2:lvs:ptap_ring with a tool reason
   * - F3
     - The kit's PCell library writes preprocessed modules under fixed names in the
       shared temporary folder and deletes them. Two builds at once (signoff builds
       the clean copy and each fault copy side by side) collided, and one of six
       parallel ``python -m shuttra.views`` runs failed.
     - minor
     - shuttra.kit gives the PCell library a temporary folder of its own while it
       loads.
     - tests/test_views.py, a build with a folder blocking that file name in the
       shared temporary folder
   * - F4
     - On SKY130 the tap kept the wide-metal spacing m1.3b (0.28 µm) from every
       metal1 it enclosed, though that rule only holds beside metal1 wider than
       3 µm. The ring then sat 0.025 µm further out than difftap.3 asks, and the
       planted ring_spacing fault, two grid steps closer, passed DRC.
     - minor
     - A ring keeps the wide-metal spacing only where its own metal1 or the metal1
       it encloses is wider than the kit's threshold (M1_e_w on SG13G2, 3 µm on
       SKY130).
     - fault ring_spacing in signoff/comparator-sky130.toml, caught by difftap.3
   * - F5
     - The SG13G2 pmos PCell draws the first gate's poly twice, so the device row
       counted three gates for two fingers and refused the cell.
     - minor
     - shuttra.kit merges the PCell's poly before it finds the gates.
     - pmos_device built and signed off on SG13G2
   * - F6
     - The SG13G2 nmos_device tap strip sat 0.21 µm from the diffusion, where its
       pSD came within 0.18 µm of the gates (pSD.j asks 0.30 µm).
     - minor
     - A p+ tap keeps the pSD.j spacing from the gates as well as the diffusion
       spacing.
     - drc of nmos_device in signoff/comparator-sg13g2.toml
   * - F7
     - ``signoff extract`` writes build/extracted/CELL.spice whatever the kit, so
       the second kit's extraction would overwrite the first kit's netlists before
       the topology check compares them.
     - minor
     - ``make extract`` moves each kit's netlists to build/KIT/extracted, after
       removing the old ones, so a failed extraction leaves the check nothing to
       read and it fails.
     - fault schematic_one_kit, and the topology check's missing-netlist test
   * - F8
     - A helper probed both kits' cells at edge sizes through ``signoff run --only
       drc,lvs,pex``. On SG13G2 a device cell with one finger failed M1.d, since
       its lone gate landing of 0.26 by 0.26 µm holds 0.068 µm² of metal1 against
       0.09 µm².
     - minor
     - A lone gate contact's strap grows sideways to the kit's least metal1 area.
       On SKY130 the gate landing itself meets m1.6.
     - the probe, rerun at one finger on both kits
   * - F9
     - The same probe found Cnt.b1 on SG13G2 at tap widths of 1.66 µm and more,
       where the ring's contact arrays pass four rows and four columns and need
       0.20 µm spacing.
     - minor
     - SG13G2 taps space their contacts by Cnt_b1 wherever an array would pass
       Cnt_b1_nr in both directions.
     - the probe, rerun at a tap width of 1.7 µm on both kits
   * - F10
     - The loader set no greatest finger width, and a device cell's one tap strip
       left the far end of a finger out of latch-up reach: LU.a on SG13G2 at
       19.525 µm, Magic's LU.2 and LU.3 on SKY130 at 14.55 and 14.6 µm.
     - minor
     - A finger may run the kit's latch-up distance less 1 µm from its tap, twice
       that in the diffpair whose ring taps both ends.
     - tests/cases/kit_cases.yaml, one grid step over and at the greatest width;
       the probe, rerun at 14 µm on SKY130
   * - F11
     - The loader took any pattern with as many A units as B units, and ABAB (or
       AB) repeated along one row leaves the two centroids one unit apart. DRC and
       LVS pass such a pair and only the centroid check fails it.
     - minor
     - The loader refuses a pattern whose repeated row does not put both
       centroids on one place.
     - tests/cases/kit_cases.yaml, ABAB refused
   * - F12
     - The loader took a diffpair of pmos devices inside the ptap ring, whose
       n-well then reaches no tap. LVS failed on both kits with an unmatched well
       net, and DRC with latch-up and n-well tap rules.
     - minor
     - The loader refuses a ring type that does not suit the device. Until the
       nwell ring is drawn only nmos diffpairs are accepted.
     - tests/cases/kit_cases.yaml, a pmos diffpair refused at its ring
   * - F13
     - The probe and a test found that the least ring inside the loader accepts,
       the least diffusion width of 0.15 µm, breaks the tap spacing across it on
       both kits (Act.b, pSD.b and pSD.l on SG13G2, difftap.3, li.3 and psdm.1 on
       SKY130).
     - minor
     - The loader takes the least opening from the kit's rules for every layer the
       loop draws round its hole (as K5).
     - tests/test_kit.py, each ring layer out of its hole, and the least cases of
       tests/cases/kit_cases.yaml
   * - F14
     - The SKY130 schematics wrote sizes with a unit, w=2u, where the kit's models
       run under a micron scale, so a simulation would have drawn devices a
       millionfold too small. LVS passed either way.
     - serious
     - Schematic sizes carry the kit's unit, none on SKY130, and SKY130 device lines
       also carry the kit's drain and source areas.
     - tests/test_views.py, sizes with their kit's unit
   * - F15
     - The op bench first held the latch replica's source at 0 V with a follower
       loop. At sf_low on a trial SG13G2 sizing it converged with the source-body
       junction carrying the current and the gate at 5.4 kV, and printed a latch
       margin of −5.4 kV.
     - minor
     - A DC sweep of the replica's gate up to the supply finds the Vgs at the
       evaluation current. A pair that cannot carry it below the supply measures
       nothing, and the row fails.
     - bench op in both signoff runs, every corner
   * - F16
     - With CLK low the SR latch can rest at its metastable point in an operating
       point (at ff_hot on SKY130 both outputs sat at 0.95 V), so the output node
       capacitances read 433 fF.
     - minor
     - Before the admittance runs the probe deck decides +100 mV with CLK high,
       which leaves OUTP high.
     - make figures alone, no test holds it yet
   * - F17
     - At ss_cold a ramp decision within about 0.4 mV of its threshold can stay
       unresolved through the 1 ns high phase, and 12 of 40 SKY130 samples had one.
       Counted as a failure, it voided the run.
     - minor
     - The offset measurement leaves unresolved decisions out of the split and
       prints their count as offset_unresolved. A run with none resolved fails.
     - tests/test_measure.py, an unresolved decision left out and a record with
       none resolved failing
   * - F18
     - The SG13G2 latch nodes fall together to about 0.57 V and hover there for
       about 150 ps at tt before they part, so the delay (381 ps) reads 2.1 times
       the hand figure of a StrongARM whose NMOS cross pair regenerates at once.
     - minor
     - Not mended here. The delay meets its limit at every corner, with 32 ps left
       at ss_cold, and the sizing issue takes the latch balance.
     - tests/test_second_checks.py, a listed miss on SG13G2
   * - F19
     - klayout's LayoutToNetlist joins two shapes that touch only at a corner
       point, so ring metal that met its label's metal at one corner still read
       "reaching label B".
     - minor
     - The checks build their nets themselves. Pieces of one layer join where they
       overlap or share an edge, and two layers join where their pieces share area.
     - tests/test_checks.py, ring metal touching its label at a corner fails
   * - F20
     - SG13G2's deck also bounds the area enclosed by the ring's active and pSD
       (Act.e and pSD.l), so a ring whose sides each keep their spacing can still
       fail. A 0.37 by 0.37 µm opening fails both rules.
     - minor
     - The loader checks the opening's area as well as each side. The least square
       opening is 0.56 µm on SG13G2, set by pSD.l.
     - tests/cases/kit_cases.yaml, the least square opening accepted and one grid
       step under refused
   * - F21
     - The checks took a gate to be poly over diffusion outside the p implant, which
       also leaves out every PMOS gate. The centroid check of a PMOS mirror found
       no row and passed without looking at its dummies.
     - serious
     - Device diffusion is diffusion less the p taps, the p implant outside the
       n-well. Gates are poly over it, and rows are its regions.
     - tests/test_checks.py, the PMOS crosspair and mirror failing with a finger
       moved one grid step or a dummy missing
   * - F22
     - The mirror's two devices share their gate net IN, so a centroid check that
       names devices by their gate nets cannot tell them apart.
     - minor
     - A mirror's gate belongs to the device whose drain strip lies beside it, IN
       or OUT. A gate between an IN and an OUT drain fails.
     - tests/test_checks.py, a gate between both drains failing and a mirror one
       finger off its ratio failing
   * - F23
     - Every terminal of the NMOS dummy row and its p+ tap are on VSS, which is
       also the substrate, so signoff's pex finds its wiring resistors and 0 fF and
       fails the cell on both kits. The PMOS row passes with its n-well's
       capacitance.
     - minor
     - None in the drawing, since the cell has one net by its purpose. The item
       stands open with a tool reason.
     - pending, comparator-*:pex:dummy_row_nmos_*
   * - F24
     - A SKY130 LEF without li1 left the cells' li1 under no PIN or OBS, and
       signoff's lef check failed every cell on cover.
     - minor
     - The LEF writer covers every routing layer the kit names, li1 on SKY130.
     - signoff lef on every cell of both kits; tests/test_lef.py
   * - F25
     - On SG13G2 the overdrive bench's 0.1 mV decisions after 200 mV of the other
       sign come out with the old sign at tt and ss_cold. At those rising edges the
       preamplifier outputs still held 0.52 and 1.35 mV of the old sign in a
       scratch run, against the 0.1 mV times a gain of about 5 that the new input
       brings.
     - minor
     - Not mended here. The plan's equaliser across the preamplifier outputs starts
       every low phase from nearly equal outputs, and its issue builds it.
     - tests/test_second_checks.py, a listed miss on SG13G2; pending,
       shuttra:stretch:overdrive_100uv
   * - F26
     - The kickback into 1 kΩ is 60.7 mV on SG13G2 and 19.0 mV on SKY130 at
       ff_cold with 1 mV at the inputs, nearly all common mode. At each rising
       clock edge the latch tail pulls the latch input pair's sources down, the
       preamplifier outputs follow by about 0.25 V in a scratch run, and the
       preamplifier pair's gate-drain capacitance carries the step to both inputs.
     - minor
     - Not mended here. The stretch row of 5 mV gates nothing.
     - the kickback bench at every corner; pending, shuttra:stretch:kickback
   * - F27
     - With a ``trrandom`` source in the noise deck and a largest time step of
       10 ps, ngspice stopped at the first clock edge with "Timestep too small" on
       both kits, even with the source's sigma at 0. Steps of 20, 25, 50 and 100 ps
       ran, and so did 10 ps without the source.
     - minor
     - The noise deck's largest step equals the source's 50 ps hold. The latch
       comparison's unit sources change 2.5 ps off the 5 ps grid of the clock and
       input edges.
     - the noise bench at every corner of both kits, and the latch comparison
   * - F28
     - A latch replica biased at the evaluation current, its drain on VDD, stalled
       the noise deck's transient at the first clock edge, and a servo on its gate
       without bounds settled at −12.8 V with gate leakage carrying the current.
     - minor
     - The replicas' supply is 0 V in the netlist and raised only for their own
       steps, and the servo's gate is held between 0 and the supply.
     - the noise bench, whose post script refuses a replica more than 1 % off its
       current (tests/test_measure.py)
   * - F29
     - Our complete decks ran at about 190 % CPU although the runner sets
       OMP_NUM_THREADS to 1. ngspice sets its own thread count for device
       loading.
     - minor
     - Each complete deck's .spiceinit sets ``num_threads`` to 1.
     - the CPU-minutes of each .ci/run step
   * - F30
     - shuttra.bench.decks.run read only ngspice's stdout for errors, where a
       failed control line (a vector of another plot, a wrong ``alterparam``) is
       reported on stderr and the run carries on. A latch deck whose noise
       sources were never sized ran to the end and gave a clean record.
     - minor
     - The runner reads both streams and also fails on "Timestep too small".
     - tests/test_second_checks.py, a deck with a failed control line
   * - F31
     - On SG13G2 same-sign decisions at ff_hot dip the held high output below half
       the supply while CLK is high, and the README left the delay figures' input
       drive unsaid.
     - minor
     - The README and decisions note state both.
     - pending, shuttra:row:output_glitches
