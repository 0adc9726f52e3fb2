comparator latch replicas: gm of an input and a cross NMOS against current, and gamma at the evaluation current
VDD vdd 0 {vdd}

* REPLICAS
* An input and a cross NMOS with their drains at VDD, each gate set by a servo to the current of the
* sweep, as in the noise bench
VRID vdd input_drain 0
XRI input_drain input_gate 0 0 {{ nmos(comparator.latch.input) }}
ISERVO 0 servo dc 0 ac 1
FSERVO servo 0 vrid 1
RSERVO servo 0 10meg
CSERVO servo 0 1u
BSERVO input_gate 0 v = max(0, min(v(servo), v(vdd)))
HRID input_noise 0 vrid 1
VRCD vdd cross_drain 0
XRC cross_drain cross_gate 0 0 {{ nmos(comparator.latch.nmos_cross) }}
ICROSS 0 cross_servo dc 0 ac 1
FCROSS cross_servo 0 vrcd 1
RCROSS cross_servo 0 10meg
CCROSS cross_servo 0 1u
BCROSS cross_gate 0 v = max(0, min(v(cross_servo), v(vdd)))
HRCD cross_noise 0 vrcd 1
BKELVIN kelvin 0 v = temper + 273.15
RKELVIN kelvin 0 1meg

.control
op
let value = v(kelvin)
set kelvin = $&value
echo kelvin = $kelvin

* GM AGAINST CURRENT
{% for current in latch_currents %}
alter iservo dc = {{ "%.6g" % current }}
alter icross dc = {{ "%.6g" % current }}
op
let value = i(vrid)
echo input_current_{{ loop.index0 }} = $&value
let value = {{ probe("xri", "nmos", "gm") }}
echo input_gm_{{ loop.index0 }} = $&value
let value = i(vrcd)
echo cross_current_{{ loop.index0 }} = $&value
let value = {{ probe("xrc", "nmos", "gm") }}
echo cross_gm_{{ loop.index0 }} = $&value
destroy all
{% endfor %}

* GAMMA
* The drain noise at 10 GHz, far above the flicker corner, over 4 k T gm at the evaluation current
alter iservo dc = {{ comparator.latch.evaluation_current_ua }}u
alter icross dc = {{ comparator.latch.evaluation_current_ua }}u
op
let value = {{ probe("xri", "nmos", "gm") }}
set input_gm = $&value
let value = {{ probe("xrc", "nmos", "gm") }}
set cross_gm = $&value
noise v(input_noise) iservo lin 1 10g 10g
let value = onoise_spectrum^2 / (4 * 1.380649e-23 * $kelvin * $input_gm)
echo input_gamma = $&value
noise v(cross_noise) icross lin 1 10g 10g
let value = onoise_spectrum^2 / (4 * 1.380649e-23 * $kelvin * $cross_gm)
echo cross_gamma = $&value
.endc
.end
