* bq_div2 alone at 3.68 GHz: I/Q spacing under four buffer inputs, the MMD input on I and its copy on Q

* copy=0 runs a variant of bq_div2 without its copy of the MMD input as well (make iq-mmd-copy)
.param copy=1
.csparam copy={copy}
.param swing={0.42 + 0.67 * (vdd - 1.2)}
.param fck=3.68g

vsup vdd 0 {vdd}

* tank at 3.68 GHz
* A sine of the loaded tank's swing a side around its 0.4 V common mode. Transistor VCO runs near 3.68 GHz
* put the swing at 0.38, 0.42 and 0.46 V at slow, tt and fast, following the supply as the tail current
* does. A trapezoid would skew the divider by itself. The 10 ohm stands for the tank capacitance at the
* second harmonic, where the latches kick back.
vckp ckp_src 0 sin(0.4 {swing} {fck} 0 0 0)
vckn ckn_src 0 sin(0.4 {swing} {fck} 0 0 180)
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

* four buffers at trim code 16, into the link's 200 fF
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
* The bias mirrors and the AC-coupled gates move the spacing for some 8 ns after the kick, so the measure
* takes four output cycles from 10 ns, at 25 steps a VCO cycle.
set runs = ( 0 )
if copy = 0
  set runs = ( 0 1 )
end
foreach run $runs
  if $run = 1
    * variant: the devices on td, dp and dn, which form the copy, leave bq_div2, and their wire stays
    shell python3 -c "t = open('cells.spice').read().replace(chr(10) + '+', ' ').splitlines(); s = [i for i, l in enumerate(t) if l.split()[:2] == ['.subckt', 'bq_div2']][0]; e = [i for i in range(s, len(t)) if t[i].lower().startswith('.ends')][0]; copy = lambda l: len(set(l.split()[1:]).intersection(['td', 'dp', 'dn'])) > 0; kept = [l for l in t[s + 1:e] if not copy(l)]; open('variant.spice', 'w').write(chr(10).join(t[:s + 1] + kept + t[e:]) + chr(10)); d = open('run.sp').read().split(chr(10) + '.control')[0].replace('.include cells.spice', '.include variant.spice'); open('variant.sp', 'w').write(d + chr(10) + '.end' + chr(10)); open('removed', 'w').write(str(e - s - 1 - len(kept)))"
    set removed = `cat removed`
    if $removed = 0
      echo div2 bench: the variant found no copy to remove
      quit 1
    end
    echo variant without the copy: $removed lines of bq_div2 removed
    source variant.sp
  end

  shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
  tran 10.8p 13n 0 10.8p
  set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
  let ms_per_point = 1000 * $seconds / length(time)

  * spacing from the crossings of each pair, the mean of the rising and the falling lag of Q behind I
  set meas_ok = 1
  let ta = -1
  let tb = -1
  meas tran ta when v(ip)=v(in) rise=1 td=10n
  meas tran tb when v(ip)=v(in) rise=5 td=10n
  if ta < 0 | tb <= ta
    set meas_ok = 0
  end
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
    if tir < 0 | tqr <= tir | tif <= tir | tqf <= tif
      set meas_ok = 0
    end
    let lag = lag + tqr - tir + tqf - tif
    let j = j + 1
  end
  let period = (tb - ta) / 4
  let spacing = 180 * lag / (tb - ta)
  let out_freq_ghz = 1e-9 / period
  meas tran swing_pp pp v(ip) from=$&ta to=$&tb
  let swing_mv = 1e3 * swing_pp

  if $meas_ok = 0
    echo div2 bench: an output crossing was not found
  else
    if $run = 0
      echo spacing_deg = $&spacing
      echo out_freq_ghz = $&out_freq_ghz
      echo swing_mv = $&swing_mv
      echo ms_per_point = $&ms_per_point
      set with_copy = "$&spacing"

      * top of the band plan, 3.82 GHz: the ring must still divide by two
      alterparam fck=3.82g
      reset
      tran 10.4p 8n 0 10.4p
      let top_a = -1
      let top_b = -1
      meas tran top_a when v(ip)=v(in) rise=1 td=4n
      meas tran top_b when v(ip)=v(in) rise=5 td=4n
      if top_a < 0 | top_b <= top_a
        echo div2 bench: no output edges at 3.82 GHz
      else
        let top_ratio = 3.82e9 * (top_b - top_a) / 4
        echo top_ratio = $&top_ratio
      end
      alterparam fck=3.68g
      reset
    else
      let skew_ps = (spacing - $with_copy) / 360 * period * 1e12
      echo spacing_nocopy_deg = $&spacing
      echo skew_nocopy_ps = $&skew_ps
    end
  end
end
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
