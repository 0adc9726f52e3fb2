{% import "stimulus.j2" as stimulus %}
comparator offset: slow ramp search in three stages, noise off
.param start=-48m step=9.6m
VDD vdd 0 {vdd}
{{ stimulus.clock(period_ns, high_ns, edge_ps) }}
{{ stimulus.comparator(vcm, bias_ua, load_ff) }}

* INPUT
* Level k is start + k step, from the falling edge before decision k
{{ stimulus.steps("difference", range(11) | map("ramp_level") | list, period_ns, edge_ps) }}

* SEARCH
* Stage 1 decides at 11 levels 9.6 mV apart over +-48 mV. Stages 2 and 3 each decide at the 9 levels inside
* the bracket where OUTP first went high, a tenth of the step apart. A stage that finds no bracket ends the
* search, and the measurement then reports no offset.
.control
set wr_singlescale
set wr_vecnames
let start = -48m
let step = 9.6m
let count = 11
let searching = 1
{% for stage in (1, 2, 3) %}

* STAGE {{ stage }}
if searching
  alterparam start = $&start
  alterparam step = $&step
  reset
  tran 1p {{ "%g" % (period_ns * ((11 if stage == 1 else 9) + 0.25)) }}n 0 {{ step_ps }}p
  wrdata offset{{ stage }}.txt v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd)
  let high = -1
  let k = 0
  repeat $&count
    let read = (k + 1) * {{ period_ns }}e-9
    meas tran outp_read find v(outp) at=$&read
    meas tran outn_read find v(outn) at=$&read
    if high < 0
      if outp_read > outn_read
        let high = k
      end
    end
    let k = k + 1
  end
{% if stage == 1 %}
  if high < 1
    let searching = 0
  end
{% else %}
  if high < 0
    let high = count
  end
{% endif %}
  let start = start + (high - 1) * step + step / 10
  let step = step / 10
  let count = 9
end
{% endfor %}
.endc
.end
