comparator latch alone: decisions near zero with the drain noise of its NMOS devices in transient
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {{ "%g" % (period_ns - high_ns - edge_ps / 2000) }}n {{ edge_ps }}p {{ edge_ps }}p {{ "%g" % (high_ns - edge_ps / 1000) }}n {{ period_ns }}n)
VSS vss 0 0
XLATCH pre_p pre_n clk outp outn vdd vss latch
COUTP outp 0 {{ load_ff }}f
COUTN outn 0 {{ load_ff }}f

* INPUT
* The latch inputs sit at the preamplifier's output common mode, spread in the pattern of the noise bench
VCM common 0 {latch_common_mode}
EPREP pre_p common level 0 0.5
EPREN pre_n common level 0 -0.5
VPATTERN pattern 0 PWL(0 0 {{ "%g" % (edge_ps / 2) }}p 0
{% for value in noise_pattern[1:] + noise_pattern[:1] %}
+ {{ "%g" % (loop.index * period_ns - edge_ps / 2000) }}n {{ noise_pattern[loop.index0] }} {{ "%g" % (loop.index * period_ns + edge_ps / 2000) }}n {{ value }}
{% endfor %}
+ ) r={{ "%g" % (edge_ps / 2) }}p
RPATTERN pattern 0 1meg
ELEVEL level 0 pattern 0 {latch_level}

.control
save v(clk) v(outp) v(outn) v(level) v(vdd)
tran 10p {{ "%g" % ((latch_decisions + 0.25) * period_ns) }}n 0 {{ latch_step_ps }}p
linearize
set wr_singlescale
set wr_vecnames
wrdata latch_noise.txt v(clk) v(outp) v(outn) v(level) v(vdd)
.endc
.end
