Design review
=============

Each row is a failing case found against the plan, with the change that answers it and the run
that covers it. Rows 1 to 11 come from the first review of the plan, rows 12 to 16 from the
second, rows 17 to 34 from the review of the first cut and of the plan's changes that followed
it, and rows 35 and 36 from runs of the third cut. The status column says what the last run showed.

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
   * - 17
     - The VFC's reset flop misses a comparator edge, the timing capacitor ramps to VDD and the VFC never restarts.
     - serious
     - Two timing capacitors that take turns under a level-sensitive set-reset latch. A comparator that stays high keeps its own capacitor in reset, and HOLD resets both.
     - vfc bench (restart_edges from both capacitors at VDD); every whole-circuit run counts F2 edges in its window
     - fixed in the vfc cell; vfc bench met at tt (restart_edges 6); whole-circuit runs not finished
   * - 18
     - The VFC curve instances share VCM with the unpowered core, whose junctions pull it to 0.70 V.
     - serious
     - The curve instances have their own supply, bias, VCM and input sources.
     - ratio deck prints its curve (curve_r1 to curve_r3)
     - fixed; no curve figure yet, as the ratio deck stops at its time limit
   * - 19
     - HOLD stays high for 15.5 us after power-on, so the reading at 24 us lies inside the loop's settling.
     - serious
     - clockgen leaves its hold at the second CLK rise after EN is synchronised and resumes at the auto-zero slot.
     - clockgen bench (wake_us)
     - fixed in clockgen; clockgen bench stops at its time limit, so wake_us is listed
   * - 20
     - OTA3 runs open loop for 500 ns between ISO opening and AZ closing.
     - moderate
     - AZ follows ISO through gate delays, and ISO stays while AZ is high, so the gaps are a few ns.
     - clockgen bench
     - fixed in clockgen; the gaps were not measured, as the clockgen bench stops at its time limit
   * - 21
     - The three-point ratio deck needs 10 to 13 minutes at tt.
     - moderate
     - Budgets follow the measurement. Decks save only the nodes that they measure.
     - timed CI run
     - open, listed: a ratio point takes 20 to 30 minutes and its start curve 14, so the fast-speed ratio deck needs more than 90 minutes (design notes)
   * - 22
     - The mismatch bench's window lies inside the hold, so it measures no integrate half.
     - serious
     - The bench finds the first SW rise and fall and takes the CF3 voltage across that whole integrate half.
     - mismatch bench, without mismatch and over 16 samples
     - fixed in the bench; no figure, as each sample stops at its time limit
   * - 23
     - One transmission gate size serves every switch and injects 1.9 to 3.3 fC.
     - moderate
     - The top-plate switches of Ca, CD and the fraction capacitor are small gates; the bottom-plate switches stay large and open after them (row 35).
     - tgate bench per size; mismatch bench; centring bench (not built)
     - top-plate switches resized; S5 is open (row 36); the centring bench is not built
   * - 24
     - The stability bench biases each OTA from an ideal current source.
     - moderate
     - Not yet changed in this cut.
     - stability bench
     - open
   * - 25
     - Overlapping ISO and AZ join CF3 and CAZ in a loop and charge CAZ.
     - serious
     - Break before make from the ISO and AZ logic (row 20).
     - clockgen bench; parasitic bench
     - fixed in clockgen as row 20; not measured yet
   * - 26
     - A comparator offset is a gain error of the phase that the series resistor cannot cancel.
     - serious
     - Not built in this cut: the comparators are matched but not offset-cancelled.
     - vfc bench over 16 mismatch samples (not run)
     - open
   * - 27
     - A short START never reaches a controller whose clock gate passes its enable only while CLK is low.
     - serious
     - Part of the controller, which is not built yet.
     - controller bench (not built)
     - pending
   * - 28
     - The single flop at the guard start races the hold and the F2 pulse.
     - moderate
     - Both capacitor voltages are held at FH, one flop samples the latch state a few ns later, and that sample both selects the phase and lets exactly one catch-up transfer start inside the guard for a swap that it gave to the ending half.
     - vfc bench (swaps 0.5 ns either side of FH); clockgen bench
     - fixed; vfc bench met at tt (swap_cases_inconsistent 0); clockgen bench not finished
   * - 29
     - The injection budget left out the VCM-side top-plate switches.
     - moderate
     - The VCM-side top-plate switches are small gates too (row 23); the 0.25 fC budget is not yet measured.
     - centring bench (not built)
     - open
   * - 30
     - A conversion deck with both runs, and a centring run to a settled centre, cost too much CPU time.
     - moderate
     - Each conversion run gets its own deck; the centring bench takes its figure from the drift over three periods. Neither is built yet.
     - timed CI run
     - pending
   * - 31
     - A slow bias start-up pushes the loop start late.
     - moderate
     - The first phi1 transfer comes at least 1.5 us after EN and the first integrate half within 5 us.
     - startup bench; clockgen bench (wake_us)
     - fixed in clockgen; clockgen bench stops at its time limit, so first_transfer_us is listed
   * - 32
     - The first cut's clockgen loses or doubles phi2 transfers.
     - serious
     - The phi2 queue is a pair of Johnson counters, requests clocked by F2 and grants by the transfer flop, and a transfer latch is set by one level that needs a pending request, a finished sample time and no guard, and cleared by the transfer one-shot; the grants count finished transfers.
     - clockgen bench at every corner and both speeds (lost_transfers)
     - redesigned again: the request and grant counters are clocked by 4 ns edge pulses and see their next state about 17 ns later; the clockgen bench at tt, fast speed, gave one transfer per pulse and matched a 0.1 ns-step reference (design notes); its rows are as the last CI run printed them
   * - 33
     - Pending reasons that do not match what the runs show.
     - moderate
     - Each pending row gives the measured figure and its cause, or says that the cause is not known.
     - review of signoff/pending at each landing
     - done for this landing: every pending row gives its figure or the reason it has none
   * - 34
     - clockgen's sequence changes with the integration method.
     - serious
     - clockgen is synchronous to CLK except for the phi2 engine above, and its analog delays only set non-overlap and the two one-shots.
     - clockgen bench under trapezoidal integration and under gear
     - open, listed: under trapezoidal integration, with 5 fF on every node and a timestep grid at the CLK edges, the clockgen bench at tt matched a 0.1 ns-step reference; under gear one phi2 transfer was doubled, inside one 8 ns step across the end of a transfer (design notes)
   * - 35
     - At the end of a transfer the top-plate and bottom-plate switches of Ca open together, and the bottom-plate gate's kick (0.43 V on the plate) reaches the summing node through Ca; integrator 2's steps were 43 to 54 mV instead of 55 mV.
     - serious
     - Every bottom-plate phase falls one delay stage (about 2.5 ns) after its top-plate phase.
     - mismatch bench at tt without mismatch
     - fixed; the charge error of an integrate half no longer depends on kx (design notes)
   * - 36
     - S5's own gates move about 40 fC into CF3 in each integrate half, against the 0.6 fC that the 44 uV budget allows, and the loop answers with an f2/f1 shift of about 9% at kx = 0.
     - serious
     - Not fixed: sizing the six gates alike gave 20 to 40 fC per half, and unequal sizes more. The cure needs S5 to switch while CF3 is held and the auto-zero ties the summing node to VCM.
     - mismatch bench at tt; ratio and parasitic benches
     - open, listed
