umsel constraint deck sg13g2_dlhq_1.D.hold.rise.none
* hold D rise against GATE falling, side state none
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dlhq_1.sp
.temp 25.0
.options reltol=0.0001 abstol=1e-13

vvdd vdd 0 1.2
vvss vss 0 0
vclk gate 0 pwl(0 0 1 0)
vdat d 0 pwl(0 0 1 0)
xdut q d gate vdd vss sg13g2_dlhq_1
cl_q q 0 0.001p

.control
* loop state lives in the const plot so that destroy all keeps it
let supply = 1.2
let half = supply / 2
let band = 0.1 * supply
let rf = 3.1e-11
let tsettle = 1e-09
let tmax = 5e-12
let pa = 1e-10
let pb = pa + rf
let pc = pb + 5e-10
let pd = pc + rf
* The latch starts open with D at the old level, so the operating point is its steady state.
* Opening it in the run instead leaves an internal node that relaxes for tens of ns: D to Q is
* 164.3 ps 1 ns after opening, 165.1 ps after 10 ns and 166.5 ps from the operating point.
let tfree = tsettle
let atend = 0
let sv_q = 0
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
let target = 0.9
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
let ref_q = 0
* reference at data slew 0.0186 ns, from an earlier deck
let refc0_q = 1.660000e-10
* reference at data slew 2.5074 ns
let tmax = 5e-12
let rc = 0.0186e-9 / 0.6
let rd = 2.5074e-9 / 0.6
let off = rd / 2 + rc / 2 + 1e-09
  * placeholder delays until one is measured, which end the window 10 of them after the ramps
  let ref_q = 2e-10
  let refmax = 2e-10
  * edges for this offset
  let tc = tfree + rc / 2
  if tfree + off + rd / 2 gt tc
    let tc = tfree + off + rd / 2
  end
  let tdat = tc - off
  let ca = tc - rc / 2
  let cb = tc + rc / 2
  let da = tdat - rd / 2
  let db = tdat + rd / 2
  let tend = cb
  if db gt tend
    let tend = db
  end
  let tend = tend + 10 * refmax
  let tlast = tend - 1e-12
  alter @vclk[pwl] = [ 0 $&supply $&ca $&supply $&cb 0 ]
  alter @vdat[pwl] = [ 0 0 $&da 0 $&db 1.2 ]
  echo "stop time $&tend"
  tran 1e-12 $&tend 0 $&tmax
  let ok = 1
  let sh = 1
  * D to Q through the open latch, timed from the D edge; the value must stand once it closes
  let lim = tdat + 1.1 * ref_q
  let safe = tdat
  if tc gt safe
    let safe = tc
  end
  let safe = safe + 2 * ref_q
  meas tran m_lvl_q find v(q) at=$&lim
  meas tran m_top_q max v(q) from=$&safe to=$&tlast
  meas tran m_bot_q min v(q) from=$&safe to=$&tlast
  let okv = (m_lvl_q lt half) & (m_top_q lt band)
  let shv = 1 - m_lvl_q / supply
  let sv_q = shv
  let ok = ok & okv
  if shv lt sh
    let sh = shv
  end

  meas tran m_cross_q when v(q)=$&half rise=1 td=$&da
  let ref_q = m_cross_q - tdat
  if ref_q le 0
    let status = 3
  end
  let refmax = ref_q

  destroy all
let refc1_q = ref_q
echo "ref_1_q = $&ref_q"
echo "refstatus = $&status"
* search phases: 0 and 1 run the high and low ends of a bracket, 6 and 7 the
* ends of a probe's window, which holds when its high end passes and its low end fails; 4 runs a
* guess and 5 steps away from it, doubling, until the verdict changes; 2 closes the bracket
* to the resolution and 3 ends the search. Closing aims just past the offset where the secant
* of the share meets its target, on the side of the farther end, and halves instead when the
* secant leaves the bracket or two aimed runs in a row did not halve it.

* point 0: data slew 0.0186 ns, clock slew 0.0186 ns
let tmax = 5e-12
let rd = 0.0186e-9 / 0.6
let rc = 0.0186e-9 / 0.6
let refmax = 0
let ref_q = refc0_q
if ref_q gt refmax
  let refmax = ref_q
end
let lo = 0
let hi = 3e-10
let width = 3e-10
let phase = 0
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
let status = 0
while phase ne 3
  if phase eq 0
    let off = hi
  end
  if phase eq 1
    let off = lo
  end
  if phase eq 2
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
        let nudge = 4.5e-14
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
  if phase eq 4
    let off = hi
  end
  if phase eq 6
    let off = hi
  end
  if phase eq 7
    let off = lo
  end
  if phase eq 5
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
          let aim = est - 4.5e-14
          if (aim lt hi) & (aim ge hi - 16 * width)
            let off = aim
          end
        else
          let aim = est + 4.5e-14
          if (aim gt lo) & (aim le lo + 16 * width)
            let off = aim
          end
        end
      end
    end
  end
  * edges for this offset
  let tc = tfree + rc / 2
  if tfree - off + rd / 2 gt tc
    let tc = tfree - off + rd / 2
  end
  let tdat = tc + off
  let ca = tc - rc / 2
  let cb = tc + rc / 2
  let da = tdat - rd / 2
  let db = tdat + rd / 2
  let tend = cb
  if db gt tend
    let tend = db
  end
  let tend = tend + 10 * refmax
  let tlast = tend - 1e-12
  alter @vclk[pwl] = [ 0 $&supply $&ca $&supply $&cb 0 ]
  alter @vdat[pwl] = [ 0 0 $&da 0 $&db 1.2 ]
  echo "stop time $&tend"
  tran 1e-12 $&tend 0 $&tmax
  let ok = 1
  let sh = 1
  * the stored value must not move: its peak excursion from the time the latch settled
  meas tran m_top_q max v(q) from=$&tfree to=$&tlast
  meas tran m_bot_q min v(q) from=$&tfree to=$&tlast
  meas tran m_lvl_q find v(q) at=$&tlast
  let shv = 1 - m_top_q / supply
  let atend = m_lvl_q lt band
  let okv = shv gt 1 - band / supply
  let sv_q = shv
  let ok = ok & okv
  if shv lt sh
    let sh = shv
  end

  destroy all
  let p0 = p1
  let s0 = s1
  let p1 = off
  let s1 = sh
  let runs = runs + 1
  echo "offset_0_$&runs = $&off"
  echo "pass_0_$&runs = $&ok"
  let was = phase
  if was eq 2
    if ok
      let hi = off
      let shi = sh
    else
      let lo = off
      let slo = sh
    end
    let halve = halve + 1
    if guided
      if hi - lo gt span / 2 + 4.5e-14
        let slow = slow + 1
      else
        let slow = 0
      end
    else
      let slow = 0
    end
    if hi - lo le 1.000001e-13
      let phase = 3
    end
    if phase ne 3
      if halve ge 40
        let status = 2
        let phase = 3
      end
    end
  end
  if was eq 1
    if ok
      let hi = lo
      let shi = sh
      let lo = lo - width
      let width = 2 * width
      let widen = widen + 1
    else
      let slo = sh
      let phase = 2
    end
  end
  if was eq 0
    if ok
      let shi = sh
      if lo_known
        let phase = 2
      else
        let phase = 1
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
  if was eq 7
    let lo_run = 1
    if ok
      let hi = off
      let shi = sh
      let down = 1
      let sbefore = -9
      let phase = 5
    else
      let slo = sh
      if hi_run
        let held = 1
        let phase = 3
      else
        let phase = 6
      end
    end
  end
  if was eq 6
    let hi_run = 1
    if ok
      let shi = sh
      if lo_run
        let held = 1
        let phase = 3
      else
        let phase = 7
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
      let phase = 5
    end
  end
  if was eq 5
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
        let phase = 2
      end
    else
      if ok
        let hi = off
        let shi = sh
        let phase = 2
      else
        let before = lo
        let sbefore = slo
        let lo = off
        let slo = sh
        let width = 2 * width
        let widen = widen + 1
      end
    end
    if phase eq 2
      if hi - lo le 1.000001e-13
        let phase = 3
      end
    end
  end
  if was eq 4
    if ok
      let hi = off
      let shi = sh
      let down = 1
    else
      let lo = off
      let slo = sh
      let down = 0
    end
    let phase = 5
  end
  if widen gt 12
    let status = 1
    let phase = 3
  end
end
let previous = hi
echo "value_0 = $&hi"
echo "failing_0 = $&lo"
echo "runs_0 = $&runs"
echo "status_0 = $&status"
echo "held_0 = $&held"
* point 1: data slew 2.5074 ns, clock slew 0.0186 ns
let tmax = 5e-12
let rd = 2.5074e-9 / 0.6
let rc = 0.0186e-9 / 0.6
let refmax = 0
let ref_q = refc1_q
if ref_q gt refmax
  let refmax = ref_q
end
let lo = 0
let hi = 3e-10
let width = 3e-10
let phase = 0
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
let status = 0
while phase ne 3
  if phase eq 0
    let off = hi
  end
  if phase eq 1
    let off = lo
  end
  if phase eq 2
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
        let nudge = 4.5e-14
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
  if phase eq 4
    let off = hi
  end
  if phase eq 6
    let off = hi
  end
  if phase eq 7
    let off = lo
  end
  if phase eq 5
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
          let aim = est - 4.5e-14
          if (aim lt hi) & (aim ge hi - 16 * width)
            let off = aim
          end
        else
          let aim = est + 4.5e-14
          if (aim gt lo) & (aim le lo + 16 * width)
            let off = aim
          end
        end
      end
    end
  end
  * edges for this offset
  let tc = tfree + rc / 2
  if tfree - off + rd / 2 gt tc
    let tc = tfree - off + rd / 2
  end
  let tdat = tc + off
  let ca = tc - rc / 2
  let cb = tc + rc / 2
  let da = tdat - rd / 2
  let db = tdat + rd / 2
  let tend = cb
  if db gt tend
    let tend = db
  end
  let tend = tend + 10 * refmax
  let tlast = tend - 1e-12
  alter @vclk[pwl] = [ 0 $&supply $&ca $&supply $&cb 0 ]
  alter @vdat[pwl] = [ 0 0 $&da 0 $&db 1.2 ]
  echo "stop time $&tend"
  tran 1e-12 $&tend 0 $&tmax
  let ok = 1
  let sh = 1
  * the stored value must not move: its peak excursion from the time the latch settled
  meas tran m_top_q max v(q) from=$&tfree to=$&tlast
  meas tran m_bot_q min v(q) from=$&tfree to=$&tlast
  meas tran m_lvl_q find v(q) at=$&tlast
  let shv = 1 - m_top_q / supply
  let atend = m_lvl_q lt band
  let okv = shv gt 1 - band / supply
  let sv_q = shv
  let ok = ok & okv
  if shv lt sh
    let sh = shv
  end

  destroy all
  let p0 = p1
  let s0 = s1
  let p1 = off
  let s1 = sh
  let runs = runs + 1
  echo "offset_1_$&runs = $&off"
  echo "pass_1_$&runs = $&ok"
  let was = phase
  if was eq 2
    if ok
      let hi = off
      let shi = sh
    else
      let lo = off
      let slo = sh
    end
    let halve = halve + 1
    if guided
      if hi - lo gt span / 2 + 4.5e-14
        let slow = slow + 1
      else
        let slow = 0
      end
    else
      let slow = 0
    end
    if hi - lo le 1.000001e-13
      let phase = 3
    end
    if phase ne 3
      if halve ge 40
        let status = 2
        let phase = 3
      end
    end
  end
  if was eq 1
    if ok
      let hi = lo
      let shi = sh
      let lo = lo - width
      let width = 2 * width
      let widen = widen + 1
    else
      let slo = sh
      let phase = 2
    end
  end
  if was eq 0
    if ok
      let shi = sh
      if lo_known
        let phase = 2
      else
        let phase = 1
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
  if was eq 7
    let lo_run = 1
    if ok
      let hi = off
      let shi = sh
      let down = 1
      let sbefore = -9
      let phase = 5
    else
      let slo = sh
      if hi_run
        let held = 1
        let phase = 3
      else
        let phase = 6
      end
    end
  end
  if was eq 6
    let hi_run = 1
    if ok
      let shi = sh
      if lo_run
        let held = 1
        let phase = 3
      else
        let phase = 7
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
      let phase = 5
    end
  end
  if was eq 5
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
        let phase = 2
      end
    else
      if ok
        let hi = off
        let shi = sh
        let phase = 2
      else
        let before = lo
        let sbefore = slo
        let lo = off
        let slo = sh
        let width = 2 * width
        let widen = widen + 1
      end
    end
    if phase eq 2
      if hi - lo le 1.000001e-13
        let phase = 3
      end
    end
  end
  if was eq 4
    if ok
      let hi = off
      let shi = sh
      let down = 1
    else
      let lo = off
      let slo = sh
      let down = 0
    end
    let phase = 5
  end
  if widen gt 12
    let status = 1
    let phase = 3
  end
end
let previous = hi
echo "value_1 = $&hi"
echo "failing_1 = $&lo"
echo "runs_1 = $&runs"
echo "status_1 = $&status"
echo "held_1 = $&held"
.endc
.end
