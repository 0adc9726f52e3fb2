Design decisions ahead of the build
===================================

The flash and the search tree are not built yet, and the comparator exists as a
schematic with its op, offset, delay, decide, energy, overdrive, kickback and noise
benches.
A second review of the plan raised four cases against these parts (issue "Cases from
a second review of the plan"). We settle each here, so that the parts are built to
these rules. A fresh reviewer then read the requirements, the plan and a first draft
of this note, and its nine findings are folded in below (Design review, section
Review of the decisions). Each case stands in signoff/pending until the part that
carries it is built and a test covers it.

Reference levels of the flash and the tree
------------------------------------------

The comparator is signed off at one input common mode, 0.75 V (SG13G2) or 1.20 V
(SKY130), a figure of each kit's YAML file. No reference level ever reaches one of its
input gates.

- Each flash comparator samples the input and its ladder tap on its own pair of
  sampling capacitors and subtracts the tap in charge. Its INP and INN sit at the
  comparator's common mode when it decides.
- The search tree takes its reference levels the same way.
- The flash's and the tree's schematics, layouts and benches include these
  capacitors and their switches. Each block's specification gets a row for the
  common mode its comparators see at their thresholds, within a stated window.
- The comparator's offset, delay and decide benches also run at the two edges of
  that window at ss_cold and ff_hot, as our own check, so the window is backed by
  measurement.
- Each block's benches print the gain from the block input to the comparator
  input, and its offset is referred to the block input.

A ladder tap on INN would set that comparator's common mode to the tap voltage.
``make study-headroom`` (benches/studies/headroom.sp) shows what that costs at
ss_cold with one side of the present diffpair (w 6 µm, l 0.13 µm). The drain is
held at 0.60 V and the body at VSS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Vgs at 25 µA, ss, −40 °C
     - 0.577 V
   * - Vgs at 25 µA, tt, −40 °C
     - 0.520 V
   * - Vgs at 25 µA, tt, 27 °C
     - 0.478 V
   * - source voltage left for the tail, gate at 0.60 V
     - 20 mV
   * - source voltage left for the tail, gate at 0.48 V
     - −84 mV
   * - drain current at 0.48 V with the tail at 0 V
     - 2.2 µA

A hand estimate, (VCM − Vgs) / (1 + η) with a body-effect slope η of about 0.16,
gives the same two tail figures. The plan's 0.52 V matches tt at −40 °C, not ss.

The common mode of 0.60 V is itself too low on SG13G2 for the first headroom rule.
``make study-headroom-sweep`` (benches/studies/headroom_sweep.sp) holds the drain at
0.40 V, where a diode-loaded preamplifier output rests at ss_cold, and reads the
tail's saturation voltage from the kit's model for a w 10 µm, l 0.5 µm tail carrying
both sides' current. The rule then needs 0.159 V at the tail for 10 µA per side and
0.184 V for 25 µA.

.. list-table:: Source voltage left for the tail at ss, −40 °C (V)
   :header-rows: 1

   * - Side width
     - 10 µA, 0.60 V
     - 10 µA, 0.70 V
     - 10 µA, 0.75 V
     - 25 µA, 0.60 V
     - 25 µA, 0.70 V
     - 25 µA, 0.75 V
   * - 6 µm
     - 0.048
     - 0.133
     - 0.176
     - 0.010
     - 0.096
     - 0.138
   * - 24 µm
     - 0.091
     - 0.176
     - 0.218
     - 0.064
     - 0.149
     - 0.191
   * - 96 µm
     - 0.125
     - 0.210
     - 0.252
     - 0.103
     - 0.188
     - 0.230

No side up to 96 µm meets the rule at 0.60 V, and each doubling of width gains
only about 17 mV there (24 to 96 µm), close to the weak-inversion hand figure of
Ut·ln 2 times the slope factor. At 0.70 V a side between 12 and 24 µm meets it at
10 µA, and at 0.75 V the present 6 µm side does. The plan's "70 to 90 mV" at
0.60 V is short of the rule as well. A 96 µm side also puts about 89 fF on each
input, which would load the flash's sampling capacitors.

The plan's review of the comparator change therefore raised the common mode to 0.75 V
on SG13G2 and 1.20 V on SKY130, with resistor loads on the preamplifier. Bench op now
measures the first headroom rule at every corner on the comparator itself, held by our
row tail_margin, and the second by row latch_margin. The comparator sizing note gives
the margins.

Bias current
------------

Each kit file gives the current the benches feed into IBIAS, 4.5 µA on SG13G2 and
5 µA on SKY130. The benches draw it from their own VDD source, so the energy bench
will count it. The tail mirrors it by 8 on SG13G2 and 13 on SKY130, and the
note Comparator sizing gives the reasons.

Latch noise
-----------

ngspice makes no device noise in a transient run, so the noise bench's transient
sources stand for the preamplifier alone. We keep the locked row as it is described
and hold the total with a row of our own.

- ``noise_mv_rms`` stays the fitted sigma of the preamplifier's sources, as the
  locked row describes it.
- The noise bench also prints ``latch_noise_mv_rms`` and ``noise_total_mv_rms``,
  the root-sum-square of the two. Our configuration holds the total at 1 mV at every
  corner (row noise_total), and the optimiser's 0.85 mV constraint uses the total.
- The latch estimate is the differential kT/C noise of its two integration nodes at
  the corner's temperature, times the latch's integration factor 4γ / ((gm/ID)·|Vthp|)
  from the latch pair's operating point at that corner, divided by the
  preamplifier's gain from the same deck.
- The deck measures the node capacitance itself from the AC admittance at each
  integration node, with CLK held high and the inputs equal, and prints it.
- A test compares the estimate with a second method at tt, ss_cold and ff_hot,
  which span the latch pair's gm/ID, within a factor of 1.5. The second method is
  the schematic latch alone with trrandom current sources of 4kTγ·gm across its
  NMOS devices, fitted by our CDF code on 300 to 400 decisions. Section Noise bench
  gives how it is built and what it found.
- The behavioural model's paired test drives the cell with the preamplifier
  waveform and the model with the same waveform scaled by the ratio of the total to
  the preamplifier share, and compares the model with the total.

As a scale, 3 fF gives 1.17 mV of kT/C noise at 300 K, and the integration factor
ranges from about 1.2 at tt to about 2.1 at ff_hot in the reviewer's operating
points.

Outputs while the clock is low
------------------------------

The output stage is an SR latch. OUTP and OUTN hold the last decision through CLK
low. While CLK is high, a decision that keeps the previous value can pull the high
output below half the supply before it settles, as on SG13G2 at ±1 mV at ff_hot, so
the outputs are read while CLK is low. OUTP high means INP was above INN at the last
evaluation. The outputs are undefined until the first decision, and the datasheet
and the flash specification say so.

- The behavioural model holds its outputs the same way.
- The decide bench reads OUTP and OUTN just before each rising clock edge and
  compares the read before edge k + 1 with decision k, from the second decision
  on. It prints the count of differences as ``wrong_held_outputs``, held at zero by
  our row held_outputs.
- The measurement code that reads the held values has a test on a synthetic
  waveform whose first read is at mid-rail.

Buffers would return both outputs to one level during reset, and an encoder that
captures while CLK is low would then read one code for every input.

Input of the energy bench
-------------------------

The energy bench drives ±1 mV, changing sign every clock period, at 500 MHz and at
1 GHz. One output then rises every period, so the SR latch and the 5 fF loads switch
as they do in use. The optimiser's energy deck uses the same input.

- The bench prints ``output_toggles``, the output rises in the eight measured periods
  at 500 MHz, held at eight by our row energy_toggles, and ``output_toggles_1ghz``,
  held at eight by our row energy_toggles_1ghz.
- The planted fault slow_latch puts 100 fF more on each latch node. The latch then
  misses rises, and row energy_toggles must fail.
- The optimiser treats a missing rise as an infeasible design, and the datasheet
  leaves energy_1ghz_fj out when a rise is missing at 1 GHz.

A constant input would let the outputs stay still through the measured periods. On
SG13G2 the two loads alone then leave out 5 fF × (1.2 V)² = 7.2 fJ per decision. A
design too slow to resolve 1 mV within the high phase would leave out the same
charge, and would look cheap to the optimiser.

Clock charge of the energy bench
--------------------------------

The energy bench counts the charge the clock source gives from the start of each
rising edge to the start of the falling edge after it, the edge and the high phase
together, and multiplies it by VDD. The plan and the issue that built the bench say
"while CLK rises". We depart from that wording on purpose.

- Once CLK is high, the latch pulls its drain nodes and one latch node to ground.
  The charge that then flows into the clock pin through the gate-drain overlap of
  the reset switches and through the clocked tail comes through a driver's pull-up
  from VDD, as the edge's own charge does.
- The figure is then the clock pin's charge between two settled states, so it does
  not depend on the 30 ps edge.
- On the schematics at tt the edge alone gave 16.8 fJ per decision on SG13G2 and
  10.7 fJ on SKY130, in a scratch reading of the bench's waveforms that we did not
  keep, where the edge with the high phase gives 19.4 and 11.8 fJ.
- Charge the source takes back on its falling edge and in the low phase goes to
  ground through a driver's pull-down, and is not counted.

A period runs from the falling edge before its decision to the one after it. The
supply's charge counts over the 8 measured periods whole. The 1 GHz run is a second
transient in the same deck after ``alterparam`` of the period and ``reset``, and our
row energy_toggles_1ghz holds its output rises at eight as energy_toggles does at
500 MHz, since the datasheet prints energy_1ghz_fj beside the review's figure.

Two tests in tests/test_second_checks.py hold the clock share.

- The clock pin's small-signal capacitance from AC runs at 97 DC clock levels from 0
  to VDD, with the inputs 1 mV apart, integrated over the swing and times VDD, within
  5 % of the share. One operating point does not serve, since the capacitance peaks
  where the latch switches (design review E2 and E3).
- Two kit MIM capacitors of 10 µm by 10 µm in place of the cell, one from CLK to
  ground and one from CLK to a node that falls 300 ps after each rising edge, must
  give 3·C·VDD² per period within 10 %. A window of the edge alone gives 2·C·VDD²
  and one that also counts the falling edge gives about 0 (design review E1).

Inputs of the kickback bench
----------------------------

The two inputs are driven through 1 kΩ each from ideal sources about the common
mode, and each input's excursion is its voltage less its own source's. The bench
runs three times for 9 periods each and measures the last 8, where the plan's bench
table gives 8 cycles in all and inputs at the common mode.

- First the sources sit 1 mV apart and change sign at every falling edge, so that the
  latch resolves every period as it does in use. With exactly equal inputs a
  symmetric schematic can hang at its metastable point.
- Then 10 mV and then 100 mV, held through the run. A flash comparator sees tens to
  hundreds of millivolts, and the differential kickback grows with the difference
  (design review E5). A held difference has no source step to lag through the
  1 kΩ, where ±100 mV changing sign would count that lag as kickback.
- kickback_mv is the largest excursion on either input over the three runs, and
  kickback_differential_mv the largest of INP less INN against the sources'
  difference. A note gives each run's figures.

Delay against overdrive
-----------------------

The overdrive bench decides 16 times, each of 0.1, 1, 10 and 100 mV in both signs
after 200 mV of the other sign, and prints the worse sign's delay at each. Its rows
are stretch rows of our configuration at tt and at the slowest corner, ss_cold on both
kits, and a test holds ss_cold to the delay bench's worst corner over all seven.

- A decision counts only when its output rises before the next rising edge and still
  holds its sign just before that edge. A wrong decision gives that overdrive no
  figure, rather than the delay of some later rise.
- A decision that settles after CLK falls keeps its figure with a note, since the
  held output is still read before the next rising edge.
- The measure reads INP less INN at each rising edge and refuses a marked decision
  more than 1 % off its overdrive, so the applied overdrive is checked in every run.


Noise bench
-----------

The noise bench runs the plan's three noise steps in one deck at every corner, on
the netlist that signoff supplies.

- ``.noise`` of the preamplifier with CLK low and equal inputs, referred to the
  differential input, from one over the run's length (0.5 MHz) to 100 GHz. The
  white density is the lowest input density where the gain stays within 10 % of its
  low-frequency value. Below that band flicker noise raises the density, and above
  it the input density falls.
- One ``trrandom`` type 2 source in series with the differential input holds each
  value for 50 ps, with sigma the density over √(2 × 50 ps), which gives a held
  white sequence that density at low frequency.
- The .noise model's sigma is the output's noise over the band, flicker included,
  over the gain. 1000 decisions follow at the threshold and at 1.6 times that sigma
  on each side of it, 200 and 400 and 400. A CDF fit of that record has a standard
  error of 4.5 % on sigma.
- Decisions are read at each falling edge. One still unresolved there sat in the
  latch's metastable window, and it is left out of the fit and counted.

Two choices about the levels go beyond the plan, and the first departs from its
"decisions at zero input".

- The deck first bisects the noise-free threshold between −8 and +8 times the
  model's sigma, in 10 single decisions from a fresh start, and spreads the levels
  about it. On the schematics it lies within 0.04 mV of zero at every corner. Fixed
  levels about zero made the fit refuse every record of a cell whose offset was
  0.7 mV at 0.39 mV of sigma (design review N3).
- The levels follow a pattern of twenty in which each level comes after a level
  above the threshold as often as after one below it. In the order of five we first
  drew, zero always followed the lower level, and a memory of 0.1 mV moved sigma by 7 to
  14 % (design review N4).

The 50 ps hold sets the sources' band. A white source at the input also reaches the
outputs through the pair's gate-drain capacitance, where the devices themselves put
no noise, and above about 5 GHz the gain to the outputs settles near 0.64 on SG13G2
at tt rather than falling. A shorter hold passes more of that band.

- In a scratch computation from the .noise spectra at the seven corners, which we
  did not keep, a 20 ps hold gave the output 1.05 to 1.13 times the .noise integral
  on SG13G2 and 1.15 to 1.36 times on SKY130, and a 50 ps hold 0.96 to 0.99 and 1.00
  to 1.05.
- The static test of tests/test_second_checks.py, run for this note, measured 0.953
  and 0.964 at tt and ss_hot on SG13G2 and 0.988 and 1.015 on SKY130.
- The largest time step equals the hold, and the source's changes start 2.5 ps off
  the 5 ps grid of the clock and input edges and the runs' ends. A 10 ps step, or a
  change falling on the end of a run, stalled ngspice with "Timestep too small"
  (design review F27).

The latch estimate takes its parts from the same deck.

- Its capacitance is the mean of the two latch nodes' AC admittance at 1 GHz, with
  equal currents into both nodes, CLK held high and the inputs equal. The post
  script refuses nodes more than 5 % apart, as a latch resolved at that point would
  leave them.
- gm/ID is that of a replica latch input device at the evaluation current, its drain
  at VDD and its gate set by a servo. gamma is the replica's drain noise at 10 GHz
  over 4kT·gm, and |Vthp| comes from a PMOS of the cross pair diode-connected at
  1 µA. The post script refuses a replica more than 1 % off the evaluation current.
- The replicas are unpowered through the transient. Biased, one of them stalled
  ngspice at the first clock edge.

The second method is the comparator schematic without its six preamplifier devices.
A noise current across each NMOS of the latch, input pair and cross pair, gives
4kTγ·gm from a unit ``trrandom`` source held for 10 ps. gm follows the device's
current at each moment through a table of gm against current from a replica swept
from 0.3 µA to three times the evaluation current, so that an off device makes no
noise, and gamma is the replica's at the evaluation current. The inputs sit at the
preamplifier's output common mode, the levels are 0 and ± the estimate, and 320
decisions are fitted by the bench's code. The figures below, at the latch inputs,
come from the comparison of tests/test_second_checks.py run for this note.

.. list-table:: Latch alone against the estimate
   :header-rows: 1

   * - Kit
     - Corner
     - Latch alone (mV)
     - Estimate (mV)
     - Ratio
   * - SG13G2
     - tt
     - 1.115
     - 1.011
     - 1.10
   * - SG13G2
     - ss_cold
     - 0.772
     - 0.789
     - 0.98
   * - SG13G2
     - ff_hot
     - 1.575
     - 1.498
     - 1.05
   * - SKY130
     - tt
     - 1.163
     - 1.685
     - 0.69
   * - SKY130
     - ss_cold
     - 0.835
     - 1.421
     - 0.59
   * - SKY130
     - ff_hot
     - 1.606
     - 2.630
     - 0.61

A study for this note, in scratch runs of 640 decisions that we did not keep, ran
each pair of the latch alone noisy on its own and tried other estimates.

- The two pairs' sigmas add in quadrature to the whole within 3 %. The cross pair
  gives 0.86 mV against the input pair's 0.66 mV on SG13G2 at tt, and 0.49 mV against
  1.10 mV on SKY130.
- kT/C of the latch nodes held near VDD, plus the drain nodes scaled by Vthn/|Vthp|,
  times the input pair's factor, matched the input pair alone within 1.27 at all six
  cases (design review N1 and N2). It leaves out the cross pair, which reads SG13G2
  about half too low in all.
- No term tried for the cross pair held both kits. On SG13G2 the drain nodes fall to
  about 0.03 V, the input pair enters triode and the latch nodes hover near 0.55 V
  for about 120 ps before they part, so the cross pair's noise enters during that
  hover rather than while the latch integrates.

We keep the two-node 2kT/C estimate. It never reads more than 10 % below the latch
alone, which the noise_total row needs, and it reads 1.4 to 1.7 times the latch alone
on SKY130. The comparisons at ss_cold and ff_hot on SKY130 stay in as listed misses
(signoff/pending, shuttra:case:latch_noise).
