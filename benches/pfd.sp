* bq_pfd into bq_cp at five phase offsets, with narrow input pulses and a frequency-detection case
.param off=0 narrow=0
.param hi={vdd * narrow}

vdd vdd 0 {vdd}
xbias vdd 0 vdd ibcp ibvco ibd2 ibmmd ibobi ibobq ibobi2 ibobq2 bq_bias

* inputs of the other bias consumers, as drawn
xlvco ibvco ibvco vdd vdd sg13_lv_pmos w=14u l=0.3u ng=2
xrd2 ibd2 nd2 0 rppd w=0.5u l=14u
xld2 nd2 nd2 0 0 sg13_lv_nmos w=1u l=0.5u
xrmmd ibmmd nmmd 0 rppd w=0.5u l=14u
xlmmd nmmd nmmd 0 0 sg13_lv_nmos w=1u l=0.5u
xlobi ibobi ibobi 0 0 sg13_lv_nmos w=5u l=1u
xlobq ibobq ibobq 0 0 sg13_lv_nmos w=5u l=1u
xlobi2 ibobi2 ibobi2 0 0 sg13_lv_nmos w=5u l=1u
xlobq2 ibobq2 ibobq2 0 0 sg13_lv_nmos w=5u l=1u

* reference through 50 ohm, divider edge from a CMOS driver standing in for the MMD output
vref refs refn pulse(0 {vdd - hi} 6n 100p 100p 3.9n 8n)
rref refs ref 50
vdiv divs divn pulse(0 {vdd - hi} {6n + off} 100p 100p 3.9n 8n)
rdiv divs divi 50

* Edges of the narrow run, held at zero in the sweep. A 2.2 ns divider pulse leads a 4 ns reference by 1.5,
* 2.5 and 3.5 ns, a 2.2 ns reference leads by as much, and then two divider edges, the second 0.3 ns wide,
* fall in one reference period.
vrefn refn 0 pwl(0 0 6n 0 6.1n {hi} 10n {hi} 10.1n 0 14n 0 14.1n {hi} 18n {hi} 18.1n 0 22n 0 22.1n {hi}
+ 26n {hi} 26.1n 0 30n 0 30.1n {hi} 32.2n {hi} 32.3n 0 38n 0 38.1n {hi} 40.2n {hi} 40.3n 0
+ 46n 0 46.1n {hi} 48.2n {hi} 48.3n 0 62n 0 62.1n {hi})
vdivn divn 0 pwl(0 0 4.5n 0 4.6n {hi} 6.7n {hi} 6.8n 0 11.5n 0 11.6n {hi} 13.7n {hi} 13.8n 0
+ 18.5n 0 18.6n {hi} 20.7n {hi} 20.8n 0 31.5n 0 31.6n {hi} 35.5n {hi} 35.6n 0 40.5n 0 40.6n {hi}
+ 44.5n {hi} 44.6n 0 49.5n 0 49.6n {hi} 53.5n {hi} 53.6n 0 54.5n 0 54.6n {hi} 56.7n {hi} 56.8n 0
+ 58.5n 0 58.6n {hi} 58.8n {hi} 58.9n 0)
xd1n divb divi 0 0 sg13_lv_nmos w=1u l=0.13u
xd1p divb divi vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2n div divb 0 0 sg13_lv_nmos w=1u l=0.13u
xd2p div divb vdd vdd sg13_lv_pmos w=2u l=0.13u
cw_mash div 0 5f

xpfd vdd 0 ref div up upb dn dnb bq_pfd

* pump at code 8, parked on mid until 3 ns, up pair on the sink as in bq_pll
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 {vdd}
vpre pre 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
xcp vdd 0 dn dnb up upb ibcp i0 i1 i2 i3 pre 0 0 out bq_cp
vmeas out lpfin 0
xlpf lpfin vtune 0 bq_lpf
xvar vtune 0 cap_cmim w=25u l=25u

.option method=trap
.control
set meas_ok = 1
set spent = 0
set points = 0

* Steps of up to 20 ps read the pulse widths within 3 ps and the dead-zone error within 0.1 ps of
* 5 ps steps, at a quarter of the points.
set names = ( m1000 m100 0 p100 p1000 )
set zero = ( 0 0 1 0 0 )
foreach o -1n -0.1n 0 0.1n 1n
  set name = $names[1]
  set atzero = $zero[1]
  shift names
  shift zero
  alterparam off = $o
  reset
  * ngspice has no wall clock, so python3 times each run through the shell
  shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
  tran 5p 21n 0 20p
  set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
  let spent = $spent + $seconds
  let points = $points + length(time)
  set spent = "$&spent"
  set points = "$&points"
  let half = v(vdd)[0] / 2
  set half = "$&half"

  * a failed meas keeps the value set here
  let tref = -1
  let tdiv = -1
  let wup = -1
  let wdn = -1
  meas tran tref when v(ref)=$half rise=2
  meas tran tdiv when v(div)=$half rise=2
  meas tran wup trig v(up) val=$half rise=2 targ v(up) val=$half fall=2
  meas tran wdn trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2
  meas tran q integ i(vmeas) from=12n to=20n
  if tref < 0 | tdiv < 0 | wup < 0 | wdn < 0
    set meas_ok = 0
  end
  let wup_ps = wup * 1e12
  let wdn_ps = wdn * 1e12
  let x = (tdiv - tref) * 1e12
  let err = wup_ps - wdn_ps - x
  set err_$name = "$&err"
  set x_$name = "$&x"
  set q_$name = "$&q"
  echo up_{$name}_ps = $&wup_ps
  echo dn_{$name}_ps = $&wdn_ps
  if $atzero = 1
    let reset_ps = min(wup_ps, wdn_ps)
    echo reset_ps = $&reset_ps
    meas tran tupr when v(up)=$half rise=2
    meas tran tupbf when v(upb)=$half fall=2
    meas tran tupf when v(up)=$half fall=2
    meas tran tupbr when v(upb)=$half rise=2
    meas tran tdnr when v(dn)=$half rise=2
    meas tran tdnbf when v(dnb)=$half fall=2
    meas tran tdnf when v(dn)=$half fall=2
    meas tran tdnbr when v(dnb)=$half rise=2
    let sk = vector(4)
    let sk[0] = tupbf - tupr
    let sk[1] = tupbr - tupf
    let sk[2] = tdnbf - tdnr
    let sk[3] = tdnbr - tdnf
    let skew_ps = 1e12 * vecmax(abs(sk))
    echo skew_ps = $&skew_ps
  end
end

* width difference against the offset at the pins, taken from the zero point
let e = vector(5)
let e[0] = $err_m1000 - $err_0
let e[1] = $err_m100 - $err_0
let e[2] = 0
let e[3] = $err_p100 - $err_0
let e[4] = $err_p1000 - $err_0
let lin_err_ps = vecmax(abs(e))
echo offset_ps = $err_0
echo lin_err_ps = $&lin_err_ps

* pump charge a cycle against offset, gain from the +-1 ns points
let icp = -($q_p1000 - $q_m1000) / (($x_p1000 - $x_m1000) * 1e-12)
let t1 = -($q_p100 - $q_0) / icp - ($x_p100 - $x_0) * 1e-12
let t2 = -($q_m100 - $q_0) / icp - ($x_m100 - $x_0) * 1e-12
let qlin_err_ps = 1e12 * max(abs(t1), abs(t2))
let gain_ua = icp * 1e6
echo gain_ua = $&gain_ua
echo qlin_err_ps = $&qlin_err_ps

* narrow run, each case measured after its own start
alterparam off = 0
alterparam narrow = 1
reset
shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
tran 5p 64n 0 20p
set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
let spent = $spent + $seconds
let points = $points + length(time)
set spent = "$&spent"
set points = "$&points"
set names = ( d15 d25 d35 r15 r25 r35 )
let narrow_err_ps = 0
foreach start 4n 11n 18n 29n 37n 45n
  set name = $names[1]
  shift names
  let tref = -1
  let tdiv = -1
  let wup = -1
  let wdn = -1
  meas tran tref when v(ref)=$half rise=1 td=$start
  meas tran tdiv when v(div)=$half rise=1 td=$start
  meas tran wup trig v(up) val=$half rise=1 td=$start targ v(up) val=$half fall=1 td=$start
  meas tran wdn trig v(dn) val=$half rise=1 td=$start targ v(dn) val=$half fall=1 td=$start
  if tref < 0 | tdiv < 0 | wup < 0 | wdn < 0
    set meas_ok = 0
  end
  let err = 1e12 * (wdn - wup - (tref - tdiv))
  echo narrow_{$name}_err_ps = $&err
  let narrow_err_ps = max(narrow_err_ps, abs(err))
end
echo narrow_err_ps = $&narrow_err_ps

* dn holds through the second divider edge, and the reference edge resets both
let dn_low = -9
let up_after = -9
let dn_after = -9
meas tran dn_low min v(dn) from=55n to=61.9n
meas tran up_after find v(up) at=63n
meas tran dn_after find v(dn) at=63n
if dn_low < -1 | up_after < -1 | dn_after < -1
  set meas_ok = 0
end
if dn_low > $half & up_after < $half & dn_after < $half
  echo freq_ok = 1
else
  echo freq_ok = 0
end
let ms_per_point = 1000 * $spent / $points
echo ms_per_point = $&ms_per_point
echo meas_ok = $meas_ok
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
