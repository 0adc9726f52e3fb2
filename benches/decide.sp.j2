{% import "stimulus.j2" as stimulus %}
{% set inputs = ["200m", "-1m", "-200m", "1m"] * 6 %}
{% set supplies = ["{vdd}"] * 5 + [vdd_minimum] * 4 + [vdd_maximum] * 4 + ["{vdd}"] * 4 + [vdd_maximum] * 4 + [vdd_minimum] * 3 %}
comparator decide: 1 mV decisions after 200 mV of the other sign while the supply steps
* SUPPLY
* The supply moves between the corner's value and the kit's minimum and maximum over each whole low phase
* ahead of a 1 mV decision. The clock swings from 0 to the supply, as a driver on the same supply would.
VDD vdd 0 PWL(0 {{ supplies[0] }}
{% for level in supplies[1:] %}
{% if level != supplies[loop.index0] %}
+ {{ "%g" % (loop.index * period_ns) }}n {{ supplies[loop.index0] }} {{ "%g" % ((loop.index + 1) * period_ns - high_ns - edge_ps / 2000) }}n {{ level }}
{% endif %}
{% endfor %}
+ )
VPHASE phase 0 {{ stimulus.pulse(1, period_ns, high_ns, edge_ps) }}
BCLK clk 0 v = v(vdd) * v(phase)
{{ stimulus.comparator(vcm, bias_ua, load_ff) }}

* INPUT
* Decisions at +200, -1, -200 and +1 mV, six times over
{{ stimulus.steps("difference", inputs, period_ns, edge_ps) }}

.control
tran 1p {{ "%g" % (period_ns * (inputs | length + 0.25)) }}n 0 {{ step_ps }}p
set wr_singlescale
set wr_vecnames
wrdata decide.txt v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd)
.endc
.end
