* bq_bias start-up, currents and shutdown

* supply ramp, enable from a logic inverter on the same supply
vsup vdd 0 pwl(0 0 1u {vdd})
vmeas vdd vddb 0
vctl ctl 0 pwl(0 0 6u 0 6.05u {vdd})
rctl ctl ctli 50
xenp en ctli vdd vdd sg13_lv_pmos w=1u l=0.13u
xenn en ctli 0 0 sg13_lv_nmos w=0.5u l=0.13u

xbias vddb 0 en icp ivco idiv2 immd iobi iobq iobi2 iobq2 bq_bias

* consumer inputs as drawn in the pump, VCO, divider, MMD and buffers
vmcp pcp icp 0
xlcp pcp pcp vdd vdd sg13_lv_pmos w=14u l=2u ng=14
vmvco pvco ivco 0
xlvco pvco pvco vdd vdd sg13_lv_pmos w=14u l=0.3u ng=2
vmdiv2 idiv2 rdiv2 0
xrdiv2 rdiv2 ndiv2 0 rppd w=0.5u l=14u
xldiv2 ndiv2 ndiv2 0 0 sg13_lv_nmos w=1u l=0.5u
vmmmd immd rmmd 0
xrmmd rmmd nmmd 0 rppd w=0.5u l=14u
xlmmd nmmd nmmd 0 0 sg13_lv_nmos w=1u l=0.5u
vmobi iobi nobi 0
xlobi nobi nobi 0 0 sg13_lv_nmos w=5u l=1u
vmobq iobq nobq 0
xlobq nobq nobq 0 0 sg13_lv_nmos w=5u l=1u
vmobi2 iobi2 nobi2 0
xlobi2 nobi2 nobi2 0 0 sg13_lv_nmos w=5u l=1u
vmobq2 iobq2 nobq2 0
xlobq2 nobq2 nobq2 0 0 sg13_lv_nmos w=5u l=1u

.option method=trap
.control
tran 2n 7u

* early values 0.2 us after the ramp, final values before en falls, leakage after
let ok = 1
let measok = 1
let offsum = 0
foreach name cp vco div2 mmd obi obq obi2 obq2
  let early_$name = -1
  let final_$name = -1
  meas tran early_$name find i(vm$name) at=1.2u
  meas tran final_$name find i(vm$name) at=5.5u
  meas tran off_$name find i(vm$name) at=6.9u
  if final_$name < 0
    let measok = 0
  end
  let ib_{$name}_ua = final_$name * 1e6
  if abs(early_$name / final_$name - 1) > 0.2
    let ok = 0
  end
  let offsum = offsum + abs(off_$name)
end
meas tran isup find i(vmeas) at=5.5u
let supply_ua = isup * 1e6
let off_ua = offsum * 1e6

echo ib_vco_ua = $&ib_vco_ua
echo ib_cp_ua = $&ib_cp_ua
echo ib_div2_ua = $&ib_div2_ua
echo ib_mmd_ua = $&ib_mmd_ua
echo ib_obi_ua = $&ib_obi_ua
echo ib_obq_ua = $&ib_obq_ua
echo ib_obi2_ua = $&ib_obi2_ua
echo ib_obq2_ua = $&ib_obq2_ua
echo start_ok = $&ok
echo supply_ua = $&supply_ua
echo off_ua = $&off_ua
echo meas_ok = $&measok
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
