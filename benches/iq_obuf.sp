* bq_obuf at trim code 16, driven by bq_div2 with its four buffers at 1.84 GHz into 200 fF: untrimmed duty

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

* references, 20 uA each as bq_bias gives them
iref_div2 vdd idiv2 20u
iref_mmd vdd immd 20u
iref_obi vdd iobi 20u
iref_obq vdd iobq 20u
iref_obi2 vdd iobi2 20u
iref_obq2 vdd iobq2 20u

* divider
* The latch ring starts from its balanced DC point, so a 100 ps kick on ip sets its phase.
xdiv2 vdd 0 ckp ckn ip in qp qn idiv2 bq_div2
ikick 0 ip pulse(0 100u 20p 10p 10p 100p 1)

* MMD input stage on I, as bq_mmd's clock buffer with its wire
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

* the buffer under test (xobi) and the other three, at trim code 16, into the link's 200 fF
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
* The bias mirrors and the AC-coupled gates move the duty for some 8 ns after the kick, so the measure
* takes four output cycles from 10 ns, at 25 steps a VCO cycle.
shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
tran 10.8p 13n 0 10.8p
set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
let ms_per_point = 1000 * $seconds / length(time)

let vh = 0.5 * v(vdd)[0]
set meas_ok = 1
let ta = -1
let tb = -1
meas tran ta when v(clk_i)=$&vh rise=1 td=10n
meas tran tb when v(clk_i)=$&vh rise=5 td=10n
if ta < 0 | tb <= ta
  set meas_ok = 0
end
let high = 0
let j = 1
while j <= 4
  let tr = -1
  let tf = -1
  meas tran tr when v(clk_i)=$&vh rise=$&j td=10n
  meas tran tf when v(clk_i)=$&vh fall=1 td=$&tr
  if tr < 0 | tf <= tr
    set meas_ok = 0
  end
  let high = high + tf - tr
  let j = j + 1
end
let duty = 100 * high / (tb - ta)
let out_freq_ghz = 4e-9 / (tb - ta)

if $meas_ok = 1
  echo duty_mid_pct = $&duty
  echo out_freq_ghz = $&out_freq_ghz
else
  echo obuf bench: an output edge was not found
end
echo ms_per_point = $&ms_per_point
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
