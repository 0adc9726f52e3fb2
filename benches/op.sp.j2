comparator op: headroom at the static point, CLK low, equal inputs
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 0
VINP inp 0 {{ vcm }}
VINN inn 0 {{ vcm }}
IBIAS vdd ibias {{ bias_ua }}u
XDUT inp inn clk outp outn ibias vdd vss comparator
COUTP outp 0 {{ load_ff }}f
COUTN outn 0 {{ load_ff }}f

* Start the SR latch from a held decision. ngspice may still settle at its metastable point, which the
* margins do not depend on.
.nodeset v(outp)=0 v(outn)={{ "{vdd}" }}

* TAIL REPLICA
* A copy of the tail at its own gate and drain voltages gives the model's saturation voltage at the tail current
ETG tail_gate 0 ibias 0 1
ETD tail_drain 0 xdut.tail 0 1
XRT tail_drain tail_gate 0 0 {{ nmos(comparator.preamplifier.mirror, fingers=comparator.preamplifier.mirror.fingers * comparator.preamplifier.mirror_ratio) }}

* LATCH REPLICA
* One latch input device with its drain at VDD and its source at 0 V. A sweep of its gate finds the Vgs
* that carries the evaluation current.
VRLD vdd latch_drain 0
VRLG latch_gate 0 0
XRL latch_drain latch_gate 0 0 {{ nmos(comparator.latch.input) }}

* The model's saturation voltage is floored at 4kT/q, as in the study of the preamplifier common mode
BFLOOR floor 0 v = 4 * 1.380649e-23 * (temper + 273.15) / 1.602176634e-19
RFLOOR floor 0 1meg
{% if probes %}

* LATCH TIME CONSTANT
* One latch side, diode-connected at its trip point and loaded as a latch node is, with its reset switch off
* and its inverter. Its admittance at 1 GHz gives the node capacitance.
XTN trip trip 0 0 {{ nmos(comparator.latch.nmos_cross) }}
XTP trip trip vdd vdd {{ pmos(comparator.latch.pmos_cross) }}
XTR trip vdd vdd vdd {{ pmos(comparator.latch.reset) }}
XTI trip_out trip 0 0 {{ nmos(comparator.output.inverter_nmos) }}
XTJ trip_out trip vdd vdd {{ pmos(comparator.output.inverter_pmos) }}
ITRIP 0 trip dc 0 ac 1

* OUTPUT STAGE
* Each driving device of the output path at its full gate drive with half the supply across it, the
* current that moves its node through half the supply. The NOR's two series PMOS are one device of twice
* the length.
VHALF half 0 {{ "{vdd / 2}" }}
XSP half 0 vdd vdd {{ pmos(comparator.output.inverter_pmos) }}
XSN half vdd 0 0 {{ nmos(comparator.output.nor_nmos) }}
XSS half 0 vdd vdd {{ pmos(comparator.output.nor_pmos | series) }}

* Small-signal sources on the nodes of the output path, one switched on at a time
IPROBESET 0 xdut.set_p dc 0 ac 0
IPROBEOUTN 0 outn dc 0 ac 0
IPROBEOUTP 0 outp dc 0 ac 0
{% endif %}

.control
op
let tail_vdsat = max({{ probe("xrt", "nmos", "vdsat") }}, v(floor))
let tail_margin_mv = 1000 * (v(xdut.tail) - tail_vdsat - 0.05)
let preamp_cm_v = (v(xdut.pre_p) + v(xdut.pre_n)) / 2
let load_current_ua = 1e6 * {{ probe("xrt", "nmos", "current") }} / 2
let tail_vds_v = v(xdut.tail)
let supply = v(vdd)
print tail_margin_mv preamp_cm_v tail_vds_v tail_vdsat load_current_ua

* LATCH MARGIN
* The sweep stops at the supply, so a latch pair that cannot carry its current below it measures nothing
dc vrlg 0 $&supply 1m
meas dc latch_vgs_v when i(vrld)={{ comparator.latch.evaluation_current_ua }}u
let latch_margin_mv = 1000 * (op1.preamp_cm_v - latch_vgs_v - 0.05)
print latch_vgs_v latch_margin_mv
{% if probes %}

* PAIR AND LATCH DEVICES
alter vrlg dc = $&latch_vgs_v
op
let pair_gm_us = 1e6 * {{ probe("xdut.xpa", "nmos", "gm") }}
let pair_current_ua = 1e6 * {{ probe("xdut.xpa", "nmos", "current") }}
let pair_gm_over_id = pair_gm_us / pair_current_ua
let latch_gm_us = 1e6 * ({{ probe("xtn", "nmos", "gm") }} + {{ probe("xtp", "pmos", "gm") }})
let latch_pmos_vth_v = abs({{ probe("xtp", "pmos", "vth") }})
let latch_input_gm_over_id = {{ probe("xrl", "nmos", "gm") }} / {{ probe("xrl", "nmos", "current") }}
let latch_input_vth_v = {{ probe("xrl", "nmos", "vth") }}
print pair_gm_us pair_current_ua pair_gm_over_id latch_gm_us latch_pmos_vth_v latch_input_gm_over_id latch_input_vth_v

* DRIVE CURRENTS
let inverter_pmos_ua = 1e6 * abs({{ probe("xsp", "pmos", "current") }})
let nor_nmos_ua = 1e6 * abs({{ probe("xsn", "nmos", "current") }})
let nor_stack_ua = 1e6 * abs({{ probe("xss", "pmos", "current") }})
print inverter_pmos_ua nor_nmos_ua nor_stack_ua

* GAIN
* The preamplifier's differential gain from two more operating points 1 mV apart, whose plots are op3 and op4
alter vinp dc = {{ vcm + 0.0005 }}
alter vinn dc = {{ vcm - 0.0005 }}
op
let split = v(xdut.pre_p) - v(xdut.pre_n)
alter vinp dc = {{ vcm - 0.0005 }}
alter vinn dc = {{ vcm + 0.0005 }}
op
let preamp_gain = (op3.split - (v(xdut.pre_p) - v(xdut.pre_n))) / 2e-3
print preamp_gain

* NODE CAPACITANCES
* From each node's admittance at 1 GHz, with one source on at a time. The SR latch can rest at its
* metastable point with CLK low, so the cell decides +100 mV with CLK high first and holds OUTP high.
setplot op1
alter vclk dc = $&supply
alter vinp dc = {{ vcm + 0.05 }}
alter vinn dc = {{ vcm - 0.05 }}
ac lin 1 1g 1g
let latch_node_ff = 1e15 * imag(1 / v(trip)) / (2 * pi * 1e9)
let latch_tau_ps = 1e3 * latch_node_ff / op2.latch_gm_us
print latch_node_ff latch_tau_ps
alter itrip acmag = 0
alter iprobeset acmag = 1
ac lin 1 1g 1g
let set_node_ff = 1e15 * imag(1 / v(xdut.set_p)) / (2 * pi * 1e9)
print set_node_ff
alter iprobeset acmag = 0
alter iprobeoutn acmag = 1
ac lin 1 1g 1g
let outn_node_ff = 1e15 * imag(1 / v(outn)) / (2 * pi * 1e9)
print outn_node_ff
alter iprobeoutn acmag = 0
alter iprobeoutp acmag = 1
ac lin 1 1g 1g
let outp_node_ff = 1e15 * imag(1 / v(outp)) / (2 * pi * 1e9)
print outp_node_ff
{% endif %}
.endc
.end
