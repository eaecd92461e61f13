umsel constraint deck sg13g2_dfrbp_1.D.hold.fall.RESET_B1
* hold D fall against CLK rising, side state RESET_B=1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbp_1.sp
.temp 25.0
.options reltol=0.0001 abstol=1e-13

vvdd vdd 0 1.2
vvss vss 0 0
vreset_b reset_b 0 1.2
vclk clk 0 pwl(0 0 1 0)
vdat d 0 pwl(0 0 1 0)
xdut clk d q q_n reset_b vdd vss sg13g2_dfrbp_1
cl_q q 0 0.001p
cl_q_n q_n 0 0.001p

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
let tfree = pd + 3e-10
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
let target = 0.5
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
let ref_q_n = 0
* reference at clock slew 0.0186 ns
let tmax = 5e-12
let rc = 0.0186e-9 / 0.6
let rd = 2.5074e-9 / 0.6
let off = rd / 2 + rc / 2 + 1e-09
  * placeholder delays until one is measured, which end the window 10 of them after the ramps
  let ref_q = 2e-10
  let ref_q_n = 2e-10
  let refmax = 2e-10
  * edges for this offset
  let tc = tfree + rf + tsettle + rc / 2
  if tfree + rf + 0.2e-9 - off + rd / 2 gt tc
    let tc = tfree + rf + 0.2e-9 - off + rd / 2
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
  alter @vclk[pwl] = [ 0 0 $&pa 0 $&pb $&supply $&pc $&supply $&pd 0 $&ca 0 $&cb $&supply ]
  let ma = tfree
  let mb = tfree + rf
  alter @vdat[pwl] = [ 0 0 $&ma 0 $&mb 1.2 $&da 1.2 $&db 0 ]
  echo "stop time $&tend"
  tran 1e-12 $&tend 0 $&tmax
  let ok = 1
  let sh = 1
  let lim = tc + 1.1 * ref_q
  let safe = tc + 2 * ref_q
  meas tran m_lvl_q find v(q) at=$&lim
  meas tran m_top_q max v(q) from=$&safe to=$&tlast
  meas tran m_bot_q min v(q) from=$&safe to=$&tlast
  let okv = (m_lvl_q gt half) & (m_bot_q gt supply - band)
  let shv = m_lvl_q / supply
  let ok = ok & okv
  if shv lt sh
    let sh = shv
  end
  let lim = tc + 1.1 * ref_q_n
  let safe = tc + 2 * ref_q_n
  meas tran m_lvl_q_n find v(q_n) at=$&lim
  meas tran m_top_q_n max v(q_n) from=$&safe to=$&tlast
  meas tran m_bot_q_n min v(q_n) from=$&safe to=$&tlast
  let okv = (m_lvl_q_n lt half) & (m_top_q_n lt band)
  let shv = 1 - m_lvl_q_n / supply
  let ok = ok & okv
  if shv lt sh
    let sh = shv
  end

  meas tran m_cross_q when v(q)=$&half rise=1 td=$&ca
  let ref_q = m_cross_q - tc
  if ref_q le 0
    let status = 3
  end
  meas tran m_cross_q_n when v(q_n)=$&half fall=1 td=$&ca
  let ref_q_n = m_cross_q_n - tc
  if ref_q_n le 0
    let status = 3
  end
  let refmax = ref_q
  if ref_q_n gt refmax
    let refmax = ref_q_n
  end

  destroy all
let off = 10 * refmax
  * edges for this offset
  let tc = tfree + rf + tsettle + rc / 2
  if tfree + rf + 0.2e-9 - off + rd / 2 gt tc
    let tc = tfree + rf + 0.2e-9 - off + rd / 2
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
  alter @vclk[pwl] = [ 0 0 $&pa 0 $&pb $&supply $&pc $&supply $&pd 0 $&ca 0 $&cb $&supply ]
  let ma = tfree
  let mb = tfree + rf
  alter @vdat[pwl] = [ 0 0 $&ma 0 $&mb 1.2 $&da 1.2 $&db 0 ]
  echo "stop time $&tend"
  tran 1e-12 $&tend 0 $&tmax
  let ok = 1
  let sh = 1
  let lim = tc + 1.1 * ref_q
  let safe = tc + 2 * ref_q
  meas tran m_lvl_q find v(q) at=$&lim
  meas tran m_top_q max v(q) from=$&safe to=$&tlast
  meas tran m_bot_q min v(q) from=$&safe to=$&tlast
  let okv = (m_lvl_q gt half) & (m_bot_q gt supply - band)
  let shv = m_lvl_q / supply
  let ok = ok & okv
  if shv lt sh
    let sh = shv
  end
  let lim = tc + 1.1 * ref_q_n
  let safe = tc + 2 * ref_q_n
  meas tran m_lvl_q_n find v(q_n) at=$&lim
  meas tran m_top_q_n max v(q_n) from=$&safe to=$&tlast
  meas tran m_bot_q_n min v(q_n) from=$&safe to=$&tlast
  let okv = (m_lvl_q_n lt half) & (m_top_q_n lt band)
  let shv = 1 - m_lvl_q_n / supply
  let ok = ok & okv
  if shv lt sh
    let sh = shv
  end

  meas tran m_cross_q when v(q)=$&half rise=1 td=$&ca
  let ref_q = m_cross_q - tc
  if ref_q le 0
    let status = 3
  end
  meas tran m_cross_q_n when v(q_n)=$&half fall=1 td=$&ca
  let ref_q_n = m_cross_q_n - tc
  if ref_q_n le 0
    let status = 3
  end
  let refmax = ref_q
  if ref_q_n gt refmax
    let refmax = ref_q_n
  end

  destroy all
let refc0_q = ref_q
echo "ref_0_q = $&ref_q"
let refc0_q_n = ref_q_n
echo "ref_0_q_n = $&ref_q_n"
echo "refstatus = $&status"
* search phases: 0 and 1 run the high and low ends of a bracket, 6 and 7 the
* ends of a probe's window, which holds when its high end passes and its low end fails; 4 runs a
* guess and 5 steps away from it, doubling, until the verdict changes; 2 closes the bracket
* to the resolution and 3 ends the search. Closing aims just past the offset where the secant
* of the share meets its target, on the side of the farther end, and halves instead when the
* secant leaves the bracket or two aimed runs in a row did not halve it.

.endc
.end
