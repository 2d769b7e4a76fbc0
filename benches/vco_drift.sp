* bq_vco drift from -40 to 125 C at a held code and mid-window, and the vtune that takes it up

.param b0v=1 b1v=1 b2v=0 dv=0

vsup vdd 0 {vdd}
xvco vdd 0 outp outn vtune b0 b1 b2 ib bq_vco
xcoil outp outn 0 bq_coil

* next stage, with its kick
xdiv2 vdd 0 outp outn ip in qp qn idiv2 bq_div2
ikick 0 ip pulse(0 100u 20p 10p 10p 100p 1)

* bias, other outputs into consumer diodes
xbias vdd 0 vdd icp ib idiv2 immd iobi iobq iobi2 iobq2 bq_bias
xlcp icp icp vdd vdd sg13_lv_pmos w=2u l=1u
xlmmd immd immd 0 0 sg13_lv_nmos w=4u l=0.5u
xlobi iobi iobi 0 0 sg13_lv_nmos w=4u l=0.5u
xlobq iobq iobq 0 0 sg13_lv_nmos w=4u l=0.5u
xlobi2 iobi2 iobi2 0 0 sg13_lv_nmos w=4u l=0.5u
xlobq2 iobq2 iobq2 0 0 sg13_lv_nmos w=4u l=0.5u

vtune vtune 0 {vdd / 2 + dv}
vb0 b0 0 {b0v*vdd}
vb1 b1 0 {b1v*vdd}
vb2 b2 0 {b2v*vdd}

.ic v(outp)=0.43 v(outn)=0.39 v(xvco.top)=0.83
.option method=trap

.control
set meas_ok = 1
set spent = 0
set points = 0

* codes 3 and 4 at mid-window and the corner's own temperature pick the code nearest 3.6 GHz
let fpick = vector(2)
let index = 0
foreach code 3 4
  set j = "$&index"
  if $code = 3
    alterparam b0v = 1
    alterparam b1v = 1
    alterparam b2v = 0
  else
    alterparam b0v = 0
    alterparam b1v = 0
    alterparam b2v = 1
  end
  reset
  shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
  tran 5p 3.7n 0 5p
  set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
  let spent = $spent + $seconds
  let points = $points + length(time)
  set spent = "$&spent"
  set points = "$&points"
  let diff = v(outp) - v(outn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when diff=0 rise=1 td=2n
  meas tran t2 when diff=0 rise=5 td=2n
  if t1 < 0 | t2 <= t1
    set meas_ok = 0
  end
  let fpick[$j] = 4 / (t2 - t1) / 1e9
  let index = index + 1
  destroy all
end
let codestep = fpick[0] - fpick[1]
let pick = 3 + floor((fpick[0] - 3.6) / codestep + 0.5)
if pick < 0
  let pick = 0
end
if pick > 7
  let pick = 7
end
echo carrier_code = $&pick
let bit2 = floor(pick / 4)
let bit1 = floor((pick - 4 * bit2) / 2)
let bit0 = pick - 4 * bit2 - 2 * bit1
alterparam b0v = $&bit0
alterparam b1v = $&bit1
alterparam b2v = $&bit2

* reset restores the corner's temperature, so the option follows it. Cold at mid-window, hot at mid
* and mid +-0.1 V for the vtune that brings the hot tank back to the cold frequency.
* 16 cycles are timed from 10 ns. The hot runs still creep up by some 0.3 MHz to 30 ns as the off
* bank plates settle, which reads the drift about 2 mV high at tt.
let fhot = vector(3)
let vhot = vector(3)
let fcold = vector(1)
let index = 0
foreach offset 0 -0.1 0 0.1
  alterparam dv = $offset
  reset
  if index = 0
    option temp = -40
  else
    option temp = 125
  end
  shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
  tran 5p 15n 0 5p
  set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
  let spent = $spent + $seconds
  let points = $points + length(time)
  set spent = "$&spent"
  set points = "$&points"
  let diff = v(outp) - v(outn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when diff=0 rise=1 td=10n
  meas tran t2 when diff=0 rise=17 td=10n
  if t1 < 0 | t2 <= t1
    set meas_ok = 0
  end
  meas tran vnow avg v(vtune) from=t1 to=t2
  let freq = 16 / (t2 - t1) / 1e9
  if index = 0
    let fcold[0] = freq
    echo f_cold_ghz = $&freq
  else
    let hotindex = index - 1
    set j = "$&hotindex"
    let fhot[$j] = freq
    let vhot[$j] = vnow
  end
  let index = index + 1
  destroy all
end
let fmid_hot = fhot[1]
echo f_hot_ghz = $&fmid_hot

* the hot vtune for the cold frequency, on the segment of the hot curve on that side of mid
let drift_mhz = (fhot[1] - fcold) * 1e3
let kvco_hot_mhz_per_v = (fhot[2] - fhot[0]) / (vhot[2] - vhot[0]) * 1e3
if fcold > fhot[1]
  let segment = (fhot[1] - fhot[0]) / (vhot[1] - vhot[0])
else
  let segment = (fhot[2] - fhot[1]) / (vhot[2] - vhot[1])
end
let drift_vtune_mv = abs((fcold - fhot[1]) / segment) * 1e3
let ms_per_point = 1000 * $spent / $points

if $meas_ok = 1
  echo drift_mhz = $&drift_mhz
  echo kvco_hot_mhz_per_v = $&kvco_hot_mhz_per_v
  echo drift_vtune_mv = $&drift_vtune_mv
else
  echo vco_drift bench: a zero crossing was not found
end
echo ms_per_point = $&ms_per_point
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
