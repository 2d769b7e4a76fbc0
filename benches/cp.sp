* bq_cp currents, compliance, code steps, bleed, preset taps and switching
.param vs=0 vk=0 c0=0 c1=0 c2=0 c3=1 vp=0 p0=0 p1=0 pulsed=0 vf=0.6 rf=1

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

* switch inputs from real inverters, static or pulsed like the PFD in lock
vsin sin 0 pulse({vs*vdd} {pulsed*vdd} 2n 50p 50p 0.95n 8n)
vkin kin 0 pulse({vk*vdd} {pulsed*vdd} 2n 50p 50p 0.15n 8n)
rsin sin sin1 50
rkin kin kin1 50
xs1n srcb sin1 0 0 sg13_lv_nmos w=1u l=0.13u
xs1p srcb sin1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xs2n src srcb 0 0 sg13_lv_nmos w=1u l=0.13u
xs2p src srcb vdd vdd sg13_lv_pmos w=2u l=0.13u
xk1n snkb kin1 0 0 sg13_lv_nmos w=1u l=0.13u
xk1p snkb kin1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xk2n snk snkb 0 0 sg13_lv_nmos w=1u l=0.13u
xk2p snk snkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* code and preset from logic levels
vi0 i0 0 {c0*vdd}
vi1 i1 0 {c1*vdd}
vi2 i2 0 {c2*vdd}
vi3 i3 0 {c3*vdd}
vpre pre 0 pwl(0 {vp*vdd} 3n {vp*vdd} 3.05n 0)
vpt0 pt0 0 {p0*vdd}
vpt1 pt1 0 {p1*vdd}

* meter on the pump's reference, for the tap span over ib
vibcp ibpump ibcp 0
xcp vdd 0 src srcb snk snkb ibpump i0 i1 i2 i3 pre pt0 pt1 out bq_cp

* loop filter with 1 pF of varactor, and a probe that can force out
vmeas out lpfin 0
xlpf lpfin vtune 0 bq_lpf
xvar vtune 0 cap_cmim w=25u l=25u
vforce force 0 {vf}
rforce force out {rf}

.option method=trap
.control
op
let vmid = v(vdd) / 2
let vhi = v(vdd) - 0.3
set vm = "$&vmid"
set vh = "$&vhi"

* static currents at code 8, out at 0.3 V, mid and vdd - 0.3 V
set names = ( low mid high )
foreach vo 0.3 $vm $vh
  set name = $names[1]
  shift names
  alterparam vf = $vo
  alterparam vs = 0
  alterparam vk = 0
  reset
  op
  let idle = i(vforce)
  set idle_$name = "$&idle"
  set idle_now = "$&idle"
  alterparam vs = 1
  reset
  op
  let cur = i(vforce) - $idle_now
  set isrc_$name = "$&cur"
  alterparam vs = 0
  alterparam vk = 1
  reset
  op
  let cur = $idle_now - i(vforce)
  set isnk_$name = "$&cur"
end
let isrc = vector(3)
let isnk = vector(3)
let isrc[0] = 1e6 * $isrc_low
let isrc[1] = 1e6 * $isrc_mid
let isrc[2] = 1e6 * $isrc_high
let isnk[0] = 1e6 * $isnk_low
let isnk[1] = 1e6 * $isnk_mid
let isnk[2] = 1e6 * $isnk_high
let errs = vecmax(abs(isrc / isrc[1] - 1))
let errk = vecmax(abs(isnk / isnk[1] - 1))
let compliance_err_pct = 100 * max(errs, errk)
* mismatch, source less sink over their mean
let mismatch_pct = 200 * (isrc[1] - isnk[1]) / (isrc[1] + isnk[1])
let bleed_pct = 200e6 * (-$idle_mid) / (isrc[1] + isnk[1])
let isrc_low_ua = isrc[0]
let isrc_mid_ua = isrc[1]
let isrc_high_ua = isrc[2]
let isnk_low_ua = isnk[0]
let isnk_mid_ua = isnk[1]
let isnk_high_ua = isnk[2]
echo isrc_low_ua = $&isrc_low_ua
echo isrc_mid_ua = $&isrc_mid_ua
echo isrc_high_ua = $&isrc_high_ua
echo isnk_low_ua = $&isnk_low_ua
echo isnk_mid_ua = $&isnk_mid_ua
echo isnk_high_ua = $&isnk_high_ua
echo compliance_err_pct = $&compliance_err_pct
echo mismatch_pct = $&mismatch_pct
echo bleed_pct = $&bleed_pct

* every code with out at mid, idle, source and sink
* The code and switch inputs are moved with alter, which needs no reset. Each op starts a new plot, so the
* currents are carried in variables.
alterparam vf = $vm
alterparam vs = 0
alterparam vk = 0
reset
op
let supply = v(vdd)
set supply = "$&supply"
set sources = ( )
set sinks = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $supply * ($code - 2 * floor($code / 2))
  let bit1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $supply * floor($code / 8)
  alter vi0 = $&bit0
  alter vi1 = $&bit1
  alter vi2 = $&bit2
  alter vi3 = $&bit3
  alter @vsin[pulse] = [ 0 0 2n 50p 50p 0.95n 8n ]
  alter @vkin[pulse] = [ 0 0 2n 50p 50p 0.15n 8n ]
  op
  let idle = i(vforce)
  set idle = "$&idle"
  alter @vsin[pulse] = [ $supply 0 2n 50p 50p 0.95n 8n ]
  op
  let current = 1e6 * (i(vforce) - $idle)
  set sources = ( $sources $&current )
  echo isrc_code{$code}_ua = $&current
  alter @vsin[pulse] = [ 0 0 2n 50p 50p 0.95n 8n ]
  alter @vkin[pulse] = [ $supply 0 2n 50p 50p 0.15n 8n ]
  op
  let current = 1e6 * ($idle - i(vforce))
  set sinks = ( $sinks $&current )
  echo isnk_code{$code}_ua = $&current
end
let isrc_code = vector(16)
let isnk_code = vector(16)
let k = 0
foreach value $sources
  let isrc_code[k] = $value
  let k = k + 1
end
let k = 0
foreach value $sinks
  let isnk_code[k] = $value
  let k = k + 1
end

* Code 8 at mid repeats the first points. An op that falls back to a transient op can settle elsewhere, and a
* disagreement stops the run here.
let source = isrc_code[8]
let sink = isnk_code[8]
set isrc_8 = "$&source"
let again = max(abs(source / (1e6 * $isrc_mid) - 1), abs(sink / (1e6 * $isnk_mid) - 1))
if again > 0.01
  echo Error: code 8 at mid gives $&source and $&sink uA, away from the first points
end

* each code against the geometric step between codes 0 and 15
let steps = vector(16) / 15
let geo_src = isrc_code[0] * (isrc_code[15] / isrc_code[0]) ^ steps
let geo_snk = isnk_code[0] * (isnk_code[15] / isnk_code[0]) ^ steps
let err_src = vecmax(abs(isrc_code / geo_src - 1))
let err_snk = vecmax(abs(isnk_code / geo_snk - 1))
let geo_err_pct = 100 * max(err_src, err_snk)
echo geo_err_pct = $&geo_err_pct
alterparam vs = 0
alterparam vk = 0

* dump buffer tracking with the pump parked, out forced
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam vs = 0
alterparam vp = 1
set track = 0
foreach vo 0.3 $vm $vh
  alterparam vf = $vo
  reset
  op
  let err = 1000 * abs(v(xcp.dump) - v(out))
  let worst = max(err, $track)
  set track = "$&worst"
end
echo dump_track_mv = $track

* preset taps with out left free
alterparam rf = 1e12
alterparam vs = 0
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam vp = 1
set names = ( mid low high )
set p0s = ( 0 1 0 )
foreach p1 0 0 1
  set name = $names[1]
  alterparam p0 = $p0s[1]
  shift names
  shift p0s
  alterparam p1 = $p1
  reset
  op
  let tap = v(out)
  let reference = i(vibcp)
  set tap_$name = "$&tap"
  set ib_$name = "$&reference"
  echo tap_$name = $&tap
end
let tap_mid_err_mv = 1000 * ($tap_mid - v(vdd) / 2)
let tap_span_mv = 1000 * ($tap_high - $tap_low)
let tap_ib_ua = 1e6 * ($ib_low + $ib_high) / 2
let tap_span_kohm = tap_span_mv / tap_ib_ua
echo tap_mid_err_mv = $&tap_mid_err_mv
echo tap_span_mv = $&tap_span_mv
echo tap_ib_ua = $&tap_ib_ua
echo tap_span_kohm = $&tap_span_kohm

* lock-like switching from mid, src 950 ps and snk 150 ps a cycle with the bleed on, two cycles from 10 ns
alterparam p1 = 0
alterparam pulsed = 1
reset
* ngspice has no wall clock, so python3 times the run through the shell
shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
tran 10p 26n
set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
let ms_per_point = 1000 * $seconds / length(time)
echo ms_per_point = $&ms_per_point
let dumpmax = -1
let dumpmin = 2
meas tran qnet integ i(vmeas) from=10n to=26n
meas tran dumpmax max v(xcp.dump) from=10n to=26n
meas tran dumpmin min v(xcp.dump) from=10n to=26n
meas tran outavg avg v(out) from=10n to=26n
let lock_net_pct = 100 * qnet / (16n * $isrc_8 * 1e-6)
let dump_ripple_mv = 1000 * max(dumpmax - outavg, outavg - dumpmin)
echo lock_net_pct = $&lock_net_pct
echo dump_ripple_mv = $&dump_ripple_mv
if dumpmax < 0 | dumpmin > 1.5
  echo meas_ok = 0
else
  echo meas_ok = 1
end
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
