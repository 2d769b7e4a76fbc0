* bq_lpf zero against vtune
.param vt=0.6
xdut in out 0 bq_lpf
iac 0 in dc 0 ac 1
rbias in vb 1g
vb vb 0 {vt}
cvar out 0 1p

.control
let zero = vector(3)
alterparam vt = 0.3
reset
ac dec 200 1k 100meg
let vr = mag(v(in) - v(xdut.mid))
let vc = mag(v(xdut.mid))
meas ac fz when vr=vc
let zero[0] = fz
alterparam vt = 0.6
reset
ac dec 200 1k 100meg
let vr = mag(v(in) - v(xdut.mid))
let vc = mag(v(xdut.mid))
meas ac fz when vr=vc
let zero[1] = fz
alterparam vt = 0.9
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
.endc
.end
