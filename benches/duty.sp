* Duty trim of both forwarded pairs by the monitor and bq_duty, from the untrimmed outputs to the trimmed ones

.param swing={0.42 + 0.67 * (vdd - 1.2)}

vsup vdd 0 {vdd}

* tank at 3.68 GHz, as in the iq bench
vckp ckp_src 0 sin(0.4 {swing} 3.68g 0 0 0)
vckn ckn_src 0 sin(0.4 {swing} 3.68g 0 0 180)
rsp ckp_src ckp 10
rsn ckn_src ckn 10

* bias, consumer diodes on the outputs that feed no block here
xbias vdd 0 vdd icp ivco idiv2 immd iobi iobq iobi2 iobq2 bq_bias
xlcp icp icp vdd vdd sg13_lv_pmos w=2u l=1u
xlvco ivco ivco vdd vdd sg13_lv_pmos w=10u l=0.5u

* divider
* The latch ring starts from its balanced DC point, so a 100 ps kick on ip sets its phase.
xdiv2 vdd 0 ckp ckn ip in qp qn idiv2 bq_div2
ikick 0 ip pulse(0 100u 20p 10p 10p 100p 1)

* MMD input stage on I, as in the iq bench
xmmdb immd immd 0 0 sg13_lv_nmos w=1u l=0.5u
xmmdt mt immd 0 0 sg13_lv_nmos w=12u l=0.5u ng=2
xmmdp mn ip mt 0 sg13_lv_nmos w=4u l=0.13u ng=2
xmmdn mp in mt 0 sg13_lv_nmos w=4u l=0.13u ng=2
xmmdrp vdd mp 0 rppd w=1u l=6.4u
xmmdrn vdd mn 0 rppd w=1u l=6.4u
xmmdcp mp 0 cap_cmim w=4u l=4u
xmmdcn mn 0 cap_cmim w=4u l=4u
cw_mip ip 0 8f
cw_min in 0 8f

* both pairs on, trimmed by the logic, into the link's 200 fF
xobi vdd 0 ip in ti0 ti1 ti2 ti3 ti4 iobi vdd clk_i bq_obuf
xobq vdd 0 qp qn tq0 tq1 tq2 tq3 tq4 iobq vdd clk_q bq_obuf
xobi2 vdd 0 ip in ti2_0 ti2_1 ti2_2 ti2_3 ti2_4 iobi2 vdd clk_i2 bq_obuf
xobq2 vdd 0 qp qn tq2_0 tq2_1 tq2_2 tq2_3 tq2_4 iobq2 vdd clk_q2 bq_obuf
xload_i clk_i 0 cap_cmim w=11.5u l=11.5u
xload_q clk_q 0 cap_cmim w=11.5u l=11.5u
xload_i2 clk_i2 0 cap_cmim w=11.5u l=11.5u
xload_q2 clk_q2 0 cap_cmim w=11.5u l=11.5u

* reference, 125 MHz through 50 ohm
vref ref_src 0 pulse(0 {vdd} 50p 100p 100p 3.9n 8n)
rref ref_src ref 50

* monitor, a channel an output on the shared ladder
.include $ROOT/cells/bq_dcm.sp
xladder vdd 0 s0 s1 s2 s3 s4 tap bq_dcm_ladder
xmi vdd 0 ref clk_i tap swap dec0 bq_dcm
xmq vdd 0 ref clk_q tap swap dec1 bq_dcm
xmi2 vdd 0 ref clk_i2 tap swap dec2 bq_dcm
xmq2 vdd 0 ref clk_q2 tap swap dec3 bq_dcm

* trim logic
* Every register output reaches its gates through 1 kohm, as from the logic's own drivers.
.model adc_mid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model dac_edge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model duty_logic d_cosim simulation="ivlng" sim_args=["./duty.vvp"] delay=100p
ain [ref dec3 dec2 dec1 dec0] [ref_d dec3_d dec2_d dec1_d dec0_d] adc_mid
alogic [ref_d dec3_d dec2_d dec1_d dec0_d]
+ [ti4_d ti3_d ti2_d ti1_d ti0_d tq4_d tq3_d tq2_d tq1_d tq0_d
+ ti2_4_d ti2_3_d ti2_2_d ti2_1_d ti2_0_d tq2_4_d tq2_3_d tq2_2_d tq2_1_d tq2_0_d
+ s4_d s3_d s2_d s1_d s0_d swap_d busy_d done_d fail_d strobe_d] duty_logic
aout [ti4_d ti3_d ti2_d ti1_d ti0_d tq4_d tq3_d tq2_d tq1_d tq0_d
+ ti2_4_d ti2_3_d ti2_2_d ti2_1_d ti2_0_d tq2_4_d tq2_3_d tq2_2_d tq2_1_d tq2_0_d
+ s4_d s3_d s2_d s1_d s0_d swap_d busy_d done_d fail_d strobe_d]
+ [ti4_q ti3_q ti2_q ti1_q ti0_q tq4_q tq3_q tq2_q tq1_q tq0_q
+ ti2_4_q ti2_3_q ti2_2_q ti2_1_q ti2_0_q tq2_4_q tq2_3_q tq2_2_q tq2_1_q tq2_0_q
+ s4_q s3_q s2_q s1_q s0_q swap_q busy done fail strobe] dac_edge
rti0 ti0_q ti0 1k
rti1 ti1_q ti1 1k
rti2 ti2_q ti2 1k
rti3 ti3_q ti3 1k
rti4 ti4_q ti4 1k
rtq0 tq0_q tq0 1k
rtq1 tq1_q tq1 1k
rtq2 tq2_q tq2 1k
rtq3 tq3_q tq3 1k
rtq4 tq4_q tq4 1k
rti2_0 ti2_0_q ti2_0 1k
rti2_1 ti2_1_q ti2_1 1k
rti2_2 ti2_2_q ti2_2 1k
rti2_3 ti2_3_q ti2_3 1k
rti2_4 ti2_4_q ti2_4 1k
rtq2_0 tq2_0_q tq2_0 1k
rtq2_1 tq2_1_q tq2_1 1k
rtq2_2 tq2_2_q tq2_2 1k
rtq2_3 tq2_3_q tq2_3 1k
rtq2_4 tq2_4_q tq2_4 1k
rs0 s0_q s0 1k
rs1 s1_q s1 1k
rs2 s2_q s2 1k
rs3 s3_q s3 1k
rs4 s4_q s4 1k
rswap swap_q swap 1k
cdec0 dec0 0 2f
cdec1 dec1 0 2f
cdec2 dec2 0 2f
cdec3 dec3 0 2f

* averagers precharged to mid-supply
* The untrimmed outputs lie within 3% of 50%, and the tap sits at half the string at the 50% code.
.ic v(xmi.xrco.mid)={vdd/2} v(xmi.avg_out)={vdd/2} v(xmi.xrct.mid)={vdd/2} v(xmi.avg_tap)={vdd/2}
.ic v(xmq.xrco.mid)={vdd/2} v(xmq.avg_out)={vdd/2} v(xmq.xrct.mid)={vdd/2} v(xmq.avg_tap)={vdd/2}
.ic v(xmi2.xrco.mid)={vdd/2} v(xmi2.avg_out)={vdd/2} v(xmi2.xrct.mid)={vdd/2} v(xmi2.avg_tap)={vdd/2}
.ic v(xmq2.xrco.mid)={vdd/2} v(xmq2.avg_out)={vdd/2} v(xmq2.xrct.mid)={vdd/2} v(xmq2.avg_tap)={vdd/2}

* KLU reads the same codes and duties as the default solver, 5 to 9% sooner
.option method=trap klu
.control
* d_cosim would lower trtol to 1 for the whole deck, and no behavioural oscillator integrates phase here
set xtrtol=7
shell iverilog -g2012 -s bq_duty_cosim -o duty.vvp $ROOT/behav/bq_duty_cosim.sv $ROOT/rtl/bq_duty.sv

* The search takes ten decisions eight reference cycles apart from the second reference edge, so the last
* one comes at 648 ns. A code change reaches the output's duty with an overshoot that decays at some 6 ns, so
* the trimmed outputs are read over eight cycles from 30 ns and again from 36 ns after it, which ends by 689 ns.
* At 16.2 ps largest steps the averagers' settle moves carried up to 0.02% of vdd of step noise, so the step
* stays at 10.8 ps, 25 steps a VCO cycle.
save v(vdd) v(ref) v(strobe) v(done) v(fail) v(busy) v(swap) v(dec0) v(dec1) v(dec2) v(dec3)
save v(clk_i) v(clk_q) v(clk_i2) v(clk_q2) v(s0) v(s1) v(s2) v(s3) v(s4)
save v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4)
save v(ti2_0) v(ti2_1) v(ti2_2) v(ti2_3) v(ti2_4) v(tq2_0) v(tq2_1) v(tq2_2) v(tq2_3) v(tq2_4)
save v(xmi.avg_out) v(xmi.avg_tap) v(xmq.avg_out) v(xmq.avg_tap)
save v(xmi2.avg_out) v(xmi2.avg_tap) v(xmq2.avg_out) v(xmq2.avg_tap)
shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
tran 10.8p 690n 0 10.8p
set filetype=binary
write duty.raw
set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
let points = length(time)
let ms_per_point = 1000 * $seconds / points

let supply = v(vdd)[0]
let vh = supply / 2
let last = length(time) - 1
set meas_ok = 1

* decisions, one at each toggle of strobe
* Round the count, since the mean times the length can land just below a whole number and then fail the test
* for ten decisions below.
let toggled = v(strobe) gt vh
let decisions = floor(mean(abs(toggled[1,last] - toggled[0,last - 1])) * last + 0.5)
let stamps = vector(decisions + 1)
let d = 0
while d lt decisions
  let edge = d + 1
  let ts = -1
  meas tran ts when v(strobe)=$&vh cross=$&edge
  if ts lt 0
    set meas_ok = 0
  end
  let stamps[$&d] = ts
  let d = d + 1
end

* settling of the averagers before each decision
* The logic decides on the comparison of two reference edges earlier, six cycles after the last code change.
* The averagers' difference is averaged over four whole output periods ending just before that edge, and
* again ending just before the deciding one, when nothing has changed in between, so any move is settling
* still under way. Whole periods cancel the 1.84 GHz ripple, which alone moves an instantaneous reading by
* up to 0.09%, and the windows hold no reference edge and lag the averager by only 1 ns.
let period = 1 / 1.84e9
let window = 4 * period
* bq_duty's first decision comes on reference cycle 9, then one every SETTLE = 8 cycles
let firstcycle = 9
let settle = 8
let unsettled = 0
let misplaced = 0
let worst = 0
let d = 0
while d lt decisions
  let cycle = floor(stamps[$&d] / 8n)
  if cycle ne firstcycle + settle * d
    let misplaced = misplaced + 1
  end
  let tdecide = cycle * 8n
  let tcompare = tdecide - 16n
  let tcompare_from = tcompare - window
  let tdecide_from = tdecide - window
  foreach channel xmi xmq xmi2 xmq2
    let ao = -1
    let at = -1
    let bo = -1
    let bt = -1
    meas tran ao avg v({$channel}.avg_out) from=$&tcompare_from to=$&tcompare
    meas tran at avg v({$channel}.avg_tap) from=$&tcompare_from to=$&tcompare
    meas tran bo avg v({$channel}.avg_out) from=$&tdecide_from to=$&tdecide
    meas tran bt avg v({$channel}.avg_tap) from=$&tdecide_from to=$&tdecide
    if ao lt 0 | at lt 0 | bo lt 0 | bt lt 0
      set meas_ok = 0
    end
    let move = 100 * abs(bo - bt - ao + at) / supply
    echo decision $&d at $&tdecide on $channel: averagers moved $&move % after the comparison
    if move gt worst
      let worst = move
    end
    if move gt 0.05
      let unsettled = unsettled + 1
    end
  end
  let d = d + 1
end

* untrimmed outputs, at code 16 until the first decision at 72 ns, and trimmed ones after the last
let tdone = 0
if decisions gt 0
  let tdone = stamps[decisions - 1]
end
let twindow = vector(3)
let twindow[0] = 60n
let twindow[1] = tdone + 30n
let twindow[2] = tdone + 36n
foreach out clk_i clk_q clk_i2 clk_q2
  let w = 0
  while w lt 3
    let from = twindow[$&w]
    let ta = -1
    let tb = -1
    meas tran ta when v($out)=$&vh rise=1 td=$&from
    meas tran tb when v($out)=$&vh rise=9 td=$&from
    if ta lt 0 | tb le ta
      set meas_ok = 0
    end
    let high = 0
    let j = 1
    while j le 8
      let tr = -1
      let tf = -1
      meas tran tr when v($out)=$&vh rise=$&j td=$&from
      meas tran tf when v($out)=$&vh fall=1 td=$&tr
      if tr lt 0 | tf le tr
        set meas_ok = 0
      end
      let high = high + tf - tr
      let j = j + 1
    end
    let duty_{$out}_{$&w} = 100 * high / (tb - ta)
    let w = w + 1
  end
end

* trimmed outputs that still move
let moving = (abs(duty_clk_i_2 - duty_clk_i_1) gt 0.05) + (abs(duty_clk_q_2 - duty_clk_q_1) gt 0.05)
let moving = moving + (abs(duty_clk_i2_2 - duty_clk_i2_1) gt 0.05) + (abs(duty_clk_q2_2 - duty_clk_q2_1) gt 0.05)

* final codes and flags
foreach out ti tq ti2_ tq2_
  let code_{$out} = 0
  let weight = 1
  let b = 0
  while b lt 5
    let bit = v({$out}{$&b})[last] gt vh
    let code_{$out} = code_{$out} + bit * weight
    let weight = 2 * weight
    let b = b + 1
  end
end
let finished = v(done)[last] gt vh
let failed = v(fail)[last] gt vh

* figures only when the search ended right, every decision met a settled average and the outputs stand still
if $meas_ok = 1 & decisions = 10 & misplaced = 0 & finished = 1 & failed = 0 & unsettled = 0 & moving = 0
  echo untrimmed_pct = $&duty_clk_i_0
  echo untrimmed_pct = $&duty_clk_q_0
  echo untrimmed_pct = $&duty_clk_i2_0
  echo untrimmed_pct = $&duty_clk_q2_0
  echo trimmed_pct = $&duty_clk_i_2
  echo trimmed_pct = $&duty_clk_q_2
  echo trimmed_pct = $&duty_clk_i2_2
  echo trimmed_pct = $&duty_clk_q2_2
else
  echo duty bench: no trimmed figure: edges found $meas_ok, decisions $&decisions, off the 8-cycle grid $&misplaced, done $&finished, fail $&failed, unsettled $&unsettled, moving $&moving
  echo duty bench: untrimmed $&duty_clk_i_0 $&duty_clk_q_0 $&duty_clk_i2_0 $&duty_clk_q2_0 % (not judged)
  echo duty bench: trimmed $&duty_clk_i_2 $&duty_clk_q_2 $&duty_clk_i2_2 $&duty_clk_q2_2 % (not judged)
end
echo trim_code = $&code_ti
echo trim_code = $&code_tq
echo trim_code = $&code_ti2_
echo trim_code = $&code_tq2_
echo decisions = $&decisions
echo unsettled_decisions = $&unsettled
echo settle_pct = $&worst
echo points = $&points
echo ms_per_point = $&ms_per_point
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
