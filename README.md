# shuttra

We draw analog layout primitives in Python with klayout.db, and from them the
clocked comparator (a preamplifier ahead of a StrongARM latch) that is the unit
cell of the 3-bit flash and the 31-comparator search tree of a 1 GS/s subranging
quantizer. One description lands on IHP SG13G2 and on SKY130.

Both kits carry the same cells, drawn by the same primitive code: every primitive of
the plan (diffpair, crosspair and mirror in NMOS and PMOS flavours, ptap_ring,
nwell_ring and dummy_row in both flavours) and a test cell for each device type
(nmos_device, pmos_device). They are drawn, checked and run through signoff on both
kits, with a LEF view of each. The comparator exists as a
schematic on both kits, measured by signoff with its op, offset, delay, decide,
energy, overdrive and kickback benches at the corners each row names. Everything else
of the plan stands in signoff/pending with its reason.

Today each kit's signoff run is expected to end in `SIGNOFF OPEN`, with every open
item on signoff/pending. Only `SIGNOFF PASS` is signed off.

## Running

On a fresh clone:

```
make        # sets up .venv on first use, builds every view, runs signoff on both kits and prints the summary
make test   # the tests: pytest, then make check on every kit
```

On two cores `make views` takes about a second per kit, `make check` about 16 s, and
signoff about 17 min on SG13G2 and 12 min on SKY130. A whole `make` on a fresh clone
took 29 min, in a run pinned to two cores on the design before the equaliser.

While signoff runs the specification and the faults, `make` prints a line each minute
with the count of bench runs started and the latest one. At its end it prints each
kit's verdict and specification table (row, limit, worst figure, corner and status),
taken from build/signoff/comparator-KIT/report.json and spec/table.md. Each bench's
figures at each corner are in spec/values.csv beside the table, and its logs in
spec/BENCH/CORNER. signoff's own verdict is the last line of its run for each kit,
printed above the summary.

| Command | Result |
|---|---|
| `make views KIT=sky130` | build/sky130/gds/NAME.gds, build/sky130/spice/NAME.spice and build/sky130/lef/NAME.lef for every cell in kits/sky130.yaml, the comparator schematic, and the benches in build/sky130/benches. NAME joins the cell, the kit and a tag of the cell's sizes, as in diffpair_sky130_c41d86, and the names go into signoff/comparator-sky130.toml. A failed build leaves no views and no extracted netlists in build/sky130 |
| `make extract KIT=sky130` | the netlists that `signoff extract` writes from the built layouts, moved to build/sky130/extracted |
| `make check KIT=sky130` | builds and extracts every kit, then the ring, centroid and topology checks |
| `make signoff KIT=sky130` | `signoff run signoff/comparator-sky130.toml`, with a progress line each minute |
| `make summary` | each kit's verdict and specification table from its last signoff run |
| `make figures KIT=sky130` | the hand and simulated figures of the comparator sizing note, at every corner |
| `make study-headroom` | Vgs of one input pair side at ss_cold and tt (benches/studies/headroom.sp) |
| `make study-headroom-sweep` | tail voltage left against pair width, current and common mode at ss_cold (benches/studies/headroom_sweep.sp) |
| `make help` | one line on each target |
| `make clean` | removes build/ and keeps .venv |

## Tools

The project needs these tools on PATH and the kits under `$PDK_ROOT`. Every make
target that reads a kit stops at once when PDK_ROOT is not set.

- `signoff`, the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means every failing item is on signoff/pending.
- Magic, netgen, KLayout and ngspice, which signoff calls.
- Python 3.11 or newer with venv. `make` installs klayout, PyYAML, Jinja2, networkx
  and pytest from PyPI into .venv.

The SG13G2 PCell library prints "Python package 'psutil' not found!" once for each
module it loads. It asks psutil only for the names of the processes above it, to
learn whether it runs inside KLayout, and no build of ours does. We import nothing
from psutil and do not install it. The four SG13G2 cells built with and without
psutil by `python -m shuttra.views` came out equal layer by layer (an XOR of each
layer left no polygon).

signoff runs LVS with Magic and netgen on both kits. The plan also names KLayout
LVS for SG13G2, but we write no second runner for a check that signoff makes, so
netgen stands for both kits. `make check` also calls `signoff extract` for the
netlists that the topology check compares.

## Layout of the project

| Folder | Contents |
|---|---|
| kits | one YAML file per kit with its path, specification, limits and primitive sizes |
| shuttra/kit | loading and refusing bad kit files, layers, rules and devices of each kit (sg13g2.py, sky130.py) |
| shuttra/primitives | diffpair, ptap_ring, the device test cells, the common-centroid patterns |
| shuttra/views | GDS, SPICE and LEF writers (`python -m shuttra.views`), and the cell names of the signoff configurations (`python -m shuttra.views.names`) |
| shuttra/checks | ring, centroid and topology checks (`python -m shuttra.checks`) |
| shuttra/cells | the comparator's sizes as the loader reads them |
| shuttra/bench | bench rendering, our own complete decks, hand figures, and the measurements read from waveforms (`python3 -m shuttra.bench`) |
| shuttra/console.py | the progress line and the summary that `make` prints |
| cells | Jinja2 schematics of the cells |
| benches | Jinja2 testbenches of the comparator |
| benches/studies | short ngspice studies behind design decisions |
| signoff | signoff configurations, the locked limits and the pending list |
| tests | pytest, tests/cases (our inputs, with test decks in tests/cases/benches), tests/faults (planted faults) |
| doc | design review table, design decisions and the comparator sizing |

The locked limits in signoff/*.limits.toml are copies of the lock, made with
`rsync -rl --exclude pending ../shared/lock/ .` and never edited. signoff compares
them with the lock on every run.

## Primitives

The primitives call one device API on both kits and name no kit. On SG13G2 the
devices are sg13_lv_nmos and sg13_lv_pmos from the kit's SG13_dev PCells, and we
draw the gate contacts, straps, taps and rings ourselves. On SKY130 the kit's KLayout
PCells do not load, so we draw sky130_fd_pr__nfet_01v8 and pfet_01v8 whole: diffusion
shared between fingers, a contacted strip between gates, gate contacts, implants and
the n-well. A contact on SKY130 is the stack licon1, li1, mcon and met1 at one place,
so both kits wire the cells in metal1 and metal2.

Rule values are the kits' own, under the kits' rule names. SG13G2 reads them from its
deck's rule table. SKY130 keeps its periphery rules in shuttra/kit/sky130.py, and
tests/test_sky130_rules.py holds each to the kit's KLayout deck or Magic technology.

| Cell | Ports | Layout |
|---|---|---|
| diffpair | DA DB GA GB S B | ABBA rows of two-finger units, one dummy finger at each end, metal2 straps for DA, S and DB, inside a ptap ring on B |
| ptap_ring | VSS | closed p+ tap loop, contacted all round, strapped in metal1 |
| nmos_device | D G S VSS | one multi-finger nmos, gate contacts strapped in metal1, D and S straps in metal2, a p+ tap strip on VSS |
| pmos_device | D G S VDD | one multi-finger pmos in its n-well, straps as nmos_device, an n+ tap strip on VDD |
| crosspair_nmos, crosspair_pmos | DA DB S B | the diffpair's row, tracks DB, S and DA, with A's gate on DB and B's gate on DA by vias at mirrored places, inside a ptap or nwell ring on B |
| mirror_nmos, mirror_pmos | IN OUT S B | the reference's fingers in the middle of the row and the output's k times as many split equally on both sides, the reference diode-connected at the middle strip, one dummy at each end, inside a ptap or nwell ring on B |
| nwell_ring | VDD | closed n+ tap loop in an n-well that covers its hole, contacted all round, strapped in metal1 |
| dummy_row_nmos, dummy_row_pmos | VSS or VDD | a row of devices whose gates, sources and drains lie under one metal1 plate tied to the bulk tap strip |

The device test cells exist so that every device we draw passes DRC (the kit's
KLayout deck, and Magic's full rules on SKY130), LVS and extraction alone.

The loader refuses sizes that the drawing cannot keep legal, naming the file and key.

- A finger is at least wide enough for the metal2 straps that run over it (three in
  the diffpair, two in a device cell), and not narrower than the kit's device.
- A finger ends at most the kit's latch-up distance less 1 um from its tap, and the
  diffpair's ring taps both of its ends.
- The diffpair's and crosspair's pattern, repeated along the row, puts both devices'
  centroids on one place, and a mirror's fingers and ratio leave a row that does.
  Each ring type holds its device type (ptap for nmos, nwell for pmos).
- A ring's opening keeps the kit's spacing across its hole on every layer the loop
  draws, each counted with its reach past the tap, and on SG13G2 the enclosed-area
  rules of active and pSD too. The least ptap opening is 0.37 um a side and 0.56 um
  square on SG13G2, and 0.63 um on SKY130.
- The specification's limits, supplies and temperatures equal the locked limits,
  row by row and corner by corner.

Each built cell is named after its primitive, its kit and a tag of the sizes it is
drawn from (the first six hex digits of the SHA-1 of those sizes), so two sizes of one
primitive can sit in one layout. The top cell, the schematic's subcircuit and the
files in build/KIT carry that name, and the signoff configurations list it. `make
views` writes the names into the kit's configuration (shuttra.views.names), so a
change of size needs no hand edit, and the configuration is committed with the kit
file. tests/test_views.py holds the two equal. A new primitive needs its `[[cell]]`
entry with its ports written once by hand. The ports keep the names of the table
above.

The ring check finds one closed tap loop round every gate, with its metal1 strap
closed round the same hole. Every cut layer between the tap and the strap must reach
along every side of the loop, where a side is the part of the loop straight across
from one edge of its hole, and a hole edge shorter than one cut is a jog, not a side.
The strap's net must carry the ring's label and no other port's. An nwell ring's
loop and its whole hole must lie in its n-well. Pieces that touch only at a corner
are not joined. The centroid check requires the
gate-area centroids of the pair to coincide exactly, device B's gate area to be
exactly its ratio times A's (1 for the diffpair and crosspair, k for the mirror),
every gate of the pair to have one size, and a dummy at both ends of every row. It
tells the pair's devices apart by their gate nets, or for the mirror, whose gates
share IN, by the net of the drain strip beside each gate. Both checks read the named cell wherever it sits in a GDS
file, and flatten a copy of it alone.

The topology check holds each cell's schematic on one kit equal to its twin's on the
other as a graph of n and p devices, with parallel fingers merged and shorted dummies
dropped, and does the same for the netlists that `signoff extract` writes from the
layouts. `signoff extract` writes build/extracted/CELL.spice for either kit, so
`make extract` moves each kit's netlists to build/KIT/extracted.

Every cell's box starts at the origin, so its LEF's ORIGIN is 0 0. Each cell's LEF is
a CLASS BLOCK macro of the cell's box. It has a PIN for each
labelled net, made of the metal its label sits on, and OBS for the rest of the metal
(Metal1 and Metal2 on SG13G2, li1, met1 and met2 on SKY130). VDD is POWER, VSS is
GROUND, and a ring's bulk net takes the use of the rail its devices sit on. signoff's
lef check judges every cell's LEF.

Each cell's area is the `area_um2` figure of its signoff run, and `.ci/run` prints
both runs' verdicts and signoff/pending at its end.

## Comparator

The comparator is one schematic template for both kits, cells/comparator.spice.j2,
with every size a figure of the kit's YAML file under `comparator`.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input at the kit's common mode, 0.75 V on SG13G2 and 1.20 V on SKY130. The delay and decision figures hold for inputs driven from ideal (low-impedance) sources, settled by the CLK falling edge before the decision and held until it settles. On SG13G2, through 1 kΩ per input or with an input that settles later in the low phase, a 1 mV decision after 200 mV of the other sign misses the delay limit at ss_cold or is decided wrongly |
| CLK | input | evaluates while high |
| OUTP, OUTN | output | the last decision, held through CLK low, OUTP high when INP was above INN |
| IBIAS | input | the kit's bias current into the tail mirror's reference, 4.5 uA on SG13G2 and 5 uA on SKY130 |
| VDD, VSS | supply | core supply and substrate |

- The preamplifier is an NMOS pair with poly resistor loads (rppd on SG13G2,
  res_xhigh_po on SKY130) and a tail fed from IBIAS by a mirror. Nothing switches
  it.
- The StrongARM latch has its input pair on the preamplifier outputs, cross-coupled
  NMOS and PMOS pairs, four PMOS reset switches and a clocked tail.
- Two equal inverters drive an SR latch of two NOR gates. Each NOR takes its set
  input on the PMOS next to VDD, so both latch nodes see the same load.

The benches are Jinja2 templates in benches/, rendered into build/KIT/benches with
`{vdd}` left for signoff. Each transient bench writes its waveforms with `wrdata`,
and shuttra.bench reads the decisions from them as the bench's `post` command.

| Bench | Prints | Method |
|---|---|---|
| op | tail_margin_mv, latch_margin_mv | the two headroom rules at the static point with CLK low and equal inputs. A replica of the tail gives its saturation voltage (the model's, floored at 4kT/q), and a replica latch input device, drain at VDD, gives Vgs at the stated evaluation current |
| offset | offset_mv | three ramp stages in one run: 11 levels 9.6 mV apart over ±48 mV, then 9 levels 0.96 mV apart and 9 levels 0.096 mV apart inside the bracket found, 29 decisions in all. The input steps at each CLK falling edge |
| delay | delay_ps | +200, −200, +1, +200 and −1 mV from ideal sources, the input changed at each falling edge (port INP, INN above gives the drive the figure holds for). The worse of the two 1 mV decisions, clock 50 % to the deciding output's 50 % |
| decide | wrong_decisions, wrong_held_outputs | 24 decisions of +200, −1, −200 and +1 mV while VDD steps from the corner's value to the kit's minimum and maximum and back over whole low phases, the clock swinging to VDD |
| energy | energy_fj, energy_1ghz_fj, energy_clock_fj, energy_clock_1ghz_fj, output_toggles, output_toggles_1ghz, review_energy_fj | ±1 mV changing sign every period, 2 warm-up periods and 8 measured ones at 500 MHz, then again at 1 GHz after `alterparam` of the period. Energy per decision is the VDD source's charge (bias branch included) plus the clock source's charge from the start of each rising edge to the start of the falling edge, times VDD. The review's 143 fJ per decision is printed beside it, computed from 143 µW at 1 GS/s |
| overdrive | delay_100uv_ps, delay_1mv_ps, delay_10mv_ps, delay_100mv_ps | 16 decisions, each overdrive of each sign after 200 mV of the other sign. The worse sign's delay, measured as in the delay bench. A decision that does not hold its sign until the next rising edge gives no figure, and one that settles after CLK falls is noted |
| kickback | kickback_mv, kickback_differential_mv | inputs driven through 1 kΩ each from ideal sources about the common mode, first 1 mV apart changing sign every period, then 10 mV and 100 mV held. Each input's largest excursion from its own source over 8 periods after one period of settling, the worst of the three runs |
| noise | noise_mv_rms, noise_error_mv_rms, noise_offset_mv, noise_threshold_mv, noise_model_mv_rms, noise_density_nv, latch_noise_mv_rms, latch_factor, latch_node_ff, preamp_gain, noise_total_mv_rms, noise_decisions, noise_unresolved | `.noise` of the preamplifier with CLK low gives the white input density and the model's sigma. `alterparam` and `reset` size one `trrandom` source in series with the input, held 50 ps. A bisection with the source off finds the threshold, and 1000 decisions at it and at ±1.6 times the model's sigma about it are fitted to a Gaussian CDF. The latch's estimate is the two-node kT/C of its latch nodes (their AC admittance with CLK high) times 4γ / ((gm/ID)·\|Vthp\|) of a replica input device at the evaluation current, over the gain. The total is the root-sum-square |

Two tests check the energy bench's clock share. The clock pin's small-signal
capacitance at 97 clock levels from 0 to VDD, integrated over the swing and times VDD,
must give the share within 5 %. The bench run on two kit MIM capacitors in place of the
cell, one of them on a node that falls while CLK is high, must find 3·C·VDD² per period
within 10 %. Design decisions ahead of the build (section Clock charge of the energy
bench) gives the reasons for the window and the kickback inputs.

Three tests check the noise bench. With CLK held low, the sources sized by the
bench's own deck must give the preamplifier's output an rms within 15 % of the
`.noise` integral of that output, at tt and ss_hot. The latch alone, with a noise
current of 4kTγ·gm across each of its NMOS devices, gm read at the device's current
from a replica's sweep, must give a fitted sigma within a factor of 1.5 of the bench's
latch estimate at tt, ss_cold and ff_hot. Two runs under
one seed must print the same figures. Design decisions ahead of the build (section
Noise bench) gives the sources' 50 ps hold and the estimate's parts.

Our own tests render the same benches as complete decks, with the models of a
corner of the locked limits, and run them with ngspice directly
(shuttra.bench.decks.run). The comparator sizing note gives the hand figures beside
the simulated ones.

## Listed misses

A test that shows a known fault stays in as a strict expected failure, so CI passes
while the fault stands and fails once it is mended, until the mark is taken off.

| Test | Fault |
|---|---|
| tests/test_second_checks.py::test_delay_follows_the_latch_time_constant[sg13g2] | the SG13G2 latch nodes hover near 0.57 V for about 150 ps at tt before they part, which the hand delay leaves out, so the delay reads 2.1 times the hand figure |
| tests/test_second_checks.py::test_delay_falls_with_overdrive[sg13g2-tt] and [sg13g2-ss_cold] | the SG13G2 preamplifier has not recovered from 200 mV by the end of the 1 ns low phase, so 0.1 mV of the other sign is decided with the old sign and the bench prints no delay for it |
| tests/test_second_checks.py::test_latch_estimate_follows_the_latch_alone[ss_cold-sky130] and [ff_hot-sky130] | on SKY130 the latch estimate's two-node 2kT/C reads 1.6 and 1.7 times the noise of the latch alone, whose cross pair carries less of it than on SG13G2 |

