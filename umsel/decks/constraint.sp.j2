{{ title }}
* {{ kind }} {{ pin }} {{ data_edge }} against {{ related }} {{ related_edge }}, side state {{ side_label }}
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
{% macro step(relaxed=false) %}
  * edges for this offset
{% if sequential == 'latch' %}
{{ latch_step(relaxed) }}
{%- elif sequential == 'clock_gate' %}
{{ gate_step(relaxed) }}
{%- else %}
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
  echo "stop time $&tend"
  tran 1e-12 $&tend 0 $&tmax
  let ok = 1
  let sh = 1
{% for out in outputs %}
  let lim = tc + {{ limit }} * ref_{{ out.key }}
  let safe = tc + {{ hold_from }} * ref_{{ out.key }}
  meas tran m_lvl_{{ out.key }} find v({{ out.node }}) at=$&lim
  meas tran m_top_{{ out.key }} max v({{ out.node }}) from=$&safe to=$&tlast
  meas tran m_bot_{{ out.key }} min v({{ out.node }}) from=$&safe to=$&tlast
{% if out.final %}
  let okv = (m_lvl_{{ out.key }} gt {{ 'half' if criterion == 'pushout' else 'supply - band' }}) & (m_bot_{{ out.key }} gt supply - band)
  let shv = m_lvl_{{ out.key }} / supply
{% else %}
  let okv = (m_lvl_{{ out.key }} lt {{ 'half' if criterion == 'pushout' else 'band' }}) & (m_top_{{ out.key }} lt band)
  let shv = 1 - m_lvl_{{ out.key }} / supply
{% endif %}
  let ok = ok & okv
  if shv lt sh
    let sh = shv
  end
{% endfor %}
{% endif %}
{% endmacro %}
{% macro latch_step(relaxed) %}
{% if kind == 'setup' or relaxed %}
  let tc = tfree + rc / 2
  if tfree + off + rd / 2 gt tc
    let tc = tfree + off + rd / 2
  end
  let tdat = tc - off
{% else %}
  let tc = tfree + rc / 2
  if tfree - off + rd / 2 gt tc
    let tc = tfree - off + rd / 2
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
  alter @vclk[pwl] = [ 0 $&supply $&ca $&supply $&cb 0 ]
  alter @vdat[pwl] = [ 0 {{ old_level }} $&da {{ old_level }} $&db {{ new_level }} ]
  echo "stop time $&tend"
  tran 1e-12 $&tend 0 $&tmax
  let ok = 1
  let sh = 1
{% for out in outputs %}
{% if kind == 'setup' or relaxed %}
  * D to Q through the open latch, timed from the D edge; the value must stand once it closes
  let lim = tdat + {{ limit }} * ref_{{ out.key }}
  let safe = tdat
  if tc gt safe
    let safe = tc
  end
  let safe = safe + {{ hold_from }} * ref_{{ out.key }}
  meas tran m_lvl_{{ out.key }} find v({{ out.node }}) at=$&lim
  meas tran m_top_{{ out.key }} max v({{ out.node }}) from=$&safe to=$&tlast
  meas tran m_bot_{{ out.key }} min v({{ out.node }}) from=$&safe to=$&tlast
{% if out.final %}
  let okv = (m_lvl_{{ out.key }} gt {{ 'half' if criterion == 'pushout' else 'supply - band' }}) & (m_bot_{{ out.key }} gt supply - band)
  let shv = m_lvl_{{ out.key }} / supply
{% else %}
  let okv = (m_lvl_{{ out.key }} lt {{ 'half' if criterion == 'pushout' else 'band' }}) & (m_top_{{ out.key }} lt band)
  let shv = 1 - m_lvl_{{ out.key }} / supply
{% endif %}
{% else %}
  * the stored value must not move: its peak excursion from the time the latch settled
  meas tran m_top_{{ out.key }} max v({{ out.node }}) from=$&tfree to=$&tlast
  meas tran m_bot_{{ out.key }} min v({{ out.node }}) from=$&tfree to=$&tlast
  meas tran m_lvl_{{ out.key }} find v({{ out.node }}) at=$&tlast
{% if out.final %}
  let shv = m_bot_{{ out.key }} / supply
  let atend = m_lvl_{{ out.key }} gt supply - band
{% else %}
  let shv = 1 - m_top_{{ out.key }} / supply
  let atend = m_lvl_{{ out.key }} lt band
{% endif %}
{% if criterion == 'pushout' %}
  let okv = shv gt 1 - band / supply
{% else %}
  let okv = (shv gt 0.5) & atend
{% endif %}
{% endif %}
  let sv_{{ out.key }} = shv
  let ok = ok & okv
  if shv lt sh
    let sh = shv
  end
{% endfor %}
{% endmacro %}
{% macro gate_step(relaxed) %}
{% if kind == 'setup' or relaxed %}
  let tc = tfree + rc / 2
  if tfree + off + rd / 2 gt tc
    let tc = tfree + off + rd / 2
  end
  let tdat = tc - off
{% else %}
  let tc = tfree + rc / 2
  if tfree - off + rd / 2 gt tc
    let tc = tfree - off + rd / 2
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
  * CLK rises at the measured edge and stays high to the end of the window
  alter @vclk[pwl] = [ 0 0 $&ca 0 $&cb $&supply ]
{% if relaxed %}
  alter @vdat[pwl] = [ 0 0 $&da 0 $&db $&supply ]
{% else %}
  alter @vdat[pwl] = [ 0 {{ old_level }} $&da {{ old_level }} $&db {{ new_level }} ]
{% endif %}
  echo "stop time $&tend"
  tran 1e-12 $&tend 0 $&tmax
  let ok = 1
  let sh = 1
{% for out in outputs %}
{% if relaxed or out.final %}
  * enabled: the clock passes no more than 10 % late and GCLK stays high
  let lim = tc + {{ limit }} * ref_{{ out.key }}
  let safe = tc + {{ hold_from }} * ref_{{ out.key }}
  meas tran m_lvl_{{ out.key }} find v({{ out.node }}) at=$&lim
  meas tran m_top_{{ out.key }} max v({{ out.node }}) from=$&safe to=$&tlast
  meas tran m_bot_{{ out.key }} min v({{ out.node }}) from=$&safe to=$&tlast
  let okv = (m_lvl_{{ out.key }} gt {{ 'half' if criterion == 'pushout' else 'supply - band' }}) & (m_bot_{{ out.key }} gt supply - band)
  let shv = m_lvl_{{ out.key }} / supply
{% else %}
  * disabled: GCLK stays low through the CLK high phase
  meas tran m_top_{{ out.key }} max v({{ out.node }}) from=$&tfree to=$&tlast
  meas tran m_lvl_{{ out.key }} find v({{ out.node }}) at=$&tlast
  let shv = 1 - m_top_{{ out.key }} / supply
  let atend = m_lvl_{{ out.key }} lt band
{% if criterion == 'pushout' %}
  let okv = shv gt 1 - band / supply
{% else %}
  let okv = (shv gt 0.5) & atend
{% endif %}
{% endif %}
  let sv_{{ out.key }} = shv
  let ok = ok & okv
  if shv lt sh
    let sh = shv
  end
{% endfor %}
{% endmacro %}
{% macro sweep_step(number, index) %}
{{ step() }}
  echo "offset_{{ number }}_{{ index }} = $&off"
  echo "pass_{{ number }}_{{ index }} = $&ok"
  let captured = 1
{% for out in outputs %}
  meas tran m_end_{{ out.key }} find v({{ out.node }}) at=$&tlast
{% if sequential != 'flipflop' %}
  let share = sv_{{ out.key }}
  let captured = captured & ({{ '(m_end_' ~ out.key ~ ' gt supply - band)' if out.final else '(m_end_' ~ out.key ~ ' lt band)' }})
{% elif out.final %}
  let share = m_lvl_{{ out.key }} / supply
  let captured = captured & (m_end_{{ out.key }} gt supply - band)
{% else %}
  let share = 1 - m_lvl_{{ out.key }} / supply
  let captured = captured & (m_end_{{ out.key }} lt band)
{% endif %}
  echo "share_{{ number }}_{{ index }}_{{ out.key }} = $&share"
{% endfor %}
  echo "captured_{{ number }}_{{ index }} = $&captured"
{% if (sequential == 'latch' and kind == 'hold') or (sequential == 'clock_gate' and not outputs[0].final) %}
  * a held output has no crossing to time
{% else %}
  * delays only where every output captured, so the crossings exist
  if captured
{% for out in outputs %}
{% if sequential == 'latch' %}
    meas tran m_cross_{{ out.key }} when v({{ out.node }})=$&half {{ 'rise' if out.final else 'fall' }}=1 td=$&da
    let delay = m_cross_{{ out.key }} - tdat
{% else %}
    meas tran m_cross_{{ out.key }} when v({{ out.node }})=$&half {{ 'rise' if out.final else 'fall' }}=1 td=$&ca
    let delay = m_cross_{{ out.key }} - tc
{% endif %}
    echo "delay_{{ number }}_{{ index }}_{{ out.key }} = $&delay"
{% endfor %}
  end
{% endif %}
  destroy all
{% endmacro %}
{% macro reference(known=false) %}
{% if not known %}
  * placeholder delays until one is measured, which end the window {{ tail }} of them after the ramps
{% for out in outputs %}
  let ref_{{ out.key }} = {{ placeholder }}
{% endfor %}
  let refmax = {{ placeholder }}
{% endif %}
{% if sequential != 'flipflop' %}
{{ step(true) }}
{% else %}
{{ step() }}
{% endif %}
{% for out in outputs %}
{% if sequential == 'latch' %}
  meas tran m_cross_{{ out.key }} when v({{ out.node }})=$&half {{ 'rise' if out.new else 'fall' }}=1 td=$&da
  let ref_{{ out.key }} = m_cross_{{ out.key }} - tdat
{% elif sequential == 'clock_gate' %}
  * the enabled clock edge
  meas tran m_cross_{{ out.key }} when v({{ out.node }})=$&half rise=1 td=$&ca
  let ref_{{ out.key }} = m_cross_{{ out.key }} - tc
{% else %}
  meas tran m_cross_{{ out.key }} when v({{ out.node }})=$&half {{ 'rise' if out.final else 'fall' }}=1 td=$&ca
  let ref_{{ out.key }} = m_cross_{{ out.key }} - tc
{% endif %}
  if ref_{{ out.key }} le 0
    let status = {{ status.reference }}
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
{% if sequential == 'latch' %}
* The latch starts open with D at the old level, so the operating point is its steady state.
* Opening it in the run instead leaves an internal node that relaxes for tens of ns: D to Q is
* 164.3 ps 1 ns after opening, 165.1 ps after 10 ns and 166.5 ps from the operating point.
let tfree = tsettle
let atend = 0
{% for out in outputs %}
let sv_{{ out.key }} = 0
{% endfor %}
{% elif sequential == 'clock_gate' %}
* The gate starts with CLK low, so its latch is open and the operating point stores the old enable.
let tfree = tsettle
let atend = 0
{% for out in outputs %}
let sv_{{ out.key }} = 0
{% endfor %}
{% else %}
let tfree = pd + {{ preset_rest }}
{% endif %}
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
let down = 0
let was = 0
let held = 0
let lo_run = 0
let hi_run = 0
let sh = 0
let shv = 0
let slo = 0
let shi = 0
let before = 0
let sbefore = 0
let edge = 0
let sedge = 0
let est = 0
let aim = 0
let nudge = 0
let guided = 0
let slow = 0
let span = 0
let p0 = 0
let s0 = 0
let p1 = 0
let s1 = 0
let target = {{ target }}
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
* reference at {{ 'data' if sequential == 'latch' else 'clock' }} slew {{ clock.key }} ns, from an earlier deck
{% for out in outputs %}
let refc{{ ci }}_{{ out.key }} = {{ clock.known[out.key] }}
{% endfor %}
{% else %}
* reference at {{ 'data' if sequential == 'latch' else 'clock' }} slew {{ clock.key }} ns
let tmax = {{ clock.max_step }}
let rc = {{ clock.slew }}e-9 / 0.6
let rd = {{ clock.data_slew }}e-9 / 0.6
let off = rd / 2 + rc / 2 + {{ settled_gap }}
{{ reference() }}
  destroy all
{% if kind == 'hold' and sequential == 'flipflop' %}
let off = 10 * refmax
{{ reference(true) }}
  destroy all
{% endif %}
{% for out in outputs %}
let refc{{ ci }}_{{ out.key }} = ref_{{ out.key }}
echo "ref_{{ ci }}_{{ out.key }} = $&ref_{{ out.key }}"
{% endfor %}
{% endif %}
{% endfor %}
echo "refstatus = $&status"
* search phases: {{ phase.high }} and {{ phase.low }} run the high and low ends of a bracket, {{ phase.window_high }} and {{ phase.window_low }} the
* ends of a probe's window, which holds when its high end passes and its low end fails; {{ phase.guess }} runs a
* guess and {{ phase.step }} steps away from it, doubling, until the verdict changes; {{ phase.close }} closes the bracket
* to the resolution and {{ phase.done }} ends the search. Closing aims just past the offset where the secant
* of the share meets its target, on the side of the farther end, and halves instead when the
* secant leaves the bracket or two aimed runs in a row did not halve it.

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
{% if point.mode == 'guess' %}
let lo = {{ point.guess }}
let hi = {{ point.guess }}
let width = {{ point.step }}
let phase = {{ phase.guess }}
{% elif point.mode == 'window' %}
let lo = {{ point.low }}
let hi = {{ point.high }}
let width = {{ point.step }}
let phase = {{ point.start_phase }}
{% else %}
let lo = {{ point.low }}
let hi = {{ point.high }}
let width = {{ point.width }}
let phase = {{ point.start_phase }}
{% endif %}
let lo_known = 0
let widen = 0
let halve = 0
let runs = 0
let down = 0
let slo = -9
let shi = -9
let before = 0
let sbefore = -9
let p0 = 0
let s0 = -9
let p1 = 0
let s1 = -9
let guided = 0
let slow = 0
let span = 0
let held = 0
let lo_run = 0
let hi_run = 0
let status = {{ status.closed }}
while phase ne {{ phase.done }}
  if phase eq {{ phase.high }}
    let off = hi
  end
  if phase eq {{ phase.low }}
    let off = lo
  end
  if phase eq {{ phase.close }}
    let off = (lo + hi) / 2
    let guided = 0
    let span = hi - lo
    if slow lt 2
      * the secant of the last two runs, else of the bracket ends, where its slope is positive
      let est = lo - 1
      if (s0 gt -1) & ((s1 - s0) * (p1 - p0) gt 0)
        let est = p1 + (target - s1) * (p1 - p0) / (s1 - s0)
      end
      if (est le lo) | (est ge hi)
        if (slo gt -1) & (shi gt -1) & (shi gt slo)
          let est = lo + (target - slo) * (hi - lo) / (shi - slo)
        end
      end
      if (est gt lo) & (est lt hi)
        let nudge = {{ margin }}
        if nudge gt (hi - lo) / 4
          let nudge = (hi - lo) / 4
        end
        if hi - est gt est - lo
          let off = est + nudge
        else
          let off = est - nudge
        end
        if off lt lo + nudge
          let off = lo + nudge
        end
        if off gt hi - nudge
          let off = hi - nudge
        end
        let guided = 1
      end
    end
  end
  if phase eq {{ phase.guess }}
    let off = hi
  end
  if phase eq {{ phase.window_high }}
    let off = hi
  end
  if phase eq {{ phase.window_low }}
    let off = lo
  end
  if phase eq {{ phase.step }}
    if down
      let off = hi - width
    else
      let off = lo + width
    end
    * once two runs lie on one side, go to the secant's crossing if it lies within a few steps
    if sbefore gt -1
      if down
        let edge = hi
        let sedge = shi
      else
        let edge = lo
        let sedge = slo
      end
      if (sedge - sbefore) * (edge - before) gt 0
        let est = edge + (target - sedge) * (edge - before) / (sedge - sbefore)
        if down
          let aim = est - {{ margin }}
          if (aim lt hi) & (aim ge hi - {{ reach }} * width)
            let off = aim
          end
        else
          let aim = est + {{ margin }}
          if (aim gt lo) & (aim le lo + {{ reach }} * width)
            let off = aim
          end
        end
      end
    end
  end
{{ step() }}
  destroy all
  let p0 = p1
  let s0 = s1
  let p1 = off
  let s1 = sh
  let runs = runs + 1
  echo "offset_{{ loop.index0 }}_$&runs = $&off"
  echo "pass_{{ loop.index0 }}_$&runs = $&ok"
  let was = phase
  if was eq {{ phase.close }}
    if ok
      let hi = off
      let shi = sh
    else
      let lo = off
      let slo = sh
    end
    let halve = halve + 1
    if guided
      if hi - lo gt span / 2 + {{ margin }}
        let slow = slow + 1
      else
        let slow = 0
      end
    else
      let slow = 0
    end
    if hi - lo le {{ closed_width }}
      let phase = {{ phase.done }}
    end
    if phase ne {{ phase.done }}
      if halve ge {{ max_halvings }}
        let status = {{ status.halvings }}
        let phase = {{ phase.done }}
      end
    end
  end
  if was eq {{ phase.low }}
    if ok
      let hi = lo
      let shi = sh
      let lo = lo - width
      let width = 2 * width
      let widen = widen + 1
    else
      let slo = sh
      let phase = {{ phase.close }}
    end
  end
  if was eq {{ phase.high }}
    if ok
      let shi = sh
      if lo_known
        let phase = {{ phase.close }}
      else
        let phase = {{ phase.low }}
      end
    else
      let lo = hi
      let slo = sh
      let lo_known = 1
      let hi = hi + width
      let width = 2 * width
      let widen = widen + 1
    end
  end
  if was eq {{ phase.window_low }}
    let lo_run = 1
    if ok
      let hi = off
      let shi = sh
      let down = 1
      let sbefore = -9
      let phase = {{ phase.step }}
    else
      let slo = sh
      if hi_run
        let held = 1
        let phase = {{ phase.done }}
      else
        let phase = {{ phase.window_high }}
      end
    end
  end
  if was eq {{ phase.window_high }}
    let hi_run = 1
    if ok
      let shi = sh
      if lo_run
        let held = 1
        let phase = {{ phase.done }}
      else
        let phase = {{ phase.window_low }}
      end
    else
      * the failing low end, where it ran, gives the step out its first secant
      let sbefore = -9
      if lo_run
        let before = lo
        let sbefore = slo
      end
      let lo = off
      let slo = sh
      let down = 0
      let phase = {{ phase.step }}
    end
  end
  if was eq {{ phase.step }}
    if down
      if ok
        let before = hi
        let sbefore = shi
        let hi = off
        let shi = sh
        let width = 2 * width
        let widen = widen + 1
      else
        let lo = off
        let slo = sh
        let phase = {{ phase.close }}
      end
    else
      if ok
        let hi = off
        let shi = sh
        let phase = {{ phase.close }}
      else
        let before = lo
        let sbefore = slo
        let lo = off
        let slo = sh
        let width = 2 * width
        let widen = widen + 1
      end
    end
    if phase eq {{ phase.close }}
      if hi - lo le {{ closed_width }}
        let phase = {{ phase.done }}
      end
    end
  end
  if was eq {{ phase.guess }}
    if ok
      let hi = off
      let shi = sh
      let down = 1
    else
      let lo = off
      let slo = sh
      let down = 0
    end
    let phase = {{ phase.step }}
  end
  if widen gt {{ max_widenings }}
    let status = {{ status.widenings }}
    let phase = {{ phase.done }}
  end
end
let previous = hi
echo "value_{{ loop.index0 }} = $&hi"
echo "failing_{{ loop.index0 }} = $&lo"
echo "runs_{{ loop.index0 }} = $&runs"
echo "status_{{ loop.index0 }} = $&status"
echo "held_{{ loop.index0 }} = $&held"
{% endif %}
{% endfor %}
.endc
.end
