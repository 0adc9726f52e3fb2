Design decisions ahead of the build
===================================

The comparator, its benches and the flash are not built yet. A second review of
the plan raised four cases against them (issue "Cases from a second review of the
plan"). We settle each here, so that the parts are built to these rules. Each case
also stands in signoff/pending until the part that carries it is built and a test
covers it.

Input common mode of the flash comparators
------------------------------------------

The comparator has a fixed input common mode of 0.60 V (SG13G2) or 0.90 V (SKY130),
and all its rows are measured there. In the flash we keep it there.

- Each flash comparator samples the input and its ladder tap on its own pair of
  sampling capacitors, and its INP and INN sit at the kit's common mode when it
  decides. The tap is subtracted in charge, never applied to an input gate.
- The flash's schematic, layout and benches include these capacitors and their
  switches. Its specification gets a row for the input common mode each comparator
  sees at its threshold, within the range the comparator was signed off at.

A ladder tap on INN would set that comparator's common mode to the tap voltage.
``make study-headroom`` (benches/studies/headroom.sp) shows what that costs at
ss_cold with one side of the present diffpair (w 6 µm, l 0.13 µm, 25 µA).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Vgs at 25 µA, ss, −40 °C
     - 0.577 V
   * - Vgs at 25 µA, tt, 27 °C
     - 0.478 V
   * - source voltage left for the tail, gate at 0.60 V
     - 20 mV
   * - source voltage left for the tail, gate at 0.48 V
     - −84 mV
   * - drain current at 0.48 V with the tail at 0 V
     - 2.2 µA

A hand estimate, (VCM − Vgs) / (1 + η) with a body-effect slope η of about 0.16,
gives the same two tail figures. The plan's 0.52 V is the tt figure at −40 °C. At
ss the pair needs about 60 mV more, so even at 0.60 V this size leaves 20 mV where
the first headroom rule asks for the tail's saturation voltage plus 50 mV. The
comparator's sizing must widen the pair or lower its current density, and check
the rule in simulation at ss_cold.

Latch noise in the noise row
----------------------------

ngspice makes no device noise in a transient run, so the noise bench's transient
sources stand for the preamplifier alone. The latch's share would then be held by
no limit.

- The noise bench prints ``noise_mv_rms`` as the root-sum-square of the fitted
  sigma and the latch's input-referred estimate at that corner, and prints both
  parts beside it (``preamp_noise_mv_rms``, ``latch_noise_mv_rms``).
- The latch estimate is the kT/C noise of its two integration nodes at the corner's
  temperature, with their capacitance from the netlist the bench runs on, divided
  by the preamplifier's gain from the same deck's small-signal run.
- The optimiser's noise constraint (0.85 mV) uses the same sum.
- A test compares the latch estimate once with a second method, tightly enough to
  catch a factor of 2.

As a check on scale, 3 fF gives a kT/C noise of 1.17 mV at 300 K, and behind a
preamplifier gain of 2 that is 0.59 mV at the input.

Outputs while the clock is low
------------------------------

The output stage is an SR latch. OUTP and OUTN hold the last decision from the
moment it settles while CLK is high until the next decision settles. OUTP high
means INP was above INN at the last evaluation.

- The behavioural model holds its outputs the same way.
- The decide bench also reads OUTP and OUTN just before each rising clock edge, and
  a held value that differs from the decision counts as a wrong decision.

Buffers would return both outputs to one level during reset, and an encoder that
captures while CLK is low would then read one code for every input.

Input of the energy bench
-------------------------

The energy bench drives ±1 mV, changing sign every clock period, at 500 MHz and at
1 GHz. One output then rises every period, so the SR latch and the 5 fF loads switch
as they do in use, and regeneration starts from the small input that costs the most.
The optimiser's energy deck uses the same input.

A constant input would let the outputs stay still through the eight measured
periods. On SG13G2 the two loads alone then leave out 5 fF × (1.2 V)² = 7.2 fJ per
decision.
