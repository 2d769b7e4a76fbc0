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
       checks that the loop shrinks a 1 ns reference phase step over ten reference cycles on transistors, at every
       corner. The logic bench's negative-Kvco case waits for the logic.
   * - R2 phase margin below 50 degrees
     - C3 = 8 pF loads C1 = 15 pF. The first values (5 kohm, 230 pF, 15 pF, 5 kohm, 8 pF) give 49.9 degrees at
       100 uA, 200 MHz/V and a ratio of 28.8.
     - high
     - Filter designed from the exact impedance with C3 at most C1/5: 5.5 kohm, 300 pF, 15 pF, 2 kohm, 2 pF.
     - ``tests/test_loopfilter.py`` holds the exact impedance to 49.9 degrees for the first values and 61 degrees
       for the new ones with 1 pF of varactor load. ``model.pm_deg`` at every corner waits for the loop model.
   * - R3 lock criterion that a locked loop cannot meet
     - A 20 ps window against the bleed's static offset, and a 32-cycle MMD period that the MASH moves by 3,460 ppm.
     - high
     - Lock is judged on two windows of 64 reference cycles: the mean PFD error stable to 20 ps and within 200 ps of
       the bleed's offset, and the I-clock period within 100 ppm.
     - ``tests/test_lockmeasure.py`` runs the measure on synthetic records (locked with offset and MASH wander,
       +150 ppm, a drifting offset, a wrong sign, missing and garbled edges). The ``loop`` bench uses it for
       ``loop.locked``.
   * - R4 bleed too small for the MASH excursion
     - 5% bleed gives 400 ps of offset against +-570 ps of MASH excursion, so the PFD changes sign.
     - medium
     - Bleed of 10% of the selected pump current from the same DAC, 800 ps of offset.
     - The ``cp`` bench prints the bleed ratio. The model's PFD-error histogram waits for the loop model.
   * - R5 loop-gain trim too coarse
     - 256-cycle counts resolve 14 MHz, so one count is +-17% of gain.
     - high
     - 2048-cycle counts, taps at mid +-0.15 V, 4-bit geometric pump code.
     - The pump's geometric code and its taps are in ``bq_cp`` and printed by the ``cp`` bench. The trim itself is
       logic, and its bench case waits for the logic.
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
       current at every corner. ``vco_pn.core_ma`` waits for the phase-noise bench.
   * - R8 I/Q skew from the MMD loading I alone
     - 12 to 24 fF of MMD input on I and nothing on Q is 2.7 to 4.6 degrees at 1.84 GHz.
     - high
     - A copy of the MMD's first input stage loads Q inside ``bq_div2``.
     - The copy is built. The extracted ``iq`` bench waits for the layout of ``bq_div2`` and ``bq_obuf``.
   * - R9 band search, drift and calibration exit
     - A binary search can leave the lock point a step away, with no room for temperature drift.
     - high
     - Neighbour check after the search, coverage 3.40 to 3.82 GHz, phase-based loss of lock, lock-wait timeout,
       two retries and a sticky cal_fail.
     - The coverage is printed by the ``vco`` bench. The rest is logic, and waits for it.
   * - R10 duty and monitor benches over their CPU budget
     - 20 decisions of two 30 ns averager stages need 160 to 860 core-minutes.
     - high
     - 5 ns averager stages, precharged averagers, a search started near the predicted code.
     - Waits for the monitor and the duty benches.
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

The plan's second review gives the cases below. Each holds for the plan as written, and S5 also for the built VCO.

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
     - A logic bench case sweeping the skew between the two clocks across the MASH spread. ``bq_lock`` is not built
       yet, so the case is listed in ``signoff/pending``.
   * - S2 no duty reading or retrim in the field
     - The monitor exists so that the link can check and trim its clocks in the field, but bq_duty only searches at
       start-up. After a trim at -40 C and a warm-up to 125 C the link cannot read the duty, and running the search
       on the live clock would step it by up to 6%.
     - medium
     - A read command holds the trim, scans the taps with the swap off and on and returns the averaged duty through
       ``bq_regs``. A retrim command moves the live trim one code at a time.
     - A logic bench case with a duty step after the trim. ``bq_duty`` and ``bq_regs`` are not built yet, so the
       case is listed in ``signoff/pending``.
   * - S3 a ratio write after lock keeps the old codes
     - Locked at 3.60 GHz with vtune 0.15 V under mid-window, a write for 3.65 GHz goes straight to the MASH. At
       -200 MHz/V vtune must fall to 0.20 V, out of the window, and the loop still holds, so lock stays reported
       while pump current and Kvco are outside their budgets.
     - medium
     - Every accepted ratio change clears ready and runs band search and loop-gain trim again before lock is
       reported.
     - A logic bench case with a 50 MHz hop. ``bq_seq`` is not built yet, so the case is listed in
       ``signoff/pending``.
   * - S4 no hardware for the 2 ns PFD-error test
     - Loss of lock is planned on a count off by two or a PFD error over 2 ns for 16 cycles, but the logic runs on
       the 8 ns reference clock and no block measures 2 ns. A VCO held 0.05% off frequency at the end of the vtune
       window slips half a count a window, so no single window is off by two, and the part reports lock while it
       slips.
     - high
     - ``bq_lock`` also watches the total over the last 16 windows, which a locked loop keeps within one, and flags
       loss of lock when it is off by two or more. The PFD-error test is dropped.
     - A logic bench case with the VCO model held 0.05% off. ``bq_lock`` is not built yet, so the case is listed in
       ``signoff/pending``.
   * - S5 no vtune allowance for drift after calibration
     - The code is picked at one temperature and the loop follows drift with vtune alone. The built VCO at tt, code
       3, moves by -34 MHz from -40 to 125 C at a held vtune, which is 157 mV at -216 MHz/V. With the lock point
       0.13 V off mid-window after the search, vtune leaves the window when the part warms.
     - high
     - Not fixed yet. A varactor gate bias that tracks the pMOS threshold, or a band search with the drift budgeted
       and a window check that moves the code (``doc/notes/vco-temperature-drift.md``).
     - The ``vco_drift`` bench at tt gives the drift. The case is listed in ``signoff/pending`` until the fix is
       built and the bench gets its row.
