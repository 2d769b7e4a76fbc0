* I/Q spacing and untrimmed duty of both forwarded pairs at 1.84 GHz

.param swing={0.42 + 0.67 * (vdd - 1.2)}

vsup vdd 0 {vdd}

* tank at 3.68 GHz
* A sine of the loaded tank's swing a side around its 0.4 V common mode. Transistor VCO runs near 3.68 GHz
* put the swing at 0.38, 0.42 and 0.46 V at slow, tt and fast, following the supply as the tail current
* does. A trapezoid would skew the divider by itself. The 10 ohm stands for the tank capacitance at the
* second harmonic, where the latches kick back.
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

* MMD input stage on I, as bq_mmd's clock buffer with its wire, of which bq_div2 has a copy on Q
* With the whole bq_mmd the operating point failed in 3 of 8 mismatch samples at tt, and only this
* stage loads ip and in.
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

* both pairs on, at trim code 16, into the link's 200 fF
xobi vdd 0 ip in 0 0 0 0 vdd iobi vdd clk_i bq_obuf
xobq vdd 0 qp qn 0 0 0 0 vdd iobq vdd clk_q bq_obuf
xobi2 vdd 0 ip in 0 0 0 0 vdd iobi2 vdd clk_i2 bq_obuf
xobq2 vdd 0 qp qn 0 0 0 0 vdd iobq2 vdd clk_q2 bq_obuf
xload_i clk_i 0 cap_cmim w=11.5u l=11.5u
xload_q clk_q 0 cap_cmim w=11.5u l=11.5u
xload_i2 clk_i2 0 cap_cmim w=11.5u l=11.5u
xload_q2 clk_q2 0 cap_cmim w=11.5u l=11.5u

.option method=trap
.control
* The bias mirrors and the AC-coupled gates of divider and buffers move the spacing by some 3 degrees over
* the first 5 ns, with a time constant near 2.5 ns, so the measure takes four output cycles from 10 ns.
* The spacing still creeps by some 0.01 degrees a ns there. 25 steps a VCO cycle read the spacing within
* 0.03 degrees and the duty within 0.02% of 50 steps.
shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
tran 10.8p 13n 0 10.8p
set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
let ms_per_point = 1000 * $seconds / length(time)

let vh = 0.5 * v(vdd)[0]
set meas_ok = 1

* spacing of pair 1 and pair 2
* It is taken between pulse centres, as the mean of the rising and the falling lag of Q behind I, because
* the duty trim moves the two edges of an output apart about their centre. The rising lag alone is printed
* beside it.
foreach pair 1 2
  if $pair = 1
    set ci = clk_i
    set cq = clk_q
  else
    set ci = clk_i2
    set cq = clk_q2
  end
  let ta = -1
  let tb = -1
  meas tran ta when v($ci)=$&vh rise=1 td=10n
  meas tran tb when v($ci)=$&vh rise=5 td=10n
  if ta < 0 | tb <= ta
    set meas_ok = 0
  end
  let lag_rise = 0
  let lag_fall = 0
  let j = 1
  while j <= 4
    let tir = -1
    let tqr = -1
    let tif = -1
    let tqf = -1
    meas tran tir when v($ci)=$&vh rise=$&j td=10n
    meas tran tqr when v($cq)=$&vh rise=1 td=$&tir
    meas tran tif when v($ci)=$&vh fall=1 td=$&tir
    meas tran tqf when v($cq)=$&vh fall=1 td=$&tif
    if tir < 0 | tqr <= tir | tif <= tir | tqf <= tif
      set meas_ok = 0
    end
    let lag_rise = lag_rise + tqr - tir
    let lag_fall = lag_fall + tqf - tif
    let j = j + 1
  end
  let spacing_{$pair} = 180 * (lag_rise + lag_fall) / (tb - ta)
  let rise_{$pair} = 360 * lag_rise / (tb - ta)
end

* spacing at the divider outputs, from the crossings of each pair
let ta = -1
let tb = -1
meas tran ta when v(ip)=v(in) rise=1 td=10n
meas tran tb when v(ip)=v(in) rise=5 td=10n
let lag = 0
let j = 1
while j <= 4
  let tir = -1
  let tqr = -1
  let tif = -1
  let tqf = -1
  meas tran tir when v(ip)=v(in) rise=$&j td=10n
  meas tran tqr when v(qp)=v(qn) rise=1 td=$&tir
  meas tran tif when v(ip)=v(in) fall=1 td=$&tir
  meas tran tqf when v(qp)=v(qn) fall=1 td=$&tif
  if tir < 0 | tqr <= tir | tif <= tir | tqf <= tif | ta < 0 | tb <= ta
    set meas_ok = 0
  end
  let lag = lag + tqr - tir + tqf - tif
  let j = j + 1
end
let div2_spacing = 180 * lag / (tb - ta)

* duty of the four outputs over the same four cycles
foreach out clk_i clk_q clk_i2 clk_q2
  let ta = -1
  let tb = -1
  meas tran ta when v($out)=$&vh rise=1 td=10n
  meas tran tb when v($out)=$&vh rise=5 td=10n
  if ta < 0 | tb <= ta
    set meas_ok = 0
  end
  let high = 0
  let j = 1
  while j <= 4
    let tr = -1
    let tf = -1
    meas tran tr when v($out)=$&vh rise=$&j td=10n
    meas tran tf when v($out)=$&vh fall=1 td=$&tr
    if tr < 0 | tf <= tr
      set meas_ok = 0
    end
    let high = high + tf - tr
    let j = j + 1
  end
  let duty_{$out} = 100 * high / (tb - ta)
end

* figures only when every edge was found, so that a lost one fails its rows
if $meas_ok = 1
  echo spacing_deg = $&spacing_1
  echo spacing_deg = $&spacing_2
  echo spacing_rise_deg = $&rise_1
  echo spacing_rise_deg = $&rise_2
  echo div2_spacing_deg = $&div2_spacing
  echo duty_pct = $&duty_clk_i
  echo duty_pct = $&duty_clk_q
  echo duty_pct = $&duty_clk_i2
  echo duty_pct = $&duty_clk_q2
else
  echo iq bench: an output edge was not found
end
echo ms_per_point = $&ms_per_point
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
