{{ title }}
* {{ kind }} {{ pin }} {{ data_edge }} against {{ related }} rising, side state {{ side_label }}
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temperature }}
.options reltol={{ reltol }} abstol=1e-13

vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
{% for name, level in constants.items() %}
v{{ name|lower }} {{ name|lower }} 0 {{ level * corner.vdd }}
{% endfor %}
vclk {{ related|lower }} 0 pwl(0 0 1 0)
vdat {{ pin|lower }} 0 pwl(0 0 1 0)
xdut {{ ports|join(' ')|lower }} {{ cell }}
{% for out in outputs %}
cl_{{ out.name|lower }} {{ out.name|lower }} 0 {{ load }}p
{% endfor %}
{% macro step() %}
  * edges for this offset
{% if kind == 'setup' %}
  let tc = tfree + rc / 2
  if tfree + off + rd / 2 gt tc
    let tc = tfree + off + rd / 2
  end
  let tdat = tc - off
{% else %}
  let tc = tfree + rf + tsettle + rc / 2
  if tfree + rf + 0.2e-9 - off + rd / 2 gt tc
    let tc = tfree + rf + 0.2e-9 - off + rd / 2
  end
  let tdat = tc + off
{% endif %}
  let ca = tc - rc / 2
  let cb = tc + rc / 2
  let da = tdat - rd / 2
  let db = tdat + rd / 2
  let tend = cb
  if db gt tend
    let tend = db
  end
  let tend = tend + {{ tail }} * refmax
  let tlast = tend - 1e-12
  alter @vclk[pwl] = [ 0 0 $&pa 0 $&pb $&supply $&pc $&supply $&pd 0 $&ca 0 $&cb $&supply ]
{% if kind == 'setup' %}
  alter @vdat[pwl] = [ 0 {{ old_level }} $&da {{ old_level }} $&db {{ new_level }} ]
{% else %}
  let ma = tfree
  let mb = tfree + rf
  alter @vdat[pwl] = [ 0 {{ new_level }} $&ma {{ new_level }} $&mb {{ old_level }} $&da {{ old_level }} $&db {{ new_level }} ]
{% endif %}
  tran 1e-12 $&tend 0 $&tmax
  let ok = 1
{% for out in outputs %}
  let lim = tc + {{ limit }} * ref_{{ out.key }}
  let safe = tc + {{ hold_from }} * ref_{{ out.key }}
  meas tran m_lvl_{{ out.key }} find v({{ out.node }}) at=$&lim
  meas tran m_top_{{ out.key }} max v({{ out.node }}) from=$&safe to=$&tlast
  meas tran m_bot_{{ out.key }} min v({{ out.node }}) from=$&safe to=$&tlast
{% if out.final %}
  let okv = (m_lvl_{{ out.key }} gt {{ 'half' if criterion == 'pushout' else 'supply - band' }}) & (m_bot_{{ out.key }} gt supply - band)
{% else %}
  let okv = (m_lvl_{{ out.key }} lt {{ 'half' if criterion == 'pushout' else 'band' }}) & (m_top_{{ out.key }} lt band)
{% endif %}
  let ok = ok & okv
{% endfor %}
{% endmacro %}
{% macro sweep_step(number, index) %}
{{ step() }}
  echo "offset_{{ number }}_{{ index }} = $&off"
  echo "pass_{{ number }}_{{ index }} = $&ok"
  let captured = 1
{% for out in outputs %}
  meas tran m_end_{{ out.key }} find v({{ out.node }}) at=$&tlast
{% if out.final %}
  let share = m_lvl_{{ out.key }} / supply
  let captured = captured & (m_end_{{ out.key }} gt supply - band)
{% else %}
  let share = 1 - m_lvl_{{ out.key }} / supply
  let captured = captured & (m_end_{{ out.key }} lt band)
{% endif %}
  echo "share_{{ number }}_{{ index }}_{{ out.key }} = $&share"
{% endfor %}
  echo "captured_{{ number }}_{{ index }} = $&captured"
  * delays only where every output captured, so the crossings exist
  if captured
{% for out in outputs %}
    meas tran m_cross_{{ out.key }} when v({{ out.node }})=$&half {{ 'rise' if out.final else 'fall' }}=1 td=$&ca
    let delay = m_cross_{{ out.key }} - tc
    echo "delay_{{ number }}_{{ index }}_{{ out.key }} = $&delay"
{% endfor %}
  end
  destroy all
{% endmacro %}
{% macro reference() %}
{% for out in outputs %}
  let ref_{{ out.key }} = 1e-9
{% endfor %}
  let refmax = 2e-9
{{ step() }}
{% for out in outputs %}
  meas tran m_cross_{{ out.key }} when v({{ out.node }})=$&half {{ 'rise' if out.final else 'fall' }}=1 td=$&ca
  let ref_{{ out.key }} = m_cross_{{ out.key }} - tc
  if ref_{{ out.key }} le 0
    let status = 3
  end
{% endfor %}
  let refmax = ref_{{ outputs[0].key }}
{% for out in outputs[1:] %}
  if ref_{{ out.key }} gt refmax
    let refmax = ref_{{ out.key }}
  end
{% endfor %}
{% endmacro %}

.control
* loop state lives in the const plot so that destroy all keeps it
let supply = {{ corner.vdd }}
let half = supply / 2
let band = 0.1 * supply
let rf = {{ fast_ramp }}
let tsettle = {{ settle_gap }}
let tmax = {{ max_step }}
let pa = {{ preset_start }}
let pb = pa + rf
let pc = pb + {{ preset_width }}
let pd = pc + rf
let tfree = pd + {{ preset_rest }}
let off = 0
let tc = 0
let tdat = 0
let tend = 0
let tlast = 0
let lim = 0
let safe = 0
let ok = 0
let okv = 0
let lo = 0
let hi = 0
let width = 0
let lo_known = 0
let widen = 0
let halve = 0
let runs = 0
let phase = 0
let status = 0
let rc = 0
let rd = 0
let da = 0
let db = 0
let ca = 0
let cb = 0
let ma = 0
let mb = 0
let refmax = 0
let previous = 0
{% for out in outputs %}
let ref_{{ out.key }} = 0
{% endfor %}
{% for clock in clocks %}
{% set ci = loop.index0 %}
{% if clock.known %}
* reference at clock slew {{ clock.slew }} ns, from an earlier deck
{% for out in outputs %}
let refc{{ ci }}_{{ out.key }} = {{ clock.known[out.key] }}
{% endfor %}
{% else %}
* reference at clock slew {{ clock.slew }} ns
let tmax = {{ clock.max_step }}
let rc = {{ clock.slew }}e-9 / 0.6
let rd = {{ clock.data_slew }}e-9 / 0.6
let off = rd / 2 + rc / 2 + {{ settled_gap }}
{{ reference() }}
  destroy all
{% if kind == 'hold' %}
let off = 10 * refmax
{{ reference() }}
  destroy all
{% endif %}
{% for out in outputs %}
let refc{{ ci }}_{{ out.key }} = ref_{{ out.key }}
echo "ref_{{ ci }}_{{ out.key }} = $&ref_{{ out.key }}"
{% endfor %}
{% endif %}
{% endfor %}
echo "refstatus = $&status"

{% for point in points %}
* point {{ loop.index0 }}: data slew {{ point.data_slew }} ns, clock slew {{ point.clock_slew }} ns
let tmax = {{ point.max_step }}
let rd = {{ point.data_slew }}e-9 / 0.6
let rc = {{ point.clock_slew }}e-9 / 0.6
let refmax = 0
{% for out in outputs %}
let ref_{{ out.key }} = refc{{ point.clock }}_{{ out.key }}
if ref_{{ out.key }} gt refmax
  let refmax = ref_{{ out.key }}
end
{% endfor %}
{% if mode == 'sweep' %}
{% set number = loop.index0 %}
{% for offset in point.offsets %}
let off = {{ offset }}
{{ sweep_step(number, loop.index) }}
{% endfor %}
echo "runs_{{ number }} = {{ point.offsets|length }}"
{% else %}
let lo = {{ point.low }}
let hi = {{ point.high }}
let width = {{ point.width }}
let lo_known = 0
let widen = 0
let halve = 0
let runs = 0
let phase = {{ point.start_phase }}
let status = 0
while phase lt 3
  if phase eq 0
    let off = hi
  end
  if phase eq 1
    let off = lo
  end
  if phase eq 2
    let off = (lo + hi) / 2
  end
{{ step() }}
  destroy all
  let runs = runs + 1
  echo "offset_{{ loop.index0 }}_$&runs = $&off"
  echo "pass_{{ loop.index0 }}_$&runs = $&ok"
  if phase eq 2
    if ok
      let hi = off
    else
      let lo = off
    end
    let halve = halve + 1
    if hi - lo le {{ resolution }}
      let phase = 3
    end
    if phase lt 3
      if halve ge {{ max_halvings }}
        let status = 2
        let phase = 3
      end
    end
  end
  if phase eq 1
    if ok
      let hi = lo
      let lo = lo - width
      let width = 2 * width
      let widen = widen + 1
    else
      let phase = 2
    end
  end
  if phase eq 0
    if ok
      if lo_known
        let phase = 2
      else
        let phase = 1
      end
    else
      let lo = hi
      let lo_known = 1
      let hi = hi + width
      let width = 2 * width
      let widen = widen + 1
    end
  end
  if widen gt {{ max_widenings }}
    let status = 1
    let phase = 3
  end
end
let previous = hi
echo "value_{{ loop.index0 }} = $&hi"
echo "failing_{{ loop.index0 }} = $&lo"
echo "runs_{{ loop.index0 }} = $&runs"
echo "status_{{ loop.index0 }} = $&status"
{% endif %}
{% endfor %}
.endc
.end
