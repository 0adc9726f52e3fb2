{% import "stimulus.j2" as stimulus %}
comparator delay: 1 mV of each sign after 200 mV of the other, clock edge to the deciding output
VDD vdd 0 {vdd}
{{ stimulus.clock(period_ns, high_ns, edge_ps) }}
{{ stimulus.comparator(vcm, bias_ua, load_ff) }}

* INPUT
* Decisions at +200, -200, +1, +200 and -1 mV. The two 1 mV decisions are marked for measurement.
{{ stimulus.steps("difference", ["200m", "-200m", "1m", "200m", "-1m"], period_ns, edge_ps) }}
{{ stimulus.steps("mark", [0, 0, 1, 0, 1], period_ns, edge_ps) }}
RMARK mark 0 1meg

.control
tran 1p {{ "%g" % (5.25 * period_ns) }}n 0 {{ step_ps }}p
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd) v(mark)
{% if probes %}
wrdata latch.txt v(clk) v(xdut.latch_p) v(xdut.latch_n) v(vdd) v(mark)
{% endif %}
.endc
.end
