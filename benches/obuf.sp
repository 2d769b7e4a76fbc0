* bq_obuf driven by bq_div2 at 1.84 GHz, duty against trim code, edges and current

.param code=16
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16)}
.param tclk={1/3.68g}

vsup vdd 0 {vdd}

* 3.68 GHz clock, VCO-like levels around vdd/2, through 110 ohm
vckp ckp_src 0 pulse({vdd/2-0.3} {vdd/2+0.3} 0 40p 40p {tclk/2-40p} {tclk})
vckn ckn_src 0 pulse({vdd/2+0.3} {vdd/2-0.3} 0 40p 40p {tclk/2-40p} {tclk})
xrsp ckp_src ckp 0 rppd w=2u l=0.7u
xrsn ckn_src ckn 0 rppd w=2u l=0.7u

* bias, with consumer diodes on the outputs that feed no block here
xbias vdd 0 vdd icp ivco idiv2 immd iobi iobq iobi2 iobq2 bq_bias
xlcp icp icp vdd vdd sg13_lv_pmos w=2u l=1u
xlvco ivco ivco vdd vdd sg13_lv_pmos w=10u l=0.5u

* divider, with a copy of the MMD input stage on I as bq_div2 has on Q
xdiv2 vdd 0 ckp ckn ip in qp qn idiv2 bq_div2
xmmdb immd immd 0 0 sg13_lv_nmos w=1u l=0.5u
xmmdt mt immd 0 0 sg13_lv_nmos w=12u l=0.5u ng=2
xmmdp mn ip mt 0 sg13_lv_nmos w=4u l=0.13u ng=2
xmmdn mp in mt 0 sg13_lv_nmos w=4u l=0.13u ng=2
xmmdrp vdd mp 0 rppd w=1u l=6.4u
xmmdrn vdd mn 0 rppd w=1u l=6.4u
xmmdcp mp 0 cap_cmim w=4u l=4u
xmmdcn mn 0 cap_cmim w=4u l=4u

* buffers, I trimmed by code, the others held at code 16, all enabled
* The second pair hangs on the same divider outputs, as in bq_pll.
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
vt4 t4 0 {vdd*b4}
vmeas vdd vdd_i 0
xobi vdd_i 0 ip in t0 t1 t2 t3 t4 iobi vdd clk_i bq_obuf
xobq vdd 0 qp qn 0 0 0 0 vdd iobq vdd clk_q bq_obuf
xobi2 vdd 0 ip in 0 0 0 0 vdd iobi2 vdd clk_i2 bq_obuf
xobq2 vdd 0 qp qn 0 0 0 0 vdd iobq2 vdd clk_q2 bq_obuf
xload_i clk_i 0 cap_cmim w=11.5u l=11.5u
xload_q clk_q 0 cap_cmim w=11.5u l=11.5u
xload_i2 clk_i2 0 cap_cmim w=11.5u l=11.5u
xload_q2 clk_q2 0 cap_cmim w=11.5u l=11.5u

.option method=trap
.control
* duty over five output cycles after 5 ns of settling, at 100 steps a cycle
* 67 steps a cycle moved the current by 0.008 mA, most of the tenth of its margin, so the step stays at 5.4 ps.
foreach k 16 0 31
  alterparam code = $k
  reset
  tran 5.4p 8.6n 0 5.4p
  let vh = 0.5 * v(vdd)[0]
  meas tran ta when v(clk_i)=$&vh rise=1 td=5n
  meas tran tb when v(clk_i)=$&vh rise=6 td=5n
  let high = 0
  let j = 1
  while j <= 5
    meas tran tr when v(clk_i)=$&vh rise=$&j td=5n
    meas tran tf when v(clk_i)=$&vh fall=1 td=$&tr
    let high = high + tf - tr
    let j = j + 1
  end
  let duty = 100 * high / (tb - ta)
  set duty_$k = $&duty

  if $k = 16
    * 20-80% edges, supply current and the Q side, at the middle code
    let v20 = 0.4 * vh
    let v80 = 1.6 * vh
    let rsum = 0
    let fsum = 0
    let j = 1
    while j <= 5
      meas tran r20 when v(clk_i)=$&v20 rise=$&j td=5n
      meas tran r80 when v(clk_i)=$&v80 rise=1 td=$&r20
      meas tran f80 when v(clk_i)=$&v80 fall=$&j td=5n
      meas tran f20 when v(clk_i)=$&v20 fall=1 td=$&f80
      let rsum = rsum + r80 - r20
      let fsum = fsum + f20 - f80
      let j = j + 1
    end
    let rise_ps = rsum / 5 * 1e12
    let fall_ps = fsum / 5 * 1e12
    meas tran iavg avg i(vmeas) from=$&ta to=$&tb
    let idd_ma = iavg * 1e3
    let out_freq_ghz = 5e-9 / (tb - ta)
    meas tran qa when v(clk_q)=$&vh rise=1 td=5n
    meas tran qb when v(clk_q)=$&vh rise=6 td=5n
    let qhigh = 0
    let j = 1
    while j <= 5
      meas tran qr when v(clk_q)=$&vh rise=$&j td=5n
      meas tran qf when v(clk_q)=$&vh fall=1 td=$&qr
      let qhigh = qhigh + qf - qr
      let j = j + 1
    end
    let duty_q_mid_pct = 100 * qhigh / (qb - qa)
    meas tran inpp pp v(ip) from=$&ta to=$&tb
    meas tran inmax max v(ip) from=$&ta to=$&tb
    let in_swing_mv = inpp * 1e3
    echo rise_ps = $&rise_ps
    echo fall_ps = $&fall_ps
    echo idd_ma = $&idd_ma
    echo duty_q_mid_pct = $&duty_q_mid_pct
    echo out_freq_ghz = $&out_freq_ghz
    echo in_swing_mv = $&in_swing_mv
    echo in_high_v = $&inmax
  end
end

let step_pct = ($duty_31 - $duty_0) / 31
echo duty_mid_pct = $duty_16
echo duty_low_pct = $duty_0
echo duty_high_pct = $duty_31
echo step_pct = $&step_pct
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
