Design review
=============

Each row is a failing case found against the plan, with the change that answers it and the run
that covers it. Rows 1 to 11 come from the first review of the plan, rows 12 to 16 from the
second. The status column says what the last run showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 18 12

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - 1
     - A phi2 packet still settling on EC and E2 when S5 changes sides is split between the
       halves, by an amount that depends on the electrode parasitics.
     - serious
     - Guard window in the last f1 transfer phase of each half; VFC pulses in it wait and are
       transferred after the edge. S5 is three gates in parallel (below 0.8 kOhm).
     - parasitic bench at every corner (E1, E2, EC each stepped); clockgen bench with pulses
       forced into the guard
     - see README
   * - 2
     - The loop moves in whole packets, so a two-period reading shows the start state or a
       packet step; halves can run at different f2.
     - serious
     - Loop study; fraction branch; CH sampled once a period.
     - ``make study``; ratio bench at both speeds
     - see README
   * - 3
     - Resetting the excitation integrators at enable throws their centering away.
     - serious
     - CF1 and CF2 are held at both plates in power-down and reset at power-on only. The OTAs
       are in unity gain while held, so that E1 and E2 stay near VCM during wake-up.
     - settle bench; excitation_swing at ss_cold
     - see README
   * - 4
     - EN at an arbitrary phase freezes CF3 mid-half.
     - serious
     - clockgen parks at the auto-zero slot of the parked half and resumes there.
     - settle bench dropping EN through clockgen
     - see README
   * - 5
     - The F2-domain gate closes after the CLK-domain gate, so COUNT can be torn or short.
     - moderate
     - The controller's F2-domain handshake. The controller is not built yet.
     - controller bench (not built)
     - pending
   * - 6
     - An unscaled VFC comparator takes the slow-speed current over its stretch limit.
     - moderate
     - The comparator bias is divided by four at slow speed.
     - ratio bench at slow speed (idd_ua)
     - see README
   * - 7
     - The whole-circuit rows need about 180 CPU-minutes.
     - moderate
     - Supply current from the ratio deck; mismatch bench without the VFC; decks save only
       what they measure and run on one thread.
     - timed CI run
     - see README
   * - 8
     - A 0.4 mV loop offset allocation alone exceeds the mismatch row.
     - moderate
     - OTA3 is auto-zeroed through CAZ; the allocation after auto-zero is 0.3 mV.
     - mismatch bench, 16 samples
     - see README
   * - 9
     - CH tracking in the integrate half nulls only that half and lets the parked half run at
       another f2.
     - serious
     - CH samples once a period, in the first f1 cycle of the parked half.
     - ratio and settle benches
     - see README
   * - 10
     - Whole packets leave steps of 7 to 59% of f2.
     - serious
     - Fraction branch sampled at the guard start and transferred into the ending half and
       again into the next half; both signs from one capacitor and two buffered levels.
     - ``make study``; ratio bench from a start 2% off
     - see README
   * - 11
     - Fraction errors move two-period readings away from the test points.
     - moderate
     - Comparator delay and reset kept short; measured by the vfc bench.
     - vfc bench (delay_ns, ramp_nonlin_pct)
     - see README
   * - 12
     - f2 locks near a half-integer packet count when the comparator delay plus reset is tens
       of ns, so a long gate near N2 = 4.5 reads the lock, not the input.
     - serious
     - Confirmed by the loop study (0.22% FS at 0.3% from N2 = 4.5 with 35 ns). Not fixed in
       this cut; alternating timing capacitors with delay cancellation is the planned remedy.
     - ``make study`` (long gates)
     - open, listed
   * - 13
     - A fraction sample inside the comparator delay gives the ending half nothing for an
       almost complete VFC cycle.
     - serious
     - The phase is sampled as the ramp voltage itself, which keeps rising through the
       comparator delay, and the hold waits until F2 has fallen, so such a sample reads close
       to one and the pulse belongs to the next half.
     - clockgen bench (pulse high across a guard start); ratio bench
     - see README
   * - 14
     - The controller opens its gate before the loop has settled after a large sensor change.
     - serious
     - Loop study: from the state held at kx = -1/3 with the sensor at +1/3, f2 is within 0.1%
       only after 48 us, so the settle count must be at least six fsw periods (48 f1 cycles
       plus the wake-up). The controller is not built yet.
     - conversion bench (not built)
     - pending
   * - 15
     - OTA offset and injection move the excitation triangle by (Ca Vos + Qinj)/CD.
     - serious
     - Not yet budgeted; the swing row runs without mismatch.
     - settle bench at ss_cold (swing_v)
     - open, listed
   * - 16
     - The power-down bench leaves out the controller's running clock.
     - moderate
     - The controller is not built yet.
     - powerdown bench on the top cell (not built)
     - pending
