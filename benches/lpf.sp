* bq_lpf zero against vtune
* vtune at 0.3 V, vdd/2 and vdd - 0.3 V for point = 0, 1 and 2
.param point=1
xdut in out 0 bq_lpf
iac 0 in dc 0 ac 1
rbias in vb 1g
vb vb 0 {0.3 + point * (vdd / 2 - 0.3)}
cvar out 0 1p

.control
let zero = vector(3)
alterparam point = 0
reset
ac dec 200 1k 100meg
let vr = mag(v(in) - v(xdut.mid))
let vc = mag(v(xdut.mid))
meas ac fz when vr=vc
let zero[0] = fz
alterparam point = 1
reset
ac dec 200 1k 100meg
let vr = mag(v(in) - v(xdut.mid))
let vc = mag(v(xdut.mid))
meas ac fz when vr=vc
let zero[1] = fz
alterparam point = 2
reset
ac dec 200 1k 100meg
let vr = mag(v(in) - v(xdut.mid))
let vc = mag(v(xdut.mid))
meas ac fz when vr=vc
let zero[2] = fz
let zero_khz_low = zero[0] / 1e3
let zero_khz_mid = zero[1] / 1e3
let zero_khz_high = zero[2] / 1e3
let shift = 100 * vecmax(abs(zero - zero[1])) / zero[1]
print zero_khz_low zero_khz_mid zero_khz_high
echo zero_shift_pct = $&shift
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
