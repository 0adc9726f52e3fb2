{% import "stimulus.j2" as stimulus %}
{% set sequence = namespace(inputs=[], marks=[]) %}
{% for overdrive in overdrives_mv %}
{% set sequence.inputs = sequence.inputs + ["-200m", "%gm" % overdrive, "200m", "-%gm" % overdrive] %}
{% set sequence.marks = sequence.marks + [0, 1, 0, 1] %}
{% endfor %}
comparator overdrive: delay at each overdrive of each sign after 200 mV of the other, clock edge to the deciding output
VDD vdd 0 {vdd}
{{ stimulus.clock(period_ns, high_ns, edge_ps) }}
{{ stimulus.comparator(vcm, bias_ua, load_ff) }}

* INPUT
* Each overdrive of each sign follows 200 mV of the other sign, and is marked for measurement
{{ stimulus.steps("difference", sequence.inputs, period_ns, edge_ps) }}
{{ stimulus.steps("mark", sequence.marks, period_ns, edge_ps) }}
RMARK mark 0 1meg

.control
tran 1p {{ "%g" % ((sequence.inputs | length + 0.25) * period_ns) }}n 0 {{ step_ps }}p
set wr_singlescale
set wr_vecnames
wrdata overdrive.txt v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd) v(mark)
.endc
.end
