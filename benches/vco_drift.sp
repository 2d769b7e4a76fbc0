* bq_vco frequency drift over temperature at a fixed code and vtune

.param vt=0.6

vsup vdd 0 {vdd}
xvco vdd 0 outp outn vtune b0 b1 b2 ib bq_vco
xcoil outp outn 0 bq_coil

* next stage, with its kick
xdiv2 vdd 0 outp outn ip in qp qn idiv2 bq_div2
ikick 0 ip pulse(0 100u 20p 10p 10p 100p 1)

* bias, other outputs into consumer diodes
xbias vdd 0 vdd icp ib idiv2 immd iobi iobq imon bq_bias
xlcp icp icp vdd vdd sg13_lv_pmos w=2u l=1u
xlmmd immd immd 0 0 sg13_lv_nmos w=4u l=0.5u
xlobi iobi iobi 0 0 sg13_lv_nmos w=4u l=0.5u
xlobq iobq iobq 0 0 sg13_lv_nmos w=4u l=0.5u
xlmon imon imon 0 0 sg13_lv_nmos w=4u l=0.5u

* code 3, the band that holds the channel at tt
vtune vtune 0 {vt}
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 0

.ic v(outp)=0.43 v(outn)=0.39 v(xvco.top)=0.83
.option method=trap

.control
* reset restores the corner's temperature, so the option follows it. The off bank plates take
* some 40 ns to settle, so 20 cycles are timed from 30 ns.
let fcold = vector(3)
let fhot = vector(3)
let index = 0
foreach tune 0.45 0.6 0.75
  set j = "$&index"
  alterparam vt = $tune
  foreach temperature -40 125
    reset
    option temp = $temperature
    tran 5p 40n 0 5p
    let diff = v(outp) - v(outn)
    meas tran t1 when diff=0 rise=1 td=30n
    meas tran t2 when diff=0 rise=21 td=30n
    let freq = 20 / (t2 - t1) / 1e9
    if $temperature < 0
      let fcold[$j] = freq
      echo f_cold_{$tune}_ghz = $&freq
    else
      let fhot[$j] = freq
      echo f_hot_{$tune}_ghz = $&freq
    end
    destroy all
  end
  let index = index + 1
end

* drift from -40 to 125 C at each vtune, and the vtune that takes it up at the hot Kvco
let drift = (fhot - fcold) * 1e3
let drift_mhz = vecmin(drift)
let kvco_hot_mhz_per_v = (fhot[2] - fhot[0]) / 0.3 * 1e3
let drift_vtune_mv = drift_mhz / kvco_hot_mhz_per_v * 1e3
echo drift_mhz = $&drift_mhz
echo kvco_hot_mhz_per_v = $&kvco_hot_mhz_per_v
echo drift_vtune_mv = $&drift_vtune_mv
.endc
.end
