* Duty-cycle monitor threshold against the ladder tap, one channel on the shared ladder

.param tper={1/1.84g} tref={15 * tper} tedge=40p
.param pd=0.48 swp=0 c0=0 c1=0 c2=0 c3=0 c4=0
.param pom=0.6 poo=0.6 ptm=0.6 pto=0.6 pam=0.6 pao=0.6 pbm=0.6 pbo=0.6 pcm=0.6 pco=0.6 pother=0.6

vsup vdd 0 {vdd}

* clock under test
* A pulse of duty pd drives the last four stages of bq_obuf into the link's 200 fF, so the monitor sees the
* buffer's own edges and output resistance. The chain moves the duty by some 2%, so every run measures it.
vclk src 0 pulse(0 {vdd} 0 {tedge} {tedge} {pd * tper - tedge} {tper})
xn2 x2 src 0 0 sg13_lv_nmos w=1u l=0.13u
xp2 x2 src vdd vdd sg13_lv_pmos w=2u l=0.13u
xn3 x3 x2 0 0 sg13_lv_nmos w=2.5u l=0.13u
xp3 x3 x2 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn4 x4 x3 0 0 sg13_lv_nmos w=5u l=0.13u ng=2
xp4 x4 x3 vdd vdd sg13_lv_pmos w=8.6u l=0.13u ng=2
xn5 clk x4 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
xp5 clk x4 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xload clk 0 cap_cmim w=11.5u l=11.5u

* reference
* Its period is 15 clock periods (8.15 ns) in place of 8 ns, so that every run ends at the phase of the
* clock and of the reference at which the next one starts.
vref ref_src 0 pulse(0 {vdd} 50p 100p 100p {tref / 2 - 100p} {tref})
rref ref_src ref 50

* tap code and swap
vs0 s0 0 {c0 * vdd}
vs1 s1 0 {c1 * vdd}
vs2 s2 0 {c2 * vdd}
vs3 s3 0 {c3 * vdd}
vs4 s4 0 {c4 * vdd}
vswap swap 0 {swp * vdd}

* ladder, the channel, and the other three channels
* The other channels load the tap with their averagers, swaps and reservoirs, and their comparators kick it
* on the same reference edge. Their outputs are held 0.5% above the tap so that they decide one way.
.include $ROOT/cells/bq_dcm.sp
xladder vdd 0 s0 s1 s2 s3 s4 tap bq_dcm_ladder
xch vdd 0 ref clk tap swap dec bq_dcm
vother other 0 {pother}
xcha vdd 0 ref other tap swap deca bq_dcm
xchb vdd 0 ref other tap swap decb bq_dcm
xchc vdd 0 ref other tap swap decc bq_dcm

* decision into a register input
xnd decb dec 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpd decb dec vdd vdd sg13_lv_pmos w=1u l=0.13u

* averagers precharged from the state that the last run left
.ic v(xch.xrco.mid)={pom} v(xch.avg_out)={poo} v(xch.xrct.mid)={ptm} v(xch.avg_tap)={pto}
.ic v(xcha.xrct.mid)={pam} v(xcha.avg_tap)={pao} v(xchb.xrct.mid)={pbm} v(xchb.avg_tap)={pbo}
.ic v(xchc.xrct.mid)={pcm} v(xchc.avg_tap)={pco}
.ic v(xcha.xrco.mid)={pother} v(xcha.avg_out)={pother} v(xchb.xrco.mid)={pother} v(xchb.avg_out)={pother}
.ic v(xchc.xrco.mid)={pother} v(xchc.avg_out)={pother}

.option method=trap
.control
* Every run is one reference period that opens with a decision, and it hands its final averager voltages,
* shifted by the change of input mean or tap, to the next run. The runs thus join into a continuous reference,
* and each proves that its decision met a settled average by the averagers' difference returning to its start
* value one period later within 0.01% of vdd, which holds the decision's error under about 0.03%. A run that
* misses it does not count and is repeated from where it ended. A short run of five clock periods first
* measures the input's mean and duty. The first decision gets two more periods to settle, because the four
* comparators' kickback lifts the tap's averagers, which settle through the ladder over some 20 ns.
set tmax = 15p
shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
let points = 0
let runs = 0
let failed = 0
let settle = 0
let resolution = 0.001
let limit = 0.01
let repeats = 0
let differencelast = 0
let alternations = 0
let abovelast = 0
let pdlast = 0
let codes = vector(3)
let codes[0] = 0
let codes[1] = 10
let codes[2] = 20
let vtaps = vector(3)
let flips = vector(6)
let kickoffsets = vector(3)
let kickpeaks = vector(3)
let tclock = 1 / 1.84g
let tperiod = 15 * tclock

* the ladder's taps, read with no averager held by a precharge
reset
op
let tap0 = v(xladder.t0)
let tap1 = v(xladder.t10)
let tap2 = v(xladder.t20)
set r_tap0 = "$&tap0"
set r_tap1 = "$&tap1"
set r_tap2 = "$&tap2"
destroy all
let vtaps[0] = $r_tap0
let vtaps[1] = $r_tap1
let vtaps[2] = $r_tap2

* input mean and duty, at 48% and then near each tap's flip
let pdk = vector(4)
let mk = vector(4)
let pdk[0] = 0.48
let j = 0
while j lt 4
  let pdj = pdk[$&j]
  alterparam pd = $&pdj
  alterparam ptm = $r_tap0
  alterparam pto = $r_tap0
  alterparam pam = $r_tap0
  alterparam pao = $r_tap0
  alterparam pbm = $r_tap0
  alterparam pbo = $r_tap0
  alterparam pcm = $r_tap0
  alterparam pco = $r_tap0
  let other = $r_tap0 + 0.006
  alterparam pother = $&other
  reset
  * These short runs keep a 10 ps step, since edge_pct and the precharge read one clock period's integral,
  * which a coarser step moved by up to 0.09%.
  let tend = 5 * tclock
  tran 10p $&tend 0 10p
  let area = 0
  let ta = -1
  let tf = -1
  let tb = -1
  let vhalf = v(vdd)[0] / 2
  meas tran ta when v(clk)=$&vhalf rise=3
  meas tran tf when v(clk)=$&vhalf fall=1 td=$&ta
  meas tran tb when v(clk)=$&vhalf rise=4
  meas tran area integ v(clk) from=$&ta to=$&tb
  let mean = area / (tb - ta)
  let duty = 100 * (tf - ta) / (tb - ta)
  let runpoints = length(time)
  let supply0 = v(vdd)[0]
  set r_points = "$&runpoints"
  set r_mean = "$&mean"
  set r_duty = "$&duty"
  set r_supply = "$&supply0"
  destroy all
  let points = points + $r_points
  let mk[$&j] = $r_mean
  if j = 0
    let supply = $r_supply
    let vh = supply / 2
    let chain = $r_duty / 100 - 0.48
    let edge = $r_duty - 100 * $r_mean / supply
    if abs(chain) gt 0.05 | abs(edge) gt 2
      echo monitor bench: the input has duty $r_duty % and mean $r_mean V
      let failed = 1
    end
  end
  if j lt 3
    let jn = j + 1
    let pdk[$&jn] = (100 * vtaps[$&j] / supply + edge) / 100 - chain
  end
  let j = j + 1
end

* first decision near the expected flip at 45%, precharged to the mean measured there
let tapnow = vtaps[0]
let centre = 100 * tapnow / supply + edge
let pdnow = pdk[1]
let meanest = mk[1]
let ripple = supply * (centre / 100) * (1 - centre / 100) * tclock / 2.5n
let st0 = meanest - ripple / 2
let st1 = meanest
let st2 = tapnow
let st3 = tapnow
let st4 = tapnow
let st5 = tapnow
let st6 = tapnow
let st7 = tapnow
let st8 = tapnow
let st9 = tapnow
let span = 3
let gain = (mk[1] - mk[0]) / (supply * (pdk[1] - pdk[0]))
let tapchanged = 0

* search state
let ti = 0
let sw = 0
let finished = failed
let flip0 = 0
let flip1 = 0
let previous0 = 0
let previous1 = 0
let haslo = 0
let hashi = 0
let lo = 0
let hi = 1
let dutylo = 0
let dutyhi = 0
let step = 0.004
let searchruns = 0
let decided = 0

while finished = 0
  * code, swap, duty and precharge of this run
  let code = codes[$&ti]
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b4 = floor(code / 16)
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4
  alterparam swp = $&sw
  alterparam pd = $&pdnow
  alterparam pom = $&st0
  alterparam poo = $&st1
  alterparam ptm = $&st2
  alterparam pto = $&st3
  alterparam pam = $&st4
  alterparam pao = $&st5
  alterparam pbm = $&st6
  alterparam pbo = $&st7
  alterparam pcm = $&st8
  alterparam pco = $&st9
  let other = tapnow + 0.006
  alterparam pother = $&other
  let tend = span * tperiod
  let tlast = tend - tperiod
  reset
  tran $tmax $&tend 0 $tmax

  * decision of the last period, which opens it, and the averagers' difference over it
  let last = length(time) - 1
  let outstart = -1
  let tapstart = -1
  meas tran outstart find v(xch.avg_out) at=$&tlast
  meas tran tapstart find v(xch.avg_tap) at=$&tlast
  let drift = abs(v(xch.avg_out)[last] - v(xch.avg_tap)[last] - outstart + tapstart) / supply * 100
  let differencestart = outstart - tapstart
  let differenceend = v(xch.avg_out)[last] - v(xch.avg_tap)[last]
  let decision = v(dec)[last]

  * input duty at the monitor and its mean, over the last period
  let edges = 1
  let high = 0
  let k = 2
  while k le 13
    let tr = -1
    let tf = -1
    meas tran tr when v(clk)=$&vh rise=$&k td=$&tlast
    meas tran tf when v(clk)=$&vh fall=1 td=$&tr
    if tr lt 0 | tf le tr
      let edges = 0
    end
    let high = high + tf - tr
    let k = k + 1
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(clk)=$&vh rise=2 td=$&tlast
  meas tran tb when v(clk)=$&vh rise=14 td=$&tlast
  if ta lt 0 | tb le ta
    let edges = 0
  end
  let duty = 100 * high / (tb - ta)
  let area = 0
  meas tran area integ v(clk) from=$&tlast to=$&tend
  let mean = area / (tend - tlast)

  * the difference at the comparator against the input's mean less the tap, and its peak about its average
  let avgp = -1
  let avgn = -1
  meas tran avgp avg v(xch.inp) from=$&tlast to=$&tend
  meas tran avgn avg v(xch.inn) from=$&tlast to=$&tend
  if avgp le 0 | avgn le 0
    let edges = 0
  end
  let difference = avgp - avgn
  if sw = 1
    let difference = avgn - avgp
  end
  let kickoffset = 100 * (difference - mean + vtaps[$&ti]) / supply
  let excursion = v(xch.inp) - v(xch.inn) - avgp + avgn
  let kickpeak = -1
  if span = 1
    let kickpeak = 100 * vecmax(abs(excursion)) / supply
  end

  * hand on the state, and return to the constants' plot
  let runpoints = length(time)
  let end0 = v(xch.xrco.mid)[last]
  let end1 = v(xch.avg_out)[last]
  let end2 = v(xch.xrct.mid)[last]
  let end3 = v(xch.avg_tap)[last]
  let end4 = v(xcha.xrct.mid)[last]
  let end5 = v(xcha.avg_tap)[last]
  let end6 = v(xchb.xrct.mid)[last]
  let end7 = v(xchb.avg_tap)[last]
  let end8 = v(xchc.xrct.mid)[last]
  let end9 = v(xchc.avg_tap)[last]
  set r_points = "$&runpoints"
  set r_kickoffset = "$&kickoffset"
  set r_kickpeak = "$&kickpeak"
  set r_drift = "$&drift"
  set r_differencestart = "$&differencestart"
  set r_differenceend = "$&differenceend"
  set r_decision = "$&decision"
  set r_edges = "$&edges"
  set r_duty = "$&duty"
  set r_mean = "$&mean"
  set r_st0 = "$&end0"
  set r_st1 = "$&end1"
  set r_st2 = "$&end2"
  set r_st3 = "$&end3"
  set r_st4 = "$&end4"
  set r_st5 = "$&end5"
  set r_st6 = "$&end6"
  set r_st7 = "$&end7"
  set r_st8 = "$&end8"
  set r_st9 = "$&end9"
  destroy all
  let points = points + $r_points
  let runs = runs + 1
  let searchruns = searchruns + 1
  let drift = $r_drift
  let decision = $r_decision
  let duty = $r_duty
  let mean = $r_mean
  let st0 = $r_st0
  let st1 = $r_st1
  let st2 = $r_st2
  let st3 = $r_st3
  let st4 = $r_st4
  let st5 = $r_st5
  let st6 = $r_st6
  let st7 = $r_st7
  let st8 = $r_st8
  let st9 = $r_st9
  if $r_edges = 0
    echo monitor bench: an input edge was not found in run $&runs
    let failed = 1
  end
  let counted = drift le limit
  if counted = 1 & drift gt settle
    let settle = drift
  end
  if counted = 1 & $r_kickpeak ge 0
    let kickoffsets[$&ti] = $r_kickoffset
    let kickpeaks[$&ti] = $r_kickpeak
  end
  if abs(decision - vh) lt 0.4 * supply
    echo monitor bench: the decision is not a logic level in run $&runs
    let failed = 1
  end
  let above = decision gt vh
  if sw = 1
    let above = 1 - above
  end
  if runs gt 1
    if abs(pdnow - pdlast) gt 0.004
      let slope = (mean - meanlast) / (pdnow - pdlast) / supply
      if slope lt 0.8 | slope gt 1.2
        echo monitor bench: the input mean moved $&slope times the pulse duty
        let failed = 1
      end
      let gain = slope
    end
  end
  let chain = duty / 100 - pdnow
  echo run $&runs: code $&code swap $&sw pulse $&pdnow duty $&duty above $&above drift $&drift

  * Near the flip a decision's own kickback can move the averagers across it, so that the decisions alternate
  * and the difference swings by a few hundredths of a percent every period. Such a cycle is settled when the
  * difference returns within the limit to its value two periods earlier, twice running, and the flip then
  * lies at this pulse. A single return is not enough, since a settling step can be undone by one kickback.
  let cycled = 0
  let cyclereturn = 100 * abs($r_differenceend - differencelast) / supply
  if counted = 0 & searchruns gt 1 & abs(pdnow - pdlast) lt 1e-9 & above ne abovelast & cyclereturn le limit
    let alternations = alternations + 1
    echo run $&runs: decisions alternate, and the difference returned within $&cyclereturn % over two periods
  else
    let alternations = 0
  end
  if alternations ge 2
    let cycled = 1
  end
  let differencelast = $r_differencestart
  let abovelast = above
  let pdlast = pdnow
  let meanlast = mean
  let span = 1

  * A decision on an average that still moved is not counted, and the run is repeated from where it ended.
  let next = pdnow
  let done = 0
  if cycled = 1
    let repeats = 0
    if cyclereturn gt settle
      let settle = cyclereturn
    end
    let dutylo = duty
    let dutyhi = duty
    let done = 1
    let alternations = 0
  end
  if counted = 0 & cycled = 0
    let repeats = repeats + 1
    if repeats gt 8
      echo monitor bench: the average did not settle at code $&code, swap $&sw
      let failed = 1
      let finished = 1
    end
  end
  if counted = 1
    let repeats = 0
    let decided = decided + 1

    * bracket of the flip in pulse duty, widened until found, then halved
    if above = 1
      let hi = pdnow
      let dutyhi = duty
      let hashi = 1
    else
      let lo = pdnow
      let dutylo = duty
      let haslo = 1
    end
    * The search stops at a bracket of 0.1% of pulse duty, which puts the flip within 0.05% of duty.
    if haslo = 1 & hashi = 1
      if hi - lo le resolution + 1e-9
        let done = 1
      else
        let next = (lo + hi) / 2
      end
    else
      if hashi = 1
        let next = hi - step
      else
        let next = lo + step
      end
      let step = 2 * step
    end
    * The bound counts settled decisions only. At slow each step takes up to three runs to settle, and
    * repeats have a bound of their own.
    if decided gt 20 | hi lt lo
      echo monitor bench: no flip found at code $&code, swap $&sw
      let failed = 1
    end
  end
  if failed = 1
    let finished = 1
  end

  * next search: swap on at this tap, then the next tap from the flips found here
  if done = 1
    let tappct = 100 * tapnow / supply
    if sw = 0
      let flip0 = (dutylo + dutyhi) / 2
      let fi = 2 * ti
      let flips[$&fi] = flip0
      let sw = 1
      if ti = 0
        let next = (90 + codes[0] - flip0) / 100 - chain
        let step = 0.002
      else
        let next = (tappct + previous1) / 100 - chain
        let step = resolution
      end
    else
      let flip1 = (dutylo + dutyhi) / 2
      let fi = 2 * ti + 1
      let flips[$&fi] = flip1
      let previous0 = flip0 - tappct
      let previous1 = flip1 - tappct
      let sw = 0
      let ti = ti + 1
      if ti = 3
        let finished = 1
      else
        let tapnew = vtaps[$&ti]
        let st2 = st2 + tapnew - tapnow
        let st3 = st3 + tapnew - tapnow
        let st4 = st4 + tapnew - tapnow
        let st5 = st5 + tapnew - tapnow
        let st6 = st6 + tapnew - tapnow
        let st7 = st7 + tapnew - tapnow
        let st8 = st8 + tapnew - tapnow
        let st9 = st9 + tapnew - tapnow
        let tapnow = tapnew
        let tappct = 100 * tapnow / supply
        let next = (tappct + previous0) / 100 - chain

        * the chain's duty gain is not exactly one over a whole tap step, so the means measured near both
        * taps set the step of the output's averager, and the pulse duty only its remainder
        let kn = ti + 1
        let correction = mk[$&kn] - mk[$&ti] - supply * (pdk[$&kn] - pdk[$&ti])
        let st0 = st0 + correction
        let st1 = st1 + correction
        let step = resolution
        let tapchanged = 1
      end
    end
    let haslo = 0
    let hashi = 0
    let lo = 0
    let hi = 1
    let searchruns = 0
    let decided = 0
  end

  * the output's averager follows the change of input mean
  * Within a tap the chain's last measured duty gain scales the step, since a gain of 1.01 to 1.02 left the
  * precharge short by enough to repeat most runs after a step of 0.4% or more.
  let moved = supply * (next - pdnow)
  if tapchanged = 0
    let moved = gain * moved
  end
  let st0 = st0 + moved
  let st1 = st1 + moved
  let tapchanged = 0
  let pdnow = next
end

* step response of the averagers at the last tap
* The pulse moves 2% above the last flip, and the output's averager starts a further 2% of vdd above its new
* mean, while the four tap averagers start 2% below theirs, so that no decision changes and the kickback
* repeats every period. Consecutive period averages then give each side's slow time constant.
let tauout = -1
let tautap = -1
if failed = 0
  let far = 0.02
  let pdstep = pdnow + far
  alterparam pd = $&pdstep
  alterparam swp = 1
  let up = 2 * far * supply
  let down = far * supply
  let h0 = st0 + up
  let h1 = st1 + up
  let h2 = st2 - down
  let h3 = st3 - down
  let h4 = st4 - down
  let h5 = st5 - down
  let h6 = st6 - down
  let h7 = st7 - down
  let h8 = st8 - down
  let h9 = st9 - down
  alterparam pom = $&h0
  alterparam poo = $&h1
  alterparam ptm = $&h2
  alterparam pto = $&h3
  alterparam pam = $&h4
  alterparam pao = $&h5
  alterparam pbm = $&h6
  alterparam pbo = $&h7
  alterparam pcm = $&h8
  alterparam pco = $&h9
  * The step run keeps a 10 ps step as well, since at 15 ps tau_out_ns read up to 2% short.
  let tend = 4 * tperiod
  reset
  tran 10p $&tend 0 10p

  * with the swap on, inn carries the output's side and inp the tap's
  let o1 = -1
  let o2 = -1
  let o3 = -1
  let p1 = -1
  let p2 = -1
  let p3 = -1
  let ta = tperiod
  let tb = 2 * tperiod
  let tc = 3 * tperiod
  meas tran o1 avg v(xch.inn) from=$&ta to=$&tb
  meas tran o2 avg v(xch.inn) from=$&tb to=$&tc
  meas tran o3 avg v(xch.inn) from=$&tc to=$&tend
  meas tran p1 avg v(xch.inp) from=$&ta to=$&tb
  meas tran p2 avg v(xch.inp) from=$&tb to=$&tc
  meas tran p3 avg v(xch.inp) from=$&tc to=$&tend
  let ratioout = (o1 - o2) / (o2 - o3)
  let ratiotap = (p1 - p2) / (p2 - p3)
  let stepdecision = v(dec)[length(time) - 1]
  let runpoints = length(time)
  set r_points = "$&runpoints"
  set r_ratioout = "$&ratioout"
  set r_ratiotap = "$&ratiotap"
  set r_stepdecision = "$&stepdecision"
  destroy all
  let points = points + $r_points
  if $r_ratioout gt 1 & $r_ratiotap gt 1 & $r_stepdecision lt vh
    let tauout = 1e9 * tperiod / ln($r_ratioout)
    let tautap = 1e9 * tperiod / ln($r_ratiotap)
  else
    echo monitor bench: the averagers' step response did not decay period by period, or a decision changed
  end
end

set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
let ms_per_point = 1000 * $seconds / points

* figures only when every search ended, each on settled averages
if failed = 0 & settle le limit
  let ti = 0
  while ti lt 3
    let tappct = 45 + codes[$&ti] / 2
    let fi = 2 * ti
    let fj = 2 * ti + 1
    let threshold = (flips[$&fi] + flips[$&fj]) / 2
    let error = threshold - tappct
    let offset = (flips[$&fi] - flips[$&fj]) / 2
    echo tap_pct = $&tappct
    echo threshold_err_pct = $&error
    echo offset_raw_pct = $&offset
    let kickoffset = kickoffsets[$&ti]
    let kickpeak = kickpeaks[$&ti]
    echo kick_offset_pct = $&kickoffset
    echo kick_peak_pct = $&kickpeak
    let ti = ti + 1
  end
  if tauout gt 0
    echo tau_out_ns = $&tauout
    echo tau_tap_ns = $&tautap
  end
else
  echo monitor bench: a search failed or a decision met an unsettled average
end
let ti = 0
while ti lt 3
  let ladder = 100 * vtaps[$&ti] / supply
  echo ladder_pct = $&ladder
  let ti = ti + 1
end
echo edge_pct = $&edge
echo settle_pct = $&settle
echo runs = $&runs
echo seconds = $seconds
echo ms_per_point = $&ms_per_point
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
