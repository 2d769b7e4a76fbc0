* MMD bench: bq_div2 drives bq_mmd through the ratio sequence 15, 16, 13, 16, 14, 16, 16, 15, 16,
* then two set-up trials of the ratio register
.param fvco=3.68g swing=0.3

* supplies, split to measure the dividers
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vmmd vdd_mmd 0 {vdd}

* bias and the loads of its other outputs
xbias vdd 0 vdd ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_obi2 ib_obq2 bq_bias
xlcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u
xlvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=1u

* VCO stand-in, vdd/2 plus and minus 0.3 V with 40 ps edges through 50 ohm
vckp vcp 0 pulse({vdd/2-swing} {vdd/2+swing} 0 40p 40p {0.5/fvco-40p} {1/fvco})
vckn vcn 0 pulse({vdd/2+swing} {vdd/2-swing} 0 40p 40p {0.5/fvco-40p} {1/fvco})
rckp vcp ckp 50
rckn vcn ckn 50

* dividers
* The latch ring starts from its balanced DC point, so a 100 ps kick on ip sets its phase.
xdiv vdd_div 0 ckp ckn ip in qp qn ib_div2 bq_div2
ikick 0 ip pulse(0 100u 20p 10p 10p 100p 1)
xmmd vdd_mmd 0 ip in n0 n1 n2 n3 n4 ib_mmd out bq_mmd

* out loaded as in bq_pll: the wire, the PFD's div input and the MASH clock
* The PFD has a 125 MHz reference of its own, so its div input switches as it does in the loop.
cw_div out 0 15f
cmash out 0 5f
vref refs 0 pulse(0 {vdd} 3n 100p 100p 3.9n 8n)
rref refs ref 50
xpfd vdd 0 ref out up upb dn dnb bq_pfd
* With out high at the operating point the dn flip-flop's armed node floats, and at slow no operating point was
* found. The nodeset starts that node low.
.nodeset v(xpfd.da)=0

* stand-ins for the four bq_obuf inputs, two on I and two on Q, copies of its preamp
* The whole buffers would add 180 devices and their 200 fF loads to a long run.
xoid ib_obi ib_obi 0 0 sg13_lv_nmos w=5u l=1u
xoit oti ib_obi 0 0 sg13_lv_nmos w=110u l=1u ng=22
xoi1 oin ip oti 0 sg13_lv_nmos w=6u l=0.13u ng=3
xoi2 oip in oti 0 sg13_lv_nmos w=6u l=0.13u ng=3
xoir1 vdd oin 0 rppd w=0.5u l=3.9u
xoir2 vdd oip 0 rppd w=0.5u l=3.9u
xoqd ib_obq ib_obq 0 0 sg13_lv_nmos w=5u l=1u
xoqt otq ib_obq 0 0 sg13_lv_nmos w=110u l=1u ng=22
xoq1 oqn qp otq 0 sg13_lv_nmos w=6u l=0.13u ng=3
xoq2 oqp qn otq 0 sg13_lv_nmos w=6u l=0.13u ng=3
xoqr1 vdd oqn 0 rppd w=0.5u l=3.9u
xoqr2 vdd oqp 0 rppd w=0.5u l=3.9u
xo2id ib_obi2 ib_obi2 0 0 sg13_lv_nmos w=5u l=1u
xo2it ot2i ib_obi2 0 0 sg13_lv_nmos w=110u l=1u ng=22
xo2i1 o2in ip ot2i 0 sg13_lv_nmos w=6u l=0.13u ng=3
xo2i2 o2ip in ot2i 0 sg13_lv_nmos w=6u l=0.13u ng=3
xo2ir1 vdd o2in 0 rppd w=0.5u l=3.9u
xo2ir2 vdd o2ip 0 rppd w=0.5u l=3.9u
xo2qd ib_obq2 ib_obq2 0 0 sg13_lv_nmos w=5u l=1u
xo2qt ot2q ib_obq2 0 0 sg13_lv_nmos w=110u l=1u ng=22
xo2q1 o2qn qp ot2q 0 sg13_lv_nmos w=6u l=0.13u ng=3
xo2q2 o2qp qn ot2q 0 sg13_lv_nmos w=6u l=0.13u ng=3
xo2qr1 vdd o2qn 0 rppd w=0.5u l=3.9u
xo2qr2 vdd o2qp 0 rppd w=0.5u l=3.9u

* ratio sequencer, clocked by out
aclk [out] [out_d] out_bridge
.model out_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aseq [out_d] [w4 w3 w2 w1 w0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["./mmd_sequence.vvp"] delay=100p
aword [w4 w3 w2 w1 w0] [d4 d3 d2 d1 d0] word_bridge
.model word_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=70p t_fall=70p)
rw0 d0 n0 1k
rw1 d1 n1 1k
rw2 d2 n2 1k
rw3 d3 n3 1k
rw4 d4 n4 1k

.option method=trap
* The kit's OSDI devices take no gmin, so a TSPC node that a stopped clock leaves to leakage has no
* conductance at the operating point, and at ss and -40 C none was found. A 10 Tohm shunt on every node
* stands in for that leakage. It carries 0.1 pA at 1 V, against microamperes in every running branch.
.option rshunt=1e13

.control
set num_threads=1
* d_cosim would lower trtol to 1 for the whole deck. We keep the analog default,
* since the word changes 1 ns away from any edge that is counted. Near the two set-up
* trials the 10 ps step bounds the timing, against some 40 ps between trial leads.
set xtrtol=7
shell iverilog -g2012 -o mmd_sequence.vvp $ROOT/benches/mmd_sequence.v
* The bench counts periods, so steps of up to 10 ps do. Against 5 ps steps they move the out delay
* by 0.7 ps and the I/Q spacing by 0.01 deg at tt, with 40% fewer points.
* ngspice has no wall clock, so python3 times the run through the shell
shell python3 -c "import time; open('clock', 'w').write(str(time.monotonic()))"
* The two set-up trials add four periods after the sequence, 55 to 86 I periods in all.
tran 5p 142n 0 10p
set seconds = `python3 -c "import time; print(round(time.monotonic() - float(open('clock').read()), 4))"`
let ms_per_point = 1000 * $seconds / length(time)
echo ms_per_point = $&ms_per_point

* current of each divider after the first cycle
meas tran div_avg avg i(vdiv) from=20n to=98n
meas tran mmd_avg avg i(vmmd) from=20n to=98n
let idd_div2_ma = -1000 * div_avg
let idd_mmd_ma = -1000 * mmd_avg
echo idd_div2_ma = $&idd_div2_ma
echo idd_mmd_ma = $&idd_mmd_ma

* I/Q spacing at the divider, Q carrying the copy of the MMD input stage
meas tran i_rise when v(ip)=v(in) rise=150
meas tran i_next when v(ip)=v(in) rise=151
meas tran q_rise when v(qp)=v(qn) rise=1 td=i_rise
let iq_spacing_deg = 360 * (q_rise - i_rise) / (i_next - i_rise)
echo iq_spacing_deg = $&iq_spacing_deg

* Walk the record on a 5 ps grid and note the time of every rising edge of ip and
* out, and the word on n0..n4 at each edge of out.
linearize v(ip) v(in) v(out) v(n0) v(n1) v(n2) v(n3) v(n4) v(vdd)
let half = v(vdd)[0] / 2
let di = v(ip) - v(in)
let dout = v(out) - half
let word = (v(n0) gt half) + 2 * (v(n1) gt half) + 4 * (v(n2) gt half) + 8 * (v(n3) gt half) + 16 * (v(n4) gt half)
let points = length(di)
let out_time = vector(64)
let out_word = vector(64)
let out_delay = vector(64)
let i = 1
let ip_edges = 0
let ip_first = 0
let ip_last = 0
let out_edges = 0
dowhile i < points
  if di[i - 1] < 0
    if di[i] ge 0
      let ip_last = time[i - 1] + (time[i] - time[i - 1]) * di[i - 1] / (di[i - 1] - di[i])
      if ip_edges eq 0
        let ip_first = ip_last
      end
      let ip_edges = ip_edges + 1
    end
  end
  if dout[i - 1] < 0
    if dout[i] ge 0
      if out_edges < 64
        let out_time[out_edges] = time[i - 1] + (time[i] - time[i - 1]) * dout[i - 1] / (dout[i - 1] - dout[i])
        let out_word[out_edges] = word[i]
        let out_delay[out_edges] = out_time[out_edges] - ip_last
      end
      let out_edges = out_edges + 1
    end
  end
  let i = i + 1
end

* Each period from out edge k to k + 1 must hold as many I periods as the word at
* edge k. The I periods are counted from the span of the period, since at slow out
* can land within a few ps of an ip edge, where a plain edge count is off by one.
* The first cycle is start-up. The 9 words of the sequence follow it, and a period
* that is missing or not a whole number of I periods counts as wrong.
let period_ip = (ip_last - ip_first) / (ip_edges - 1)
let k = 2
let checked = 0
let wrong = 0
let phase_cos = 0
let phase_sin = 0
let last_checked = 10
if out_edges - 1 < last_checked
  let last_checked = out_edges - 1
end
dowhile k le last_checked
  let span = (out_time[k] - out_time[k - 1]) / period_ip
  let count = floor(span + 0.5)
  let checked = checked + 1
  let phase_cos = phase_cos + cos(2 * pi * out_delay[k - 1] / period_ip)
  let phase_sin = phase_sin + sin(2 * pi * out_delay[k - 1] / period_ip)
  let period_end = out_time[k]
  let period_word = out_word[k - 1]
  if abs(span - count) > 0.25
    let wrong = wrong + 1
    echo period ending at $&period_end s is $&span I periods
  else
    if count ne period_word
      let wrong = wrong + 1
      echo period ending at $&period_end s holds $&count I periods, ratio $&period_word
    end
  end
  let k = k + 1
end
let missing = 9 - checked
if missing < 0
  let missing = 0
end
let period_errors = wrong + missing
let periods_checked = checked
* delay of out after the latest ip edge, averaged as a phase so that edges just
* before and just after an ip edge do not average to half a period
let phase = atan(phase_sin / phase_cos)
if phase_cos < 0
  let phase = phase + pi
end
if phase < 0
  let phase = phase + 2 * pi
end
let delay_ps = 1e12 * period_ip * phase / (2 * pi)
echo period_errors = $&period_errors
echo periods_checked = $&periods_checked
echo delay_ps = $&delay_ps

* Set-up of the ratio register
* At out edges 11 and 13 the sequencer changes every bit at its own lead, from 16 to 15
* and back. The period that follows holds the word that the register took, so a bit
* counts as taken when that period's count has the bit's new value. Its lead is taken
* from the pin's own crossing of vdd/2.
let step = time[1] - time[0]
let lead_ps = vector(10) * 0
let took = vector(10) * 0
let power = vector(6)
let power[0] = 1
let power[1] = 2
let power[2] = 4
let power[3] = 8
let power[4] = 16
let power[5] = 32
let found = 0
let trial = 0
dowhile trial < 2
  let edge_index = 11 + 2 * trial
  if edge_index + 1 < out_edges
    let edge_time = out_time[edge_index]
    let next_time = out_time[edge_index + 1]
    let span = (next_time - edge_time) / period_ip
    let held = floor(span + 0.5)
    echo set-up trial $&trial period holds $&span I periods
    if abs(span - held) le 0.25
      let first_index = floor((edge_time - 1e-9 - time[0]) / step)
      let last_index = floor((edge_time + 0.3e-9 - time[0]) / step)
      let bit = 0
      dowhile bit < 5
        if bit eq 0
          let pin = v(n0) - half
        end
        if bit eq 1
          let pin = v(n1) - half
        end
        if bit eq 2
          let pin = v(n2) - half
        end
        if bit eq 3
          let pin = v(n3) - half
        end
        if bit eq 4
          let pin = v(n4) - half
        end
        let expected = (bit lt 4) * (trial eq 0) + (bit eq 4) * (trial eq 1)
        let low_power = power[bit]
        let high_power = power[bit + 1]
        let held_bit = floor(held / low_power) - 2 * floor(held / high_power)
        let crossing = 0
        let i = first_index + 1
        dowhile i le last_index
          let before = pin[i - 1]
          let after = pin[i]
          if before * after le 0
            if before ne after
              let crossing = time[i - 1] + (time[i] - time[i - 1]) * before / (before - after)
            end
          end
          let i = i + 1
        end
        let point = 5 * trial + bit
        if crossing > 0
          let found = found + 1
          let lead_ps[point] = 1e12 * (edge_time - crossing)
          let took[point] = 1 - abs(held_bit - expected)
        end
        let point_lead = lead_ps[point]
        let point_took = took[point]
        echo set-up trial $&trial bit $&bit lead $&point_lead ps taken $&point_took
        let bit = bit + 1
      end
    end
  end
  let trial = trial + 1
end

* The set-up is the shortest lead taken above the longest lead missed. It is bounded
* only when some lead was missed and every longer one taken.
let longest_missed = -1e3
let point = 0
dowhile point < 10
  let point_lead = lead_ps[point]
  let point_took = took[point]
  if point_took eq 0
    if point_lead > longest_missed
      let longest_missed = point_lead
    end
  end
  let point = point + 1
end
let setup_ps = 1e3
let point = 0
dowhile point < 10
  let point_lead = lead_ps[point]
  let point_took = took[point]
  if point_took eq 1
    if point_lead > longest_missed
      if point_lead < setup_ps
        let setup_ps = point_lead
      end
    end
  end
  let point = point + 1
end
let setup_bounded = 0
if found eq 10
  if longest_missed > -999
    if setup_ps < 999
      let setup_bounded = 1
    end
  end
end
let setup_ns = setup_ps / 1000
echo setup_bounded = $&setup_bounded
echo setup_ns = $&setup_ns
* CPU seconds of this run (scripts/deck_cpu.py), for the CI log's table of bench times
set deck_cpu = `python3 $ROOT/scripts/deck_cpu.py`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
