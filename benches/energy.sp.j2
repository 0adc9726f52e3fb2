{% import "stimulus.j2" as stimulus %}
comparator energy: 1 mV changing sign every period, supply and clock charge at 500 MHz and at 1 GHz
{{ stimulus.timing(period_ns, duty, edge_ps) }}
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {period * (1 - duty) - edge / 2} {edge} {edge} {period * duty - edge} {period})
{{ stimulus.comparator(vcm, bias_ua, load_ff) }}

* INPUT
* +1 mV and -1 mV in turn, each set at the falling edge ahead of its decision
{{ stimulus.alternating("1m", "-1m") }}

.control
set wr_singlescale
set wr_vecnames
tran 1p {{ "%g" % ((warm_up_periods + measured_periods + 0.25) * period_ns) }}n 0 {{ step_ps }}p
wrdata {{ energy_files[0] }} v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd) i(vdd) i(vclk)
alterparam period = {{ "%g" % (period_ns / 2) }}n
reset
tran 1p {{ "%g" % ((warm_up_periods + measured_periods + 0.25) * period_ns / 2) }}n 0 {{ step_ps }}p
wrdata {{ energy_files[1] }} v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd) i(vdd) i(vclk)
.endc
.end
