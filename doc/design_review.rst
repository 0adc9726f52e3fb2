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
     - energy bench and its hand check of C_clk·VDD² (pending, shuttra:bench:energy)
   * - O2
     - The noise deck was rendered once per kit, so ss_hot (18.6 nV/√Hz) would be
       driven with the tt density (13.3 nV/√Hz) and pass wrongly.
     - serious
     - The deck runs ``.noise`` at each corner on signoff's netlist and sets the
       trrandom sigma with ``alterparam`` and ``reset``.
     - noise bench and its static sizing test at tt and ss_hot (pending,
       shuttra:bench:noise)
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
     - make datasheet (pending, shuttra:view:datasheet)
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
     - .ci/run prints CPU-minutes per step; each closing note gives them for a
       run under ``taskset -c 0,1``
   * - B5
     - A CDF fit on 200 decisions has 9 to 12 % error on sigma, so a 0.90 mV design
       fails and a 1.1 mV design can pass.
     - serious
     - About 1000 decisions near ±1.6 sigma, design sized for 0.85 mV, limit kept
       at 1 mV.
     - noise bench (pending, shuttra:bench:noise)
   * - L1
     - At ss, −40 °C, 1.08 V an NMOS pair at VCM 0.60 V leaves 70 to 90 mV for its
       tail, nothing for an enable switch. A PMOS pair needs its source above the
       supply. PMOS diode loads on SKY130 put the latch input near 0.39 V.
     - serious
     - NMOS input pair on both kits, no tail switch, two headroom rules at ss_cold
       in hand sizing and as optimiser constraints.
     - comparator sizing at ss_cold (pending, shuttra:cell:comparator). Our own
       study moves the figures, see below.
   * - L2
     - A row with samples and no corners list is judged at tt alone, so a sigma
       failing at ss_cold passes.
     - serious
     - The locked offset row samples tt and the four extremes.
     - the locked limits, held equal in the kit YAML by tests/test_limits.py
   * - L3
     - After +200 mV, 4.6 mV of the old sign is left at the latch against 5 mV from
       −1 mV, so a cell reading 650 ps after a small input decides at 750 ps.
     - serious
     - The delay bench takes each ±1 mV decision after ±200 mV of the opposite
       sign and prints the worse sign.
     - delay bench (pending, shuttra:bench:delay)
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
review of the plan"). Each held. The decisions that answer them are in
doc/decisions.rst, and each stands in signoff/pending until its part is built.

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
       sees.
     - flash benches (pending, shuttra:block:flash)
   * - R2
     - The noise row holds only the preamplifier. A design at 0.85 mV with 1.2 mV
       of kT/C at the latch input behind a gain of 2 has 1.04 mV in all and passes.
     - serious
     - noise_mv_rms is the root-sum-square of the fitted sigma and the latch
       estimate at that corner, and the optimiser uses the same sum.
     - noise bench and a second-method check of the latch estimate (pending,
       shuttra:bench:noise)
   * - R3
     - With buffers, OUTP and OUTN return to one level while CLK is low. An
       encoder capturing then reads one code for every input, and every row of the
       comparator still passes.
     - serious
     - SR latch output stage. The outputs hold the last decision through CLK low,
       the model does the same, and the decide bench reads the held value before
       each rising edge.
     - decide bench (pending, shuttra:bench:decide) and the model test
   * - R4
     - With a constant input the outputs stay still through the measured periods.
       An SG13G2 cell printing 245 fJ leaves out 7.2 fJ for the two 5 fF loads
       alone and passes a 250 fJ limit.
     - serious
     - The energy bench drives ±1 mV changing sign every period, at 500 MHz and
       1 GHz, as does the optimiser's energy deck.
     - energy bench (pending, shuttra:bench:energy)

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
     - The plan gives about 0.52 V of Vgs at 25 µA for ss, −40 °C. ``make
       study-headroom`` gives 0.577 V for one side of the present diffpair (w 6 µm,
       l 0.13 µm) and 0.52 V only at tt, −40 °C. At VCM 0.60 V that leaves 20 mV for
       the tail, where the first headroom rule needs its saturation voltage plus
       50 mV.
     - serious
     - Size the comparator's pair wider or at a lower current density and hold the
       rule in simulation at ss_cold, not from the plan's figure.
     - comparator sizing (pending, shuttra:headroom:input_pair)
   * - F2
     - signoff's lvs fails any cell whose schematic holds no device, and a guard
       ring alone is wiring, so ptap_ring can never pass lvs alone.
     - minor
     - None in the design. The ring check stands in, and the same ring passes lvs
       inside diffpair on port B.
     - make check (ring check on ptap_ring), pending row
       comparator-sg13g2:lvs:ptap_ring with a tool reason
