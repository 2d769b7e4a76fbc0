* bq_vco band codes, tuning range, gain and gain flatness over the corner's vtune window

* vtune is vdd/2 + side * (vdd/2 - 0.3) + dv, so side = -1 and 1 are the window's ends at any supply
.param b0v=0 b1v=0 b2v=0 side=0 dv=0

vsup vdd 0 {vdd}
vmvco vdd vdd_vco 0
xvco vdd_vco 0 outp outn vtune b0 b1 b2 ib bq_vco
xcoil outp outn 0 bq_coil

* next stage; the latch ring starts from its balanced DC point, so a 100 ps kick on ip sets its phase
xdiv2 vdd 0 outp outn ip in qp qn idiv2 bq_div2
ikick 0 ip pulse(0 100u 20p 10p 10p 100p 1)

* bias, other outputs into consumer diodes
xbias vdd 0 vdd icp ibias idiv2 immd iobi iobq iobi2 iobq2 bq_bias
vmib ib ibias 0
xlcp icp icp vdd vdd sg13_lv_pmos w=2u l=1u
xlmmd immd immd 0 0 sg13_lv_nmos w=4u l=0.5u
xlobi iobi iobi 0 0 sg13_lv_nmos w=4u l=0.5u
xlobq iobq iobq 0 0 sg13_lv_nmos w=4u l=0.5u
xlobi2 iobi2 iobi2 0 0 sg13_lv_nmos w=4u l=0.5u
xlobq2 iobq2 iobq2 0 0 sg13_lv_nmos w=4u l=0.5u

vtune vtune 0 {vdd / 2 + side * (vdd / 2 - 0.3) + dv}
vb0 b0 0 {b0v*vdd}
vb1 b1 0 {b1v*vdd}
vb2 b2 0 {b2v*vdd}

* Kick from near the running state: the tail node and the output common mode otherwise take
* about 4 ns to fall from their rest values, which would pull the measured frequency.
.ic v(outp)=0.43 v(outn)=0.39 v(xvco.top)=0.83
.option method=trap

.control
* f_k<k>_lo_ghz is at vtune 0.3 V and f_k<k>_hi_ghz at vdd - 0.3 V. Kvco is negative, so _lo is
* the higher frequency of a code.
let flo = vector(8)
let fhi = vector(8)
set meas_ok = 1
set spent = 0
set points = 0

* Band ends: 3 cycles from 2 ns, by zero crossings of the differential output. From the .ic the frequency
* is within 3 MHz of its value at 4 ns by then, against code steps of 46 to 67 MHz.
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4 * $b2 + 2 * $b1 + $b0
      set k = "$&code"
      alterparam b0v = $b0
      alterparam b1v = $b1
      alterparam b2v = $b2
      foreach end -1 1
        alterparam side = $end
        alterparam dv = 0
        reset
        shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
        tran 5p 3.5n 0 5p
        set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
        let spent = $spent + $seconds
        let points = $points + length(time)
        set spent = "$&spent"
        set points = "$&points"
        let diff = v(outp) - v(outn)
        let t1 = -1
        let t2 = -1
        meas tran t1 when diff=0 rise=1 td=2n
        meas tran t2 when diff=0 rise=4 td=2n
        if t1 < 0 | t2 <= t1
          set meas_ok = 0
        end
        let freq = 3 / (t2 - t1) / 1e9
        if $end < 0
          let flo[$k] = freq
          echo f_k{$k}_lo_ghz = $&freq
        else
          let fhi[$k] = freq
          echo f_k{$k}_hi_ghz = $&freq
        end
        destroy all
      end
    end
  end
end

* the code that holds 3.6 GHz, with its centre nearest the carrier when two do. Should no code
* hold it, as in a bank with a gap, the code with the nearest centre stands in.
let pick = -1
let nearest = 1
let pickany = -1
let nearestany = 1
foreach k 0 1 2 3 4 5 6 7
  let away = abs((flo[$k] + fhi[$k]) / 2 - 3.6)
  if flo[$k] >= 3.6 & fhi[$k] <= 3.6 & away < nearest
    let pick = $k
    let nearest = away
  end
  if away < nearestany
    let pickany = $k
    let nearestany = away
  end
end
if pick < 0
  echo vco bench: no code holds 3.6 GHz
  let pick = pickany
end
echo carrier_code = $&pick
let bit2 = floor(pick / 4)
let bit1 = floor((pick - 4 * bit2) / 2)
let bit0 = pick - 4 * bit2 - 2 * bit1
alterparam b0v = $&bit0
alterparam b1v = $&bit1
alterparam b2v = $&bit2

* mid-window +-0.3 V in 0.1 V steps at that code; at slow the outer points lie 30 mV outside
* the window, so that the slopes centred on mid +-0.25 V span 0.1 V like the others
* The gain still creeps by about 1 MHz/V a ns after start-up, so these runs wait longer and
* measure 6 cycles from 4.5 ns.
let fstep = vector(7)
let vstep = vector(7)
let core_ma = vector(1)
let swing_v = vector(1)
let index = 0
foreach offset -0.3 -0.2 -0.1 0 0.1 0.2 0.3
  alterparam side = 0
  alterparam dv = $offset
  reset
  shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
  tran 5p 6.7n 0 5p
  set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
  let spent = $spent + $seconds
  let points = $points + length(time)
  set spent = "$&spent"
  set points = "$&points"
  let diff = v(outp) - v(outn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when diff=0 rise=1 td=4.5n
  meas tran t2 when diff=0 rise=7 td=4.5n
  if t1 < 0 | t2 <= t1
    set meas_ok = 0
  end
  meas tran vnow avg v(vtune) from=t1 to=t2
  set j = "$&index"
  let fstep[$j] = 6 / (t2 - t1)
  let vstep[$j] = vnow
  if index = 3
    meas tran iall avg i(vmvco) from=t1 to=t2
    meas tran iref avg i(vmib) from=t1 to=t2
    meas tran dmax max diff from=t1 to=t2
    meas tran dmin min diff from=t1 to=t2
    let core_ma[0] = (iall - iref) * 1e3
    let swing_v[0] = (dmax - dmin) / 2
  end
  let index = index + 1
  destroy all
end

* local gain centred on mid +-0.05, +-0.15 and +-0.25 V against the gain over mid +-0.1 V
let slope = vector(6)
foreach i 0 1 2 3 4 5
  let next = $i + 1
  let local = (fstep[next] - fstep[$i]) / (vstep[next] - vstep[$i]) / 1e6
  let slope[$i] = local
  echo kvco_local_{$i}_mhz_per_v = $&local
end
let kvco_mhz_per_v = (fstep[4] - fstep[2]) / (vstep[4] - vstep[2]) / 1e6
let kvco_flatness_pct = 100 * vecmax(abs(slope / kvco_mhz_per_v - 1))

* overlap of codes k and k+1 in steps: the top of k+1 (at 0.3 V) less the bottom of k (at
* vdd - 0.3 V), over the distance between the two codes' mid-points; below zero is a gap
let centre = (flo + fhi) / 2
let overlap = vector(7)
let step = vector(7)
foreach k 0 1 2 3 4 5 6
  let next = $k + 1
  let step[$k] = centre[$k] - centre[next]
  let overlap[$k] = (flo[next] - fhi[$k]) / step[$k]
end
let fmin_ghz = vecmin(fhi)
let fmax_ghz = vecmax(flo)
let overlap_steps = vecmin(overlap)
let step_mhz = mean(step) * 1e3
let ms_per_point = 1000 * $spent / $points

* figures only when every crossing was found, so that a lost one fails its rows
if $meas_ok = 1
  echo fmin_ghz = $&fmin_ghz
  echo fmax_ghz = $&fmax_ghz
  echo overlap_steps = $&overlap_steps
  echo step_mhz = $&step_mhz
  echo kvco_mhz_per_v = $&kvco_mhz_per_v
  echo kvco_flatness_pct = $&kvco_flatness_pct
  echo core_ma = $&core_ma
  echo swing_v = $&swing_v
else
  echo vco bench: a zero crossing was not found
end
echo ms_per_point = $&ms_per_point
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
