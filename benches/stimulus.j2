{# Shared sources of the transient benches. Decision k evaluates from the rising clock edge one high phase before (k + 1) periods, and its input is set at the falling edge k periods in. #}
{% macro pulse(high, period_ns, high_ns, edge_ps) -%}
PULSE(0 {{ high }} {{ "%g" % (period_ns - high_ns - edge_ps / 2000) }}n {{ edge_ps }}p {{ edge_ps }}p {{ "%g" % (high_ns - edge_ps / 1000) }}n {{ period_ns }}n)
{%- endmacro %}

{% macro clock(period_ns, high_ns, edge_ps) -%}
VCLK clk 0 {{ pulse("{vdd}", period_ns, high_ns, edge_ps) }}
{%- endmacro %}

{# The clock period, duty and edge as parameters, for decks that change the period with alterparam #}
{% macro timing(period_ns, duty, edge_ps) -%}
.param period={{ period_ns }}n duty={{ duty }} edge={{ edge_ps }}p
{%- endmacro %}

{% macro alternating(high, low) -%}
Vdifference difference 0 PULSE({{ high }} {{ low }} {period - edge / 2} {edge} {edge} {period - edge} {2 * period})
{%- endmacro %}

{% macro steps(name, values, period_ns, edge_ps) -%}
V{{ name }} {{ name }} 0 PWL(0 {{ values[0] }}
{% for value in values[1:] %}
+ {{ "%g" % (loop.index * period_ns - edge_ps / 2000) }}n {{ values[loop.index0] }} {{ "%g" % (loop.index * period_ns + edge_ps / 2000) }}n {{ value }}
{% endfor %}
+ )
{%- endmacro %}

{% macro comparator(vcm, bias_ua, load_ff) -%}
VCM common 0 {{ vcm }}
EINP inp common difference 0 0.5
EINN inn common difference 0 -0.5
IBIAS vdd ibias {{ bias_ua }}u
XDUT inp inn clk outp outn ibias vdd vss comparator
VSS vss 0 0
COUTP outp 0 {{ load_ff }}f
COUTN outn 0 {{ load_ff }}f
{%- endmacro %}
