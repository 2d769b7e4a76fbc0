Design review
=============

The plan's design review found the cases below before any circuit was drawn, and each finding was answered in the
plan. The last column names the test or run that covers it now, or the bench that will cover it and why that bench
does not run yet. Runs named here are ``signoff sim`` or ``signoff run`` of ``signoff/pll.toml`` unless a test file
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 loop polarity
     - The varactor's capacitance rises with vtune, so Kvco is negative. Wired the usual way the loop has a real pole
       at +2.9/us and vtune rails.
     - high
     - The PFD's up pair drives the pump's sink pair in ``bq_pll``, and the sign is carried in the model and logic.
     - The ``vco`` bench prints the frequency at both ends of the vtune window for every band code. ``loop.sign_ok``
       checks that the loop shrinks a reference phase step over ten reference cycles on transistors, at every
       corner. ``bq_band`` and ``bq_gain`` carry the negative Kvco, and every cold-start case of the ``logic`` bench
       calibrates and locks the model with it (row ``logic_bench``).
   * - R2 phase margin below 50 degrees
     - C3 = 8 pF loads C1 = 15 pF. The first values (5 kohm, 230 pF, 15 pF, 5 kohm, 8 pF) give 49.9 degrees at
       100 uA, 200 MHz/V and a ratio of 28.8.
     - high
     - Filter designed from the exact impedance with C3 at most C1/5: 5.5 kohm, 300 pF, 15 pF, 2 kohm, 2 pF.
     - ``tests/test_loopfilter.py`` holds the exact impedance to 49.9 degrees for the first values and 61 degrees
       for the new ones with 1 pF of varactor load. ``model.pm_deg`` is judged at every corner at the lock point and
       at the drifted lock points (row ``phase_margin``). ``make margin-sweep`` runs the margin over x0.85, x1 and
       x1.15 of the loop gain at ratios 14.08, 14.4 and 14.72 at every corner (``doc/runs/margin_sweep.md``).
   * - R3 lock criterion that a locked loop cannot meet
     - A 20 ps window against the bleed's static offset, and a 32-cycle MMD period that the MASH moves by 3,460 ppm.
     - high
     - Lock is judged on two windows of 64 reference cycles: the mean PFD error stable to 20 ps and within 200 ps of
       the bleed's offset, and the I-clock period within 100 ppm.
     - ``tests/test_lockmeasure.py`` runs the measure on synthetic records (locked with offset and MASH wander,
       +150 ppm, a drifting offset, a wrong sign, missing and garbled edges). The ``loop`` bench uses it for
       ``loop.locked``. ``make loop-ratios`` runs the loop bench at tt at ratios 14.08, 14.4 and 14.72, and the
       settling run met the definition at all three at b7fd0be (schematic, ``doc/runs/loop_ratios.md``). With 640
       settling cycles it missed at 14.72 by 2.8 ps, so the bench keeps 800.
   * - R4 bleed too small for the MASH excursion
     - 5% bleed gives 400 ps of offset against +-570 ps of MASH excursion, so the PFD changes sign.
     - medium
     - Bleed of 10% of the selected pump current from the same DAC, 800 ps of offset.
     - The ``cp`` bench prints the bleed ratio. ``make pfd-histogram`` runs the model over 100,000 locked cycles at
       3.52, 3.6 and 3.68 GHz and counts the cycles whose PFD error changes sign (``doc/runs/pfd_histogram.md``).
   * - R5 loop-gain trim too coarse
     - 256-cycle counts resolve 14 MHz, so one count is +-17% of gain.
     - high
     - 2048-cycle counts for the band, 4-bit geometric pump code. The gain trim counts 4096 cycles at mid-window
       and at mid +-0.15 V and takes Kvco at the coming lock point from a parabola through the three counts.
     - The ``cp`` bench holds all 16 pump codes to their geometric steps (row ``cp_geometric_code``). The model
       bench prints the loop-gain error after the trim at every corner (row ``gain_error``, within 13%), and the
       ``logic`` bench's cases at 150 and 250 MHz/V with random count phase check the gain after trim.
   * - R6 MMD miscounts at the 15 to 16 crossing
     - While n4 is low the fourth cell free-runs, so the first cycle at 16 ends at its next pulse.
     - high
     - Ratio registered on the MMD output edge, fourth cell restarted aligned when the extension switches.
     - The ``mmd`` bench runs 15, 16, 13, 16, 14, 16, 16, 15, 16 on transistors and checks every period at every
       corner (row ``mmd_periods``). ``loop.count_errors`` checks every period of ten transistor cycles that cross
       15 and 16 twice.
   * - R7 VCO core current over 2.5 mA at slow
     - A current mirrored from a constant-gm core is 2.7 to 3.3 mA at slow.
     - high
     - ``ib_vco`` and ``ib_cp`` come from a VDD-over-rppd leg, and the gm/ID script sizes the VCO at slow.
     - The ``bias`` bench prints every bias current at every corner, with a window for ``ib_vco`` and ``ib_cp`` at
       each corner (rows ``bias_vco_current_*`` and ``bias_cp_current_*``). The ``vco`` bench prints the core
       current at every corner, and ``vco_pn.core_ma`` holds it at slow (row ``vco_core_current``).
   * - R8 I/Q skew from the MMD loading I alone
     - 12 to 24 fF of MMD input on I and nothing on Q is 2.7 to 4.6 degrees at 1.84 GHz.
     - high
     - A copy of the MMD's first input stage loads Q inside ``bq_div2``, at the end of a drawn 80 um line that
       matches the MMD's route on I.
     - ``make iq-mmd-copy`` runs the div2 bench of ``signoff/iq.toml`` at tt on the extracted divider with and
       without the copy: 89.92 against 89.62 degrees at 5fda064 (``doc/runs/iq_mmd_copy.md``). Row
       ``div2_iq_spacing`` holds the divider at every corner, and the ``iq`` bench the whole output path.
   * - R9 band search, drift and calibration exit
     - A binary search can leave the lock point a step away, with no room for temperature drift.
     - high
     - Neighbour check after the search, coverage 3.40 to 3.82 GHz, phase-based loss of lock, lock-wait timeout,
       two retries and a sticky cal_fail.
     - The coverage is printed by the ``vco`` bench. The ``logic`` bench runs cold start at the tt, slow and fast
       fits, a channel sweep over 3.52 to 3.68 GHz with the lock point near mid-window, a -40 to 125 C ramp after
       ready, a target outside the coverage that must set cal_fail, and loss of lock with its recovery.
   * - R10 duty and monitor benches over their CPU budget
     - 20 decisions of two 30 ns averager stages need 160 to 860 core-minutes.
     - high
     - Fast averager stages, precharged averagers, a search started near the predicted code in the monitor bench.
       The duty bench keeps bq_duty's own search from code 16, because a start near the predicted code would skip
       the 8-code steps that test the settle rule (R19).
     - The ``monitor`` bench runs one reference period a transient run, each from the averager state that the last
       run left, and counts a decision only when the averagers' difference is back within 0.01% of the supply one
       period later (``monitor.settle_pct``). The ``duty`` bench precharges its averagers and checks every
       decision (R19, R27), and runs in ``signoff/pll.toml`` at every corner. Both are still over their shares of
       the plan's first table, which R18 and R24 replaced (``ci_time_budget`` in ``signoff/pending``).
   * - R11 MOS capacitor for C2
     - An nMOS C2 at 0.3 V falls to a third, moving the zero to 461 kHz.
     - medium
     - C2 is cap_cmim.
     - The ``lpf`` bench runs .ac at vtune 0.3, 0.6 and 0.9 V at every corner (row ``lpf_zero_vs_vtune``).
   * - R12 scipy missing
     - The scripts import scipy, which the machine lacks.
     - low
     - ``.ci/run`` installs numpy, scipy, pytest and matplotlib.
     - CI on a clean clone.

Second review
-------------

The plan's second review gives the cases below. Each held for the plan as written, and S5 also for the first VCO as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 lock detector too strict for the MASH
     - In lock the divider edge leads the reference edge by 0.23 to 1.37 ns, and the MMD edge counter is
       read on the reference clock. With 0.8 ns of skew between the two clock trees the MASH moves the counter's edge
       across the sampling edge at some window boundaries, so a locked loop reads 1023, 1024 or 1025. Four equal
       windows in a row then rarely happen, the lock wait times out and calibration can end in cal_fail.
     - high
     - ``bq_lock`` declares lock when every window is within one count of the reference count and the total over
       the four windows is also within one.
     - The ``logic`` bench's case ``clock_skew_sweep_3680`` sweeps the skew between the MMD and reference clocks
       from 0 to 2 ns at 3.68 GHz, and lock must hold (row ``logic_bench``).
   * - S2 no duty reading or retrim in the field
     - The monitor exists so that the link can check and trim its clocks in the field, but bq_duty only searches at
       start-up. After a trim at -40 C and a warm-up to 125 C the link cannot read the duty, and running the search
       on the live clock would step it by up to 6%.
     - medium
     - A read command holds the trim, scans the taps with the swap off and on and returns the averaged duty through
       ``bq_regs``. A retrim command moves the live trim one code at a time.
     - The ``logic`` bench's case ``two_pair_3520_field_read_retrim`` trims all four outputs, steps the duty, reads
       it back at the held trim and retrims, and checks that no trim moves by more than one code a step.
   * - S3 a ratio write after lock keeps the old codes
     - Locked at 3.60 GHz with vtune 0.15 V under mid-window, a write for 3.65 GHz goes straight to the MASH. At
       -200 MHz/V vtune must fall to 0.20 V, out of the window, and the loop still holds, so lock stays reported
       while pump current and Kvco are outside their budgets.
     - medium
     - Every accepted ratio change clears ready and runs band search and loop-gain trim again before lock is
       reported.
     - The ``logic`` bench's case ``cold_start_tt_one_pair_then_hop`` writes a 50 MHz hop after ready, and ready
       must clear while band search and gain trim run again.
   * - S4 no hardware for the 2 ns PFD-error test
     - Loss of lock is planned on a count off by two or a PFD error over 2 ns for 16 cycles, but the logic runs on
       the 8 ns reference clock and no block measures 2 ns. A VCO held 0.05% off frequency at the end of the vtune
       window slips half a count a window, so no single window is off by two, and the part reports lock while it
       slips.
     - high
     - ``bq_lock`` also watches the total over the last 16 windows, which a locked loop keeps within one, and flags
       loss of lock when it is off by two or more. The PFD-error test is dropped.
     - The ``logic`` bench's case ``slip_500ppm_then_recovery`` holds the VCO model 0.05% off, which must lose lock
       within 16 windows, and then lets it recover.
   * - S5 no vtune allowance for drift after calibration
     - The code is picked at one temperature and the loop follows drift with vtune alone. The built VCO at tt, code
       3, moves by -34 MHz from -40 to 125 C at a held vtune, which is 157 mV at -216 MHz/V. With the lock point
       0.13 V off mid-window after the search, vtune leaves the window when the part warms.
     - high
     - The varactor halves take their bias from nMOS source followers whose gate-source drop falls with
       temperature as the varactor thresholds do (``doc/notes/vco-temperature-drift.md``).
     - Row ``vco_drift_vtune`` of the ``vco_drift`` bench holds the vtune that the drift from -40 to 125 C takes at
       a held code to 100 mV at every corner. The ``logic`` bench's case ``drift_ramp_minus40_to_125c`` ramps the
       model after ready.

Review of the first loop
------------------------

The first loop as built was read in a second review, netlists, benches and scripts, with a few short runs of single
blocks. Its findings and the plan's changes of the same round are below. R16 and R17 belong to the drawn divider and
buffers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13 CI over 30 minutes with the loop bench as built
     - The loop bench was a serial chain at each corner (fit, warm-up, behavioural run, settling run, ten
       transistor cycles), 28 minutes at tt alone, and CI took 35 minutes on 8 cores.
     - high
     - The settling run runs beside the ten transistor cycles, both from the behavioural run's settled state moved
       by the fit's slope, and the fit is spread over processes. The comparison grows its step, not its cycles.
       Benches share no results.
     - CI prints each bench's minutes and ms a point, and the README keeps the table with its core-minutes.
       The ``.ci/run`` at 41e07d1 took 42.7 minutes and 249 CPU-minutes on 8 cores, and the one at 5fda064, the
       first with the extracted drawn cells and the second pair, 54.1 minutes and 292 CPU-minutes. The one at
       4e2f71d, with the monitor and flow benches added and the loop, model and block benches cut, took 50.7
       minutes and 315.5 CPU-minutes. R13 stays open (README, Time, and ``ci_time_budget`` in
       ``signoff/pending``).
   * - R14 second pair never trimmed, one-pair mode ends in cal_fail
     - With the second pair off its outputs are static and a duty search runs to a rail. With it on, nothing trims
       clk_i2 and clk_q2.
     - high
     - ``bq_duty`` and ``bq_regs`` handle four outputs, each with its own monitor channel and trim, and skip the
       pair that the mode bit turns off.
     - The ``logic`` bench trims in one-pair and two-pair mode on the monitor model (cases ``cold_start_tt_one_pair_then_hop`` with the second pair off and ``two_pair_3520_field_read_retrim`` with it on). The monitor is
       built on transistors, one channel an output on a shared ladder (``cells/bq_dcm.sp``), and the ``duty``
       bench trims all four outputs at once in two-pair mode (``signoff/pending`` holds duty_trimmed while it is
       open).
   * - R15 drift moves the lock point where Kvco is lower
     - Calibrated cold at mid - 0.15 V, 100 mV of drift puts the loop at 0.35 V where Kvco is 15% lower, and the
       bandwidth falls under 0.7 MHz.
     - medium
     - Kvco within 10% over mid +-0.25 V at every corner, and the model bench reports bandwidth and margin at the
       drifted lock points.
     - Row ``vco_kvco_flatness`` of the ``vco`` bench, row ``vco_drift_vtune`` of the ``vco_drift`` bench, and
       ``model.bw_mhz`` and ``model.pm_deg`` judged at the drifted lock points, all at every corner. The drift row and the bandwidth and margin at the drifted points are met at
       every corner in the ``.ci/run`` at 41e07d1. The flatness row is met at tt only (10.6% at slow, 23.8% at fast)
       and is listed in ``signoff/pending``.
   * - R16 two buffer references for four buffers
     - Two buffers on one 20 uA reference split it and the trim step grows from 0.43 to 0.70% a code.
     - medium
     - ``bq_bias`` gives each buffer its own reference.
     - The ``bias`` bench prints ib_obi2 and ib_obq2 and holds them in rows ``bias_obi2_current_*`` and
       ``bias_obq2_current_*`` at each corner, and ``bias_startup`` covers them. The obuf bench's step row
       ``obuf_trim_step`` runs with the buffer on its own reference (extracted).
   * - R17 the drawn divider's row and its load
     - A divider row of 89 to 91 degrees with two buffers as load let the outputs reach 93.7 degrees.
     - medium
     - The locked row is 90 +-0.5 degrees with four buffers, the MMD input and its copy as load, driven from the
       tank or a sine of its swing and impedance.
     - ``signoff/iq.toml`` includes ``signoff/iq.limits.toml`` and holds the drawn divider to row
       ``div2_iq_spacing`` with that load at every corner (benches/iq_div2.sp, extracted).

The same review found the repairs below in the first loop's benches and scripts. Each is made, and the run named
beside it shows it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Repair
     - Covered by
   * - The README's results table judged met and worst corner itself.
     - ``scripts/results_table.py`` takes the rows, figures, corners and verdicts from the run's own
       ``spec/table.md`` and ``values.csv`` and adds only the row's name, the run and the pending reason
       (``tests/test_results_table.py``).
   * - The lock rows read "transistors" but come from the settling run.
     - Every figure of the ``loop`` bench names its run (settling run, ten transistor cycles or model) in the bench's
       output, in the rows' text and in the README.
   * - The vco bench swept vtune to 0.9 V at every corner, 60 mV past the window at slow.
     - The ``vco`` bench sweeps 0.3 V to vdd - 0.3 V at each corner and takes Kvco at vdd/2 +-0.1 V. The ``pfd`` and
       ``lpf`` benches take their thresholds and bias from the corner's supply.
   * - The cp bench set codes 0, 8 and 15 only.
     - The ``cp`` bench holds all 16 codes, source and sink, to their geometric steps (row ``cp_geometric_code``).
   * - cp_mismatch computed source less sink against a text that said sink less source.
     - The bench and the row both say source less sink over their mean, and the model takes its sign from it.
   * - The mmd bench loaded the MMD with 5 fF against about 23 fF in the loop.
     - The ``mmd`` bench loads the MMD output with the real ``bq_pfd`` input, the MASH clock and the wire.
   * - The README said that the direct varactor half has its well on vtune.
     - The README describes the varactor as the netlist ties it.
   * - VCO drift over temperature (S5).
     - See S5 and R15.

Review of the landed project
----------------------------

The project as landed was read against the specification, and a reviewer read the revised plan against the
findings. Each finding is answered below with the runs that cover it, and what is still open keeps its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18 CI cannot land on a two-core machine
     - CI took 58 minutes and 361 CPU-minutes on 8 cores before the duty bench joined it.
     - high
     - Each bench at the least cost that reads its figure, the whole of CI within 80 minutes on 8 cores, and the
       two-core landing listed with its measured total.
     - Open (``ci_time_budget`` in ``signoff/pending``). CI prints each bench's minutes and ms a point.
   * - R19 the duty trim decides on averages that are still moving
     - With SETTLE 6 a decision used a comparison 4 cycles after the code change while the averager's slow pole sat
       near 10.8 ns. The duty bench at tt without mismatch found 16 of 40 decisions unsettled, by up to 0.134% of
       vdd (``doc/notes/duty-settle-rule.md``).
     - high
     - ``bq_dcm_rc`` is 4.2 kohm into 603 fF, then 38 kohm into 14 fF, and the ladder is 11 kohm with one decoded
       switch a tap. ``bq_duty`` decides every 8 reference cycles, so a comparison comes 6 cycles after the change.
     - The ``duty`` bench in ``signoff/pll.toml`` (row ``duty_trimmed``, 5 samples a corner, extracted divider and
       buffers, monitor in schematic). Before the CI run, at tt: 0 of 200 decisions unsettled, worst move 0.022%,
       trimmed duty 49.53 to 50.20% (``doc/notes/duty-settle-rule.md``). The averager's slow time constant at the
       comparator is 3.55 ns at tt but 4.49 ns at slow (``monitor_averager_corners`` in ``signoff/pending``).
   * - R20 buffer delay mismatch of 1.8 ps
     - 4 of 48 I/Q pairs fall outside 87 to 93 degrees.
     - high
     - At most 0.9 ps sigma a buffer, from longer multi-finger first inverters and a steeper preamp edge.
     - Open after its third recorded attempt (``pll:spec:iq_spacing``). ``layout/bq_obuf.py`` draws an inverter's
       two devices at unequal length and finger count. Longer channels in the chain and the replica read 88.28 to
       92.00 degrees at tt, 0 of 16 pairs outside (1.52 ps a buffer, extracted iq bench at tt), but took the trim
       step to 0.883% a code at slow, so bq_obuf is drawn as before (``doc/notes/iq-spacing-buffer-mismatch.md``).
   * - R21 the ten transistor cycles measure the tank's start-up
     - model_match 35.95% at slow on the ten cycles, under 4% on the settling run.
     - high
     - Continue the oscillator from its own state with every node from an operating point of the whole loop.
     - The ten cycles continue the warm-up's last instant, two lead cycles, and the bench prints the VCO
       frequency over them. With the MMD's differential converter (R22) its lag holds within 4 ps over the compared
       cycles, and model_match reads 4.38% at tt, 11.01% at slow and 2.91% at fast (loop bench runs before the CI
       run, schematic with the drawn cells extracted, ``doc/notes/loop-continued-oscillator.md``, section MMD
       converter).
   * - R22 blocks that stop at legal operating points
     - bq_obuf gives no edges at codes 0 and 31 and the mmd bench's operating point fails at ss, 1.14 V, -40 C.
     - high
     - The buffer toggles at every code and the MMD counts right at every crossing, and the monitor runs there.
     - ``make crossings`` (``doc/runs/crossings.md``). The ladder selects its tap through one transmission gate
       a tap, decoded, in place of a five-level tree, so the tap's source is 4.5 kohm at most at ss, 1.14 V, -40 C.
       The monitor meets monitor_threshold there with 8 samples, and the duty bench trimmed every output with no
       unsettled decision at tt, slow and fast with 5 samples each (runs before the CI run, schematic monitor,
       ``doc/notes/monitor-ladder-slow-cold.md``, third attempt). A wider tree had met the monitor row but left the
       first duty decision unsettled at slow, from the select lines' charge on the tap. bq_mmd biases cell 1's clock
       gates a load drop below vdd and takes t1 into a differential converter, and every MMD period counts right at
       tt, slow, fast and all four crossings (mmd bench, ``doc/notes/mmd-operating-point-at-crossings.md``, third
       attempt). bq_obuf still gives no edges at codes 0 and 31 at ss, 1.14 V, -40 C, where
       the divider hands it 0.25 V (``crossing_obuf_slow_cold``, cause in ``doc/notes/obuf-slow-cold.md``).
   * - R23 bandwidth after a hot drift 1.4% above its floor
     - 0.710 MHz at the lock point moved to 125 C at tt, against 0.7.
     - medium
     - A pump reference whose temperature coefficient offsets Kvco's, or a centred trim target.
     - ``bq_gain``'s target is 21270 (was 20320). The ``model`` bench prints bandwidth and jitter at the lock point
       and the four moved points, and the loop_bandwidth and jitter rows judge all five. Least margins 0.4% on the
       bandwidth floor (slow, mid-window -0.25 V) and 6.0% on jitter (fast), model fitted to the schematic blocks
       (``.ci/run`` at 7bdbe59; 6.9% and 8.7% at d257b96, ``doc/notes/loop-gain-target-drift.md``). The Kvco 150 MHz/V case of the ``logic`` bench keeps -11.3%
       against 13%, so the target has a window near 1% wide.
   * - R24 CI set by assignment
     - The first fix set 200 core-minutes, while the runs cost near 400.
     - high
     - The plan's cost table is derived from runs, and the two-core landing is listed.
     - Open with R18.
   * - R25 uic starts unset nodes at 0 V
     - The filter's cap_cmim internal nodes and the bias start at 0 V under uic.
     - high
     - Every node from an operating point of the whole loop, overlaid with the warm-up's oscillator state.
     - ngspice refuses an initial condition on the nodes inside the kit's device models, 990 of 1151, and under
       uic they start at 0 V and drop the tank's swing. The run therefore keeps its operating point, which holds the
       warm-up's last instant on every VCO and divider node and the filter, and a 1 fs current source sets the
       coil's current (``doc/notes/loop-continued-oscillator.md``).
   * - R26 settle rule of six cycles
     - After 8- and 16-code steps the buffer's overshoot and the averager leave 0.06 to 0.14%.
     - high
     - SETTLE 8 with the faster averager.
     - ``rtl/bq_duty.sv`` (SETTLE 8, the timer sized from it) and the ``duty`` bench as for R19. The ``logic``
       bench's duty cases pass with it (row ``logic_bench``).
   * - R27 settle check at two instants
     - Ripple alone moves an instantaneous reading by up to 0.09% between two instants.
     - medium
     - Compare averages over whole output periods.
     - The ``duty`` bench compares the mean of the averagers' difference over four whole 1.84 GHz periods ending at
       the comparison edge and at the deciding edge. On the old averager that mean agreed with ngspice's own
       average to four digits, and the two-instant reading differed from it by up to 0.03%.
   * - R28 I/Q split in sigma terms
     - One buffer sigma of 1 ps sums to 3.9 to 4.3 degrees at the worst of 48 pairs.
     - medium
     - Divider 0.5 degrees, drawn divider 0.5, buffers 2 degrees, so at most 0.9 ps sigma a buffer.
     - Open with R20. The drawn divider reads 89.91 to 89.93 degrees over tt, slow and fast in ``signoff/iq.toml``
       (``.ci/run`` at 7bdbe59, extracted).
   * - R29 drawn cells against the rules' text
     - The kit's deck passes a 30.7 um active tied at one end (LU.b) and plates 0.5 um apart (M5.f).
     - high
     - Ties at both ends; plates 0.6 um apart.
     - Rows ``drawn_tie_reach`` and ``drawn_wide_metal_space``, ``signoff/iq.toml``.
