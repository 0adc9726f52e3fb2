{% import "stimulus.j2" as stimulus %}
comparator noise: decisions near zero input with transient sources sized by the preamplifier's .noise
.param noise_sigma=0 center=0 spread=0
VDD vdd 0 {vdd}
VCLK clk held {{ stimulus.pulse("{vdd}", period_ns, high_ns, edge_ps) }}
VHELD held 0 0
{{ stimulus.comparator(vcm, bias_ua, load_ff) }}

* INPUT
* The pattern of levels repeats every twenty periods and changes at each falling edge, spread about the
* center. The transient source adds its noise to the level, and .noise refers the preamplifier's noise
* to the same source.
VPATTERN pattern 0 PWL(0 0 {{ "%g" % (edge_ps / 2) }}p 0
{% for value in noise_pattern[1:] + noise_pattern[:1] %}
+ {{ "%g" % (loop.index * period_ns - edge_ps / 2000) }}n {{ noise_pattern[loop.index0] }} {{ "%g" % (loop.index * period_ns + edge_ps / 2000) }}n {{ value }}
{% endfor %}
+ ) r={{ "%g" % (edge_ps / 2) }}p
RPATTERN pattern 0 1meg
VCENTER center 0 {center}
ELEVEL level center pattern 0 {spread}
VNOISE difference level dc 0 ac 1 trrandom(2 {{ noise_step_ps }}p {{ noise_delay_ps }}p {noise_sigma} 0)

* INTEGRATION NODES
ILATCHP 0 xdut.latch_p dc 0 ac 0
ILATCHN 0 xdut.latch_n dc 0 ac 0

* LATCH REPLICAS
* One latch input device with its drain at VDD, whose gate a servo sets so that it carries the
* evaluation current, and one PMOS of the cross pair, diode-connected at 1 uA, for |Vthp|. They stay
* unpowered through the transient, since a biased replica stalled it at the first clock edge.
VREPLICA replica 0 0
VRLD replica latch_drain 0
XRL latch_drain latch_gate 0 0 {{ nmos(comparator.latch.input) }}
IRP rp 0 0
XRP rp rp replica replica {{ pmos(comparator.latch.pmos_cross) }}

* The servo's gate is held between 0 and the supply, since unbounded it settled at -12.8 V with gate
* leakage carrying the current. Its 1 uF leaves the device's drain noise at 10 GHz uncancelled, and the
* current-controlled source turns that noise into a voltage.
ISERVO 0 servo dc 0 ac 1
FSERVO servo 0 vrld 1
RSERVO servo 0 10meg
CSERVO servo 0 1u
BSERVO latch_gate 0 v = max(0, min(v(servo), v(replica)))
HRLD latch_noise 0 vrld 1

BKELVIN kelvin 0 v = temper + 273.15
RKELVIN kelvin 0 1meg

.nodeset v(outp)=0 v(outn)={{ "{vdd}" }}

.control
* PREAMPLIFIER NOISE
* From one over the run's length to 100 GHz, with CLK low and equal inputs. The white density is the
* lowest input density where the gain is within 10 % of its low-frequency value, which lies above the
* flicker corner and below the gain's fall. The model's sigma is the output's noise over the band,
* flicker included, over the gain.
noise v(xdut.pre_p, xdut.pre_n) vnoise dec 20 {{ "%g" % (1e3 / (noise_decisions * period_ns)) }}meg 100g
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let flat = gain ge 0.9 * gain[0]
let white = vecmin(inoise_spectrum * flat + (1 - flat))
let low = gain[0]
set preamp_gain = $&low
set density = $&white
setplot noise2
let model = onoise_total / $preamp_gain
set model = $&model

* OPERATING POINT
op
let supply = v(vdd)
set supply = $&supply
set kelvin = $&v(kelvin)

* LATCH PAIR
alter vreplica dc = $supply
alter irp dc = 1u
alter iservo dc = {{ comparator.latch.evaluation_current_ua }}u
op
let value = {{ probe("xrl", "nmos", "gm") }}
set latch_gm = $&value
let value = {{ probe("xrl", "nmos", "current") }}
set latch_current = $&value
let value = abs({{ probe("xrp", "pmos", "vth") }})
set latch_pmos_vth = $&value
* The drain noise at 10 GHz, far above its flicker noise, over 4 k T gm gives gamma
noise v(latch_noise) iservo lin 1 10g 10g
let value = onoise_spectrum^2 / (4 * 1.380649e-23 * $kelvin * $latch_gm)
set latch_gamma = $&value

* INTEGRATION NODES
* Equal AC currents into both latch nodes with CLK held high and the inputs equal, so that the two
* nodes move together as they do while the latch integrates
alter vheld dc = $supply
alter ilatchp acmag = 1
alter ilatchn acmag = 1
ac lin 1 1g 1g
let value = imag(1 / v(xdut.latch_p)) / (2 * pi * 1e9)
set latch_node_p = $&value
let value = imag(1 / v(xdut.latch_n)) / (2 * pi * 1e9)
set latch_node_n = $&value

* THRESHOLD
* Bisection with the sources off, one decision a step from a fresh start, at the transient's largest step
* Vectors do not outlive the plot that made them, so the bracket is kept in variables
let value = {{ noise_search_sigmas }} * $model
set high = $&value
let value = -{{ noise_search_sigmas }} * $model
set low = $&value
repeat {{ noise_search_steps }}
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam center = $middle
  reset
  tran 10p {{ "%g" % (1.25 * period_ns) }}n 0 {{ noise_step_ps }}p
  meas tran outp_read find v(outp) at={{ period_ns }}n
  meas tran outn_read find v(outn) at={{ period_ns }}n
  if outp_read > outn_read
    set high = $middle
  else
    set low = $middle
  end
end
let value = ($low + $high) / 2
set center = $&value

* SOURCES
let value = $density / sqrt(2 * {{ noise_step_ps }}p)
set source_sigma = $&value
let value = {{ noise_level_sigmas }} * $model
set spread = $&value
echo preamp_gain = $preamp_gain > {{ noise_figures_file }}
echo noise_density_v = $density >> {{ noise_figures_file }}
echo noise_model_v = $model >> {{ noise_figures_file }}
echo latch_gm_s = $latch_gm >> {{ noise_figures_file }}
echo latch_current_a = $latch_current >> {{ noise_figures_file }}
echo latch_target_a = {{ comparator.latch.evaluation_current_ua }}e-6 >> {{ noise_figures_file }}
echo latch_pmos_vth_v = $latch_pmos_vth >> {{ noise_figures_file }}
echo latch_gamma = $latch_gamma >> {{ noise_figures_file }}
echo latch_node_p_f = $latch_node_p >> {{ noise_figures_file }}
echo latch_node_n_f = $latch_node_n >> {{ noise_figures_file }}
echo kelvin = $kelvin >> {{ noise_figures_file }}
echo noise_threshold_v = $center >> {{ noise_figures_file }}

* DECISIONS
* The step of the sources is also the largest time step, since smaller ones stalled ngspice at the first
* clock edge
alterparam noise_sigma = $source_sigma
alterparam center = $center
alterparam spread = $spread
reset
save v(clk) v(outp) v(outn) v(level) v(vdd)
tran 10p {{ "%g" % ((noise_decisions + 0.25) * period_ns) }}n 0 {{ noise_step_ps }}p
linearize
set wr_singlescale
set wr_vecnames
wrdata {{ noise_file }} v(clk) v(outp) v(outn) v(level) v(vdd)
.endc
.end
