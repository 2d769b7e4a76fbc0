* bq_vco band codes, tuning range and gain

.param b0v=0 b1v=0 b2v=0 vt=0.3

vsup vdd 0 {vdd}
vmvco vdd vdd_vco 0
xvco vdd_vco 0 outp outn vtune b0 b1 b2 ib bq_vco
xcoil outp outn 0 bq_coil

* next stage; the latch ring starts from its balanced DC point, so a 100 ps kick on ip sets its phase
xdiv2 vdd 0 outp outn ip in qp qn idiv2 bq_div2
ikick 0 ip pulse(0 100u 20p 10p 10p 100p 1)

* bias, other outputs into consumer diodes
xbias vdd 0 vdd icp ibias idiv2 immd iobi iobq imon bq_bias
vmib ib ibias 0
xlcp icp icp vdd vdd sg13_lv_pmos w=2u l=1u
xlmmd immd immd 0 0 sg13_lv_nmos w=4u l=0.5u
xlobi iobi iobi 0 0 sg13_lv_nmos w=4u l=0.5u
xlobq iobq iobq 0 0 sg13_lv_nmos w=4u l=0.5u
xlmon imon imon 0 0 sg13_lv_nmos w=4u l=0.5u

vtune vtune 0 {vt}
vb0 b0 0 {b0v*vdd}
vb1 b1 0 {b1v*vdd}
vb2 b2 0 {b2v*vdd}

* Kick from near the running state: the tail node and the output common mode otherwise take
* about 4 ns to fall from their rest values, which would pull the measured frequency.
.ic v(outp)=0.43 v(outn)=0.39 v(xvco.top)=0.83
.option method=trap

.control
* f_k<k>_lo_ghz is at vtune 0.3 V and f_k<k>_hi_ghz at 0.9 V. Kvco is negative, so _lo is the
* higher frequency of a code.
let flo = vector(8)
let fhi = vector(8)
let fmid = vector(2)
let icore = vector(2)
let swing = vector(2)

* 16 cycles from 4 ns, by zero crossings of the differential output
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4 * $b2 + 2 * $b1 + $b0
      set k = "$&code"
      alterparam b0v = $b0
      alterparam b1v = $b1
      alterparam b2v = $b2
      foreach tune 0.3 0.9
        alterparam vt = $tune
        reset
        tran 5p 9.6n 0 5p
        let diff = v(outp) - v(outn)
        meas tran t1 when diff=0 rise=1 td=4n
        meas tran t2 when diff=0 rise=17 td=4n
        let freq = 16 / (t2 - t1) / 1e9
        if $tune < 0.6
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

* gain at mid-window, code 3, from 0.5 and 0.7 V
alterparam b0v = 1
alterparam b1v = 1
alterparam b2v = 0
let index = 0
foreach tune 0.5 0.7
  alterparam vt = $tune
  reset
  tran 5p 9.6n 0 5p
  let diff = v(outp) - v(outn)
  meas tran t1 when diff=0 rise=1 td=4n
  meas tran t2 when diff=0 rise=17 td=4n
  meas tran iall avg i(vmvco) from=t1 to=t2
  meas tran iref avg i(vmib) from=t1 to=t2
  meas tran dmax max diff from=t1 to=t2
  meas tran dmin min diff from=t1 to=t2
  set j = "$&index"
  let fmid[$j] = 16 / (t2 - t1)
  let icore[$j] = iall - iref
  let swing[$j] = (dmax - dmin) / 2
  let index = index + 1
  destroy all
end

* overlap of codes k and k+1 in steps: the top of k+1 (at 0.3 V) less the bottom of k (at 0.9 V),
* over the distance between the two codes' mid-points; below zero is a gap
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
let kvco_mhz_per_v = (fmid[1] - fmid[0]) / 0.2 / 1e6
let core_ma = mean(icore) * 1e3
let swing_v = mean(swing)
echo fmin_ghz = $&fmin_ghz
echo fmax_ghz = $&fmax_ghz
echo overlap_steps = $&overlap_steps
echo step_mhz = $&step_mhz
echo kvco_mhz_per_v = $&kvco_mhz_per_v
echo core_ma = $&core_ma
echo swing_v = $&swing_v
.endc
.end
