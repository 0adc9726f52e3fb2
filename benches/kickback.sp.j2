{% import "stimulus.j2" as stimulus %}
{% set length = "%g" % ((settling_periods + kickback_periods + 0.25) * period_ns) %}
comparator kickback: inputs at the common mode through 1 kOhm, 1 mV changing sign every period, then larger differences held
{{ stimulus.timing(period_ns, duty, edge_ps) }}
.param high=1m low=-1m
VDD vdd 0 {vdd}
{{ stimulus.clock(period_ns, high_ns, edge_ps) }}
IBIAS vdd ibias {{ bias_ua }}u
XDUT inp inn clk outp outn ibias vdd vss comparator
VSS vss 0 0
COUTP outp 0 {{ load_ff }}f
COUTN outn 0 {{ load_ff }}f

* INPUT
* Ideal sources about the common mode drive the inputs through 1 kOhm each. The first run's 1 mV
* changes sign at each falling edge, so that the latch resolves every period as it does in use.
VCM common 0 {{ vcm }}
EDRIVEP drive_p common difference 0 0.5
EDRIVEN drive_n common difference 0 -0.5
RDRIVEP drive_p inp {{ source_ohm }}
RDRIVEN drive_n inn {{ source_ohm }}
{{ stimulus.alternating("{high}", "{low}") }}

.control
set wr_singlescale
set wr_vecnames
tran 1p {{ length }}n 0 {{ step_ps }}p
wrdata {{ kickback_first_file }} v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd) v(drive_p) v(drive_n)
{% for held, file in kickback_held_runs %}

* HELD {{ held }} MV
alterparam high = {{ held }}m
alterparam low = {{ held }}m
reset
tran 1p {{ length }}n 0 {{ step_ps }}p
wrdata {{ file }} v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd) v(drive_p) v(drive_n)
{% endfor %}
.endc
.end
