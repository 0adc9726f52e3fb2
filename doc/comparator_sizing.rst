Comparator sizing
=================

We size the comparator by hand on its schematic, kit by kit, and check each hand
figure against simulation. The topology is the same on both kits (shuttra, section
Comparator). Two runs make every figure below, except the two energy checks, which
come from tests/test_second_checks.py, and the few marked as scratch trials that we
did not keep.

- ``make figures KIT=...`` runs the op bench with the device probes of our own
  complete decks and the delay bench at every corner, and prints the hand figures
  beside the simulated ones. Hand figures use the formulas of shuttra.bench.hand.
- ``signoff run signoff/comparator-KIT.toml`` measures the specification rows on
  the schematic (items ROW/schematic), the offset over 40 mismatch samples at five
  corners, and the planted wide-input fault.

Offset and noise are budgeted at the lowest preamplifier gain over the seven
corners, with signoff's resistor corners (res wcs and bcs on SG13G2, high and low on
SKY130, at the ss and ff corners).

Hand formulas
-------------

- Pair gm/ID by the EKV interpolation, 2 / (n·Ut·(1 + √(1 + 4·IC))), with the slope
  factor n = 1.3, the oxide and mobility of the pair's model bin and mobility falling
  as T^-1.5 from 27 °C. The side current is IBIAS times the mirror ratio over two.
- Gain as gm/ID times the side current times the drawn load (sheet resistance of the
  corner times squares).
- Latch delay after Razavi's StrongARM analysis. The outputs first fall by the PMOS
  threshold at the evaluation current, which leaves an imbalance of |Vthp| times the
  latch input pair's gm/ID times the amplified input. Regeneration then takes
  τ·ln((VDD/2) / imbalance), with τ the node capacitance over the cross-coupled gm at
  the trip point of one latch side.
- Output stage as three edges, the inverter, the NOR pulling down and the other NOR's
  series PMOS pulling up, each moving its node through VDD/2 at the drive current of
  its device with VDD/2 across it. The node capacitances come from each node's
  admittance at 1 GHz.
- Latch noise at the input as the differential kT/C of the two latch nodes over the
  preamplifier gain. The integration factor of the latch noise estimate comes with
  the noise bench.
- Offset of each pair of devices as √2 times one device's threshold sigma (the kit's
  matching figure over √(W·L)), the latch input pair over the preamplifier gain, the
  NMOS cross pair over the gain and the latch's integration gain (gm/ID times Vth of
  the input pair), and the loads as √2 times the resistor sigma over the pair's
  gm/ID.
- A 20 % wider INP device gives −ln(1.2) / (gm/ID) of offset, exact in weak inversion.

SKY130
------

.. list-table:: Sizes (kits/sky130.yaml)
   :header-rows: 1

   * - Block
     - W, fingers × finger width (µm)
     - L (µm)
   * - preamplifier pair
     - 4 × 3.0
     - 0.5
   * - loads, res_xhigh_po
     - w 2.85
     - 14.0
   * - mirror reference, 5 µA
     - 2 × 1.0
     - 1.0
   * - tail, ratio 13, 65 µA
     - 26 × 1.0
     - 1.0
   * - latch input pair
     - 2 × 1.0
     - 0.3
   * - latch tail
     - 1 × 1.0
     - 0.15
   * - NMOS cross pair
     - 1 × 1.5
     - 0.15
   * - PMOS cross pair
     - 1 × 1.0
     - 0.15
   * - reset switches
     - 1 × 0.5
     - 0.15
   * - inverters, NMOS and PMOS
     - 0.5 and 1.5
     - 0.15
   * - NOR gates, NMOS and PMOS
     - 1.0 and 2 × 1.0
     - 0.15

Recovery binds this design. After 200 mV the pair is fully switched and its outputs
sit 2·I·R apart, while 1 mV brings gm/ID·I·R·1 mV, about 110 times less. The low
phase must cover about seven time constants, so the output time constant stays near
120 ps at the ss corners, and with about 10 fF on each output that sets 31 µA per
side. A trial sizing at 20 µA per side, in a scratch copy we did not keep, decided
all twelve 1 mV decisions of the decide bench wrongly at five corners. The loads are drawn at 2.85 µm by 14 µm, 0.73 %
sigma by the kit's body term of 4.64 %/√(w·l).

.. list-table:: Preamplifier (make figures KIT=sky130)
   :header-rows: 1

   * - Corner
     - gm/ID hand
     - gm/ID simulated
     - gain hand
     - gain simulated
   * - ss_cold
     - 16.0
     - 17.9
     - 5.88
     - 6.26
   * - ff_hot
     - 10.3
     - 13.4
     - 2.80
     - 3.47

The lowest simulated gain is 3.47 at ff_hot, with the loads at the res low corner.
The hand gm/ID reads 10 to 20 % low, since a fixed slope factor and mobility law
miss the model's bin.

.. list-table:: Latch at ss_cold (make figures KIT=sky130)
   :header-rows: 1

   * - Figure
     - Hand
     - Simulated
   * - τ
     - 106 ps at the trip point of one latch side
     - 50.4 ps, latch nodes parting from 20 to 200 mV in the delay bench
   * - latch delay
     - 404 ps
     - latch and output stage 560 ps in all
   * - output stage
     - 156 ps
     -

At 1.62 V and −40 °C both devices of a latch side sit near threshold at VDD/2, so the
trip-point τ overstates the regeneration, where the NMOS cross pair pulls from well
above threshold. At tt the two read 18.7 and 36.7 ps.

The latch nodes hold 5.2 fF each at ss_cold. Their kT/C at the input is 0.18 mV there
and 0.37 mV at ff_hot, the lowest gain.

.. list-table:: Offset, one sigma at the input (hand from make figures KIT=sky130, simulated from signoff run over 40 samples)
   :header-rows: 1

   * - Corner
     - pair
     - latch input
     - cross pair
     - loads
     - hand total
     - simulated
   * - tt
     - 2.16
     - 1.84
     - 1.44
     - 0.66
     - 3.25
     - 3.27
   * - ss_cold
     - 2.16
     - 1.40
     - 0.89
     - 0.58
     - 2.78
     - 2.80
   * - ss_hot
     - 2.16
     - 1.89
     - 2.08
     - 0.80
     - 3.64
     - 3.18
   * - ff_cold
     - 2.16
     - 1.90
     - 1.15
     - 0.56
     - 3.15
     - 3.48
   * - ff_hot
     - 2.16
     - 2.53
     - 2.62
     - 0.77
     - 4.30
     - 4.44

The simulated mean at tt is +0.73 mV. The worst sigma, 4.44 mV at ff_hot, meets our
5 mV target.

The static current of the preamplifier and its reference costs (5 + 65) µA ×
1.80 V × 2 ns = 252 fJ per decision at tt, which alone exceeds our aim of half the
500 fJ limit. The energy bench measures 389.3 fJ in all (section Energy, overdrive
and kickback).

SG13G2
------

.. list-table:: Sizes (kits/sg13g2.yaml)
   :header-rows: 1

   * - Block
     - W, fingers × finger width (µm)
     - L (µm)
   * - preamplifier pair
     - 6 × 2.0
     - 0.3
   * - loads, rppd
     - w 0.5
     - 29.0
   * - mirror reference, 4.5 µA
     - 2 × 1.0
     - 0.5
   * - tail, ratio 8, 36 µA
     - 16 × 1.0
     - 0.5
   * - latch input pair
     - 2 × 1.5
     - 0.2
   * - latch tail
     - 2 × 2.15
     - 0.13
   * - NMOS cross pair
     - 1 × 2.0
     - 0.3
   * - PMOS cross pair
     - 1 × 2.0
     - 0.15
   * - reset switches
     - 1 × 0.85
     - 0.13
   * - inverters, NMOS and PMOS
     - 0.3 and 1.5
     - 0.13
   * - NOR gates, NMOS and PMOS
     - 1.05 and 1.8
     - 0.13

The supply binds this design. At ss_cold the latch has 1.08 V and both its devices
start near threshold, so the delay is 668 ps against the 700 ps limit, with 32 ps
left for the layout. SG13G2 has reverse short-channel behaviour, so the pair, the
latch input pair and the NMOS cross pair are drawn longer than the minimum, where
their threshold is lower. A cross pair at 0.13 µm was slower in a scratch trial. The
loads of 0.5 µm by 29 µm have 0.54 % sigma by rppd's sheet, width and length terms.

.. list-table:: Preamplifier (make figures KIT=sg13g2)
   :header-rows: 1

   * - Corner
     - gm/ID hand
     - gm/ID simulated
     - gain hand
     - gain simulated
   * - ss_cold
     - 29.1
     - 25.8
     - 8.68
     - 5.16
   * - ff_hot
     - 17.9
     - 15.9
     - 4.37
     - 3.55

The lowest simulated gain is 3.55 at ff_hot, with the loads at res bcs. The hand gain
reads high because it leaves out the pair's output conductance, and its gm/ID, from
the model's low-field mobility, reads 10 % high.

.. list-table:: Latch at ss_cold (make figures KIT=sg13g2)
   :header-rows: 1

   * - Figure
     - Hand
     - Simulated
   * - τ
     - 34.3 ps at the trip point of one latch side
     - 89.8 ps, latch nodes parting from 20 to 200 mV in the delay bench
   * - latch delay
     - 152 ps
     - latch and output stage 668 ps in all
   * - output stage
     - 116 ps
     -

Here the trip-point τ understates the regeneration, since during evaluation the
NMOS cross pair's sources sit on the drain nodes above ground and the PMOS pair turns
on late at 1.08 V. The latch nodes hold 9.3 fF each at ss_cold. Their kT/C at the
input is 0.16 mV there and 0.29 mV at ff_hot.

.. list-table:: Offset, one sigma at the input (hand from make figures KIT=sg13g2, simulated from signoff run over 40 samples)
   :header-rows: 1

   * - Corner
     - pair
     - latch input
     - cross pair
     - loads
     - hand total
     - simulated
   * - tt
     - 2.91
     - 1.63
     - 0.57
     - 0.37
     - 3.40
     - 3.59
   * - ss_cold
     - 2.91
     - 1.38
     - 0.37
     - 0.30
     - 3.25
     - 3.20
   * - ss_hot
     - 2.91
     - 1.99
     - 0.87
     - 0.47
     - 3.66
     - 3.85
   * - ff_cold
     - 2.91
     - 1.41
     - 0.46
     - 0.31
     - 3.28
     - 3.49
   * - ff_hot
     - 2.91
     - 2.01
     - 1.19
     - 0.48
     - 3.76
     - 5.08

The simulated mean at tt is −0.48 mV. At ff_hot the sigma, 5.08 mV, is 0.08 mV over
our 5 mV target and inside the 6 mV limit. The hand budget reads a quarter low there.
It leaves out the PMOS cross pair, the reset switches and the mobility terms of the
kit's mismatch section.

The static current costs (4.5 + 36) µA × 1.20 V × 2 ns = 97 fJ per decision at tt.
The energy bench measures 225.5 fJ in all, over our aim of half the 250 fJ limit
(section Energy, overdrive and kickback).

Planted wide input
------------------

.. list-table:: INP device 20 % wider, offset at tt
   :header-rows: 1

   * - Kit
     - Hand, −ln(1.2)/(gm/ID)
     - Simulated mean over 40 samples
   * - SG13G2
     - −8.82 mV (gm/ID 20.7)
     - −7.98 mV
   * - SKY130
     - −11.6 mV (gm/ID 15.7)
     - −13.56 mV

Energy, overdrive and kickback
------------------------------

Every figure in this section comes from ``signoff run signoff/comparator-KIT.toml``
on the schematic of this change, except the two checks named below the energy table.

.. list-table:: Energy per decision at tt, fJ
   :header-rows: 1

   * - Kit
     - 500 MHz
     - 1 GHz
     - clock share
     - limit
     - review's flash comparator
   * - SG13G2
     - 225.5
     - 175.8
     - 19.4
     - 250
     - 143
   * - SKY130
     - 389.3
     - 267.8
     - 11.8
     - 500
     - 143

One output rises in each of the eight measured periods at both rates on both kits.
Both cells spend more than the review's comparator, 143 µW at 1 GS/s, mostly in the
preamplifier's static current. That current's share halves from 500 MHz to 1 GHz,
97.2 to 48.6 fJ on SG13G2 and 252 to 126 fJ on SKY130, and the bench's energy falls
by 49.7 and 121.5 fJ, while the switched charge stays.

- The clock pin's AC capacitance integrated over the swing gives 19.17 fJ on SG13G2
  and 11.68 fJ on SKY130 against the shares above (tests/test_second_checks.py).
- The bench on the known load of two MIM capacitors reads 658.0 fJ against 654.9 fJ
  from the kit's capacitance figures on SG13G2, and 2014.5 against 2002.8 fJ on
  SKY130 (the same file).

.. list-table:: Delay against overdrive, worse sign after 200 mV of the other sign, ps
   :header-rows: 1

   * - Overdrive
     - SG13G2 tt
     - SG13G2 ss_cold
     - SKY130 tt
     - SKY130 ss_cold
   * - 0.1 mV
     - wrong decision
     - wrong decision
     - 416.8
     - 1227.8
   * - 1 mV
     - 381.2
     - 668.5
     - 349.4
     - 559.8
   * - 10 mV
     - 288.5
     - 464.1
     - 289.1
     - 414.6
   * - 100 mV
     - 232.2
     - 364.0
     - 252.0
     - 361.1

On SG13G2 the 0.1 mV decisions take the old sign. A scratch copy of the deck that
wrote out the preamplifier outputs, which we did not keep, showed 0.52 mV (tt) and
1.35 mV (ss_cold) of the old sign across them at the rising edge. On SKY130 at ss_cold
the 0.1 mV decisions settle about 227 ps after CLK falls, before the next rising
edge reads them. The 1 mV figures equal the delay bench's.

.. list-table:: Kickback into 1 kΩ, largest excursion on one input, mV
   :header-rows: 1

   * - Corner
     - SG13G2, 1 mV
     - SG13G2, 100 mV held
     - SKY130, 1 mV
     - SKY130, 100 mV held
   * - tt
     - 42.7
     - 60.9
     - 12.1
     - 15.3
   * - ss_cold
     - 28.0
     - 47.1
     - 7.3
     - 10.1
   * - ss_hot
     - 27.1
     - 38.5
     - 6.8
     - 9.0
   * - ff_cold
     - 60.7
     - 82.8
     - 19.0
     - 23.0
   * - ff_hot
     - 54.5
     - 68.2
     - 17.4
     - 20.5
   * - sf_low
     - 31.4
     - 46.1
     - 11.6
     - 14.8
   * - fs_low
     - 35.3
     - 52.0
     - 7.4
     - 10.0

The 100 mV run is the worst at every corner, and the 10 mV run lies between the two.
Both inputs dip together at each rising clock edge. The latch tail pulls the latch
input pair's sources down, the preamplifier outputs follow by about 0.25 V (SG13G2 at
ff_cold, in a scratch copy of the deck that we did not keep), and the preamplifier
pair's gate-drain capacitance carries the step to the inputs. The differential part is at most 2.4 mV (SG13G2) and 1.4 mV (SKY130) with
1 mV at the inputs, and 34.3 and 6.7 mV with 100 mV. The stretch row of 5 mV is far
off on both kits.


Noise
-----

Every figure in this section comes from ``signoff run signoff/comparator-KIT.toml``
on the schematic of this change. Sigma is in mV rms at the input, and the fitted
sigma's standard error is 4.5 to 5.1 % of it at every corner.

.. list-table:: Input-referred noise by corner, mV rms
   :header-rows: 1

   * - Kit
     - Corner
     - Fitted
     - .noise model
     - Latch estimate
     - Total
     - Gain
   * - SG13G2
     - tt
     - 0.361
     - 0.389
     - 0.231
     - 0.429
     - 4.37
   * - SG13G2
     - ss_cold
     - 0.290
     - 0.310
     - 0.153
     - 0.328
     - 5.16
   * - SG13G2
     - ss_hot
     - 0.450
     - 0.504
     - 0.376
     - 0.586
     - 3.58
   * - SG13G2
     - ff_cold
     - 0.297
     - 0.316
     - 0.163
     - 0.339
     - 5.06
   * - SG13G2
     - ff_hot
     - 0.487
     - 0.515
     - 0.422
     - 0.645
     - 3.55
   * - SG13G2
     - sf_low
     - 0.372
     - 0.399
     - 0.255
     - 0.451
     - 4.16
   * - SG13G2
     - fs_low
     - 0.356
     - 0.391
     - 0.231
     - 0.424
     - 4.23
   * - SKY130
     - tt
     - 0.504
     - 0.577
     - 0.354
     - 0.616
     - 4.76
   * - SKY130
     - ss_cold
     - 0.342
     - 0.414
     - 0.227
     - 0.410
     - 6.26
   * - SKY130
     - ss_hot
     - 0.508
     - 0.671
     - 0.529
     - 0.733
     - 4.63
   * - SKY130
     - ff_cold
     - 0.508
     - 0.519
     - 0.274
     - 0.577
     - 4.61
   * - SKY130
     - ff_hot
     - 0.781
     - 0.841
     - 0.759
     - 1.089
     - 3.47
   * - SKY130
     - sf_low
     - 0.514
     - 0.599
     - 0.375
     - 0.636
     - 4.62
   * - SKY130
     - fs_low
     - 0.448
     - 0.550
     - 0.382
     - 0.589
     - 4.87

- The locked noise row, the fitted sigma, is met at every corner of both kits, at
  worst 0.487 mV on SG13G2 and 0.781 mV on SKY130, both at ff_hot. SKY130 ff_hot
  sits above the plan's sizing aim of 0.85 mV only once the latch is added.
- Our row noise_total is met on SG13G2 at every corner, at worst 0.645 mV at
  ff_hot, and missed on SKY130 at ff_hot with 1.089 mV. There the latch estimate is
  0.759 mV, which the latch alone puts at 0.61 of that (Design decisions ahead of the
  build, section Noise bench), so the design is likely inside the row and the
  estimate is not.
- The fitted sigma sits 2 to 24 % below the .noise model's, most on SKY130 at
  ss_hot. The model counts the preamplifier output's noise over the whole band. We
  read the gap as the latch deciding on its own window of that output, and have not
  checked it further.
- The latch's integration factor runs from 0.85 (SG13G2 ss_cold) to 4.77 (SKY130
  ff_hot), the latter from gamma 1.73, gm/ID 3.8 and |Vthp| 0.38 V of the SKY130
  latch pair there.
