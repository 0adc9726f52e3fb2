{% set levels = 96 %}
comparator clock pin: small-signal capacitance at each clock level from 0 to the supply
VDD vdd 0 {vdd}
VCLK clk 0 dc 0 ac 1
VCM common 0 {{ vcm }}
EINP inp common difference 0 0.5
EINN inn common difference 0 -0.5
Vdifference difference 0 1m
IBIAS vdd ibias {{ bias_ua }}u
XDUT inp inn clk outp outn ibias vdd vss comparator
VSS vss 0 0
COUTP outp 0 {{ load_ff }}f
COUTN outn 0 {{ load_ff }}f

* Each level is a DC point with the inputs 1 mV apart, and the AC current of the clock source there
* gives the pin's capacitance. Vectors do not outlive the plot that made them, so the
* supply is kept in a variable.
.control
op
let supply = v(vdd)
set supply = "$&supply"
echo "clock_supply_v = $supply"
{% for level in range(levels + 1) %}

let level = {{ level / levels }} * $supply
alter vclk dc = $&level
ac lin 1 100meg 100meg
let clock_ff = 1e15 * real(imag(-i(vclk)) / (2 * pi * 1e8))
echo "clock_ff_{{ level }} = $&clock_ff"
{% endfor %}
.endc
.end
