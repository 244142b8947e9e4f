Design review
=============

Each row is a failing case found against the plan, with the change that answers it and the run
that covers it. Rows 1 to 11 come from the first review of the plan, rows 12 to 16 from the
second, rows 17 to 34 from the review of the first cut and of the plan's changes that followed
it, rows 35 and 36 from runs of the third cut, rows 37 to 40 from runs of the fourth, rows 41 to 48 from the review of the fourth cut's cost and start state, and row 49 from a run of the fifth cut's VFC at slow transistors and 85 °C. The status column says what the last run showed.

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
     - Two timing capacitors take turns, so no reset time is lost, and Rd·CT cancels the
       comparator delay. The residue is +0.90 ns at fast and -9.72 ns at slow speed (vfc bench,
       tt), and the loop study with those residues reads f2/f1 = 1.125 × 1.003 and × 0.997
       within 0.0024% FS over 4096 cycles (35 ns gave 0.22% FS).
     - ``make study`` (long gates with the measured residues); vfc bench (vfc_residue_fast,
       vfc_residue_slow); lock bench on transistors (not built)
     - fixed in the VFC and shown by the study; the transistor lock run and the comparator
       offset cancellation of row 26 are not built, listed
   * - 13
     - A fraction sample inside the comparator delay gives the ending half nothing for an
       almost complete VFC cycle.
     - serious
     - One decision serves both: FH holds both timing capacitors, and the select flop, clocked
       one stage later, picks the held voltage that is the phase and gives the swap to the
       ending half or the next (row 28).
     - vfc bench (vfc_swap_at_hold, swaps 0.5 ns either side of FH and of the flop clock);
       logic bench (logic_half_mismatches)
     - handled: 0 inconsistent cases at tt on this cut, 0 half mismatches in the logic bench
   * - 14
     - The controller opens its gate before the loop has settled after a large sensor change.
     - serious
     - The controller waits 112 f1 cycles (14 fsw periods) after START before it opens the
       gate. The loop study, from the state held at kx = -1/3 with the sensor at +1/3, is within
       0.1% after 48 us. The controller is not built yet.
     - ``make study``; a second conversion deck at kx = +1/3 from the state held at kx = -1/3
       (not built)
     - pending, listed
   * - 15
     - OTA offset and injection move the excitation triangle by (Ca Vos + Qinj)/CD.
     - serious
     - Not fixed. Over 16 mismatch samples at tt the settled centres are -20.6 to +53.2 mV for
       E1 and -39.8 to +74.6 mV for E2 (sigma 23 and 31 mV) against 60 mV at 3 sigma. In the
       ratio deck, without mismatch, E2's held start lies 412 mV below VCM (cause not traced).
       Auto-zeroing OTA1 and OTA2, or a larger CF, is not done.
     - mismatch bench (centres per sample); centring bench (not built); settle bench at
       ss_cold (swing_v)
     - open, listed
   * - 16
     - The power-down bench leaves out the controller's running clock.
     - moderate
     - The controller's clock stops in an integrated clock gate when it is idle, and START
       opens that gate asynchronously. The controller is not built yet; the powerdown bench runs
       clockgen's synthesised logic as transistors with CLK at 16 MHz (12.5 nA, CI run of this cut).
     - powerdown bench on the top cell with the controller (not built)
     - pending, listed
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
     - fixed in the logic: the wake-up sequence of 75 slots (4.7 us at fast speed) is checked slot by slot by the logic bench (logic_output_pattern, 0 errors); the transistor clockgen bench is gone
   * - 20
     - OTA3 runs open loop for 500 ns between ISO opening and AZ closing.
     - moderate
     - AZ follows ISO through gate delays, and ISO stays while AZ is high, so the gaps are a few ns.
     - clockgen bench
     - fixed: the phase drivers keep ISO and AZ break-before-make, 1.9 to 4.4 ns (phases bench, three corners)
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
     - fixed as row 20 (phases bench, phases_iso_az_gap)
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
     - fixed; vfc bench met at tt (swap_cases_inconsistent 0); the logic bench places swaps within one slot either side of FH (0 half mismatches); the select flop now sits in redpoll_core, clocked one stage after FH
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
     - fixed in the logic: resume after 24 bias slots and 3 release slots, first integrate half 75 slots (4.7 us) after EN at fast speed (logic bench pattern check)
   * - 32
     - The first cut's clockgen loses or doubles phi2 transfers.
     - serious
     - The phi2 queue is a pair of Johnson counters, requests clocked by F2 and grants by the transfer flop, and a transfer latch is set by one level that needs a pending request, a finished sample time and no guard, and cleared by the transfer one-shot; the grants count finished transfers.
     - clockgen bench at every corner and both speeds (lost_transfers)
     - fixed: clockgen is synchronous logic; the logic bench shows no lost, doubled or invented transfer at both speeds, RTL and netlist, with swaps at random times up to 3 f1
   * - 33
     - Pending reasons that do not match what the runs show.
     - moderate
     - Each pending row gives the measured figure and its cause, or says that the cause is not known.
     - review of signoff/pending at each landing
     - done for this landing: every pending row gives its figure or the reason it has none
   * - 34
     - clockgen's sequence changes with the integration method.
     - serious
     - clockgen is synchronous to CLK only (rtl/clockgen.sv) and runs in d_cosim; only the phase drivers' non-overlap and the select flop's delay are analog
     - logic bench on the RTL and the synthesised netlist; phases bench under trapezoidal integration (the phases cell gave the same sequence under gear within 0.12 ns)
     - fixed: the race went with the asynchronous phi2 engine
   * - 35
     - At the end of a transfer the top-plate and bottom-plate switches of Ca open together, and the bottom-plate gate's kick (0.43 V on the plate) reaches the summing node through Ca; integrator 2's steps were 43 to 54 mV instead of 55 mV.
     - serious
     - Every bottom-plate phase falls one delay stage (about 2.5 ns) after its top-plate phase.
     - mismatch bench at tt without mismatch
     - fixed; the charge error of an integrate half no longer depends on kx (design notes)
   * - 36
     - S5's own gates move about 40 fC into CF3 in each integrate half, against the 0.6 fC that the 44 uV budget allows, and the loop answers with an f2/f1 shift of about 9% at kx = 0.
     - serious
     - The cause is the drive: each complementary pair from clockgen is its signal and the inverse one inverter later. loop_int now drives S5 itself from SW, the parking side fully open before the summing side closes, each gate's nfet inside its pfet's interval, and each side reaches the summing node or VCM through 2 kOhm, so that an opening gate's charge goes onto EC at both edges and cancels between them.
     - loop_charge bench (loop_switch_charge) at every corner and both speeds; mismatch bench at tt without mismatch
     - reduced, open and listed: S5 leaves +0.2 to +0.3 fC per period at tt, -0.6 fC at ff_hot and -1.9 fC at ss_cold (loop_charge bench); the mismatch bench without mismatch read 0.5033, 0.9942 and 1.9831 against 0.437, 0.907 and 1.859 (design notes)
   * - 37
     - The isolation gates of CF3 leave charge on its floating plates at the start of every auto-zero slot, -16 fC per period at tt; the mismatch bench, which reads the integrate half only, does not see it.
     - serious
     - The isolation nfets are driven by an inv_4 and the pfets by a buf_8 from ISO, so that the nfets open a little before the pfets; five pairs of cells were tried.
     - loop_charge bench (loop_switch_charge)
     - reduced, open and listed: +2.5 fC at tt, +2.0 fC at ss_cold and +0.4 fC at ff_hot per slot (loop_charge bench, design notes); no pair of drive cells tried keeps it within the budget at every corner
   * - 38
     - In auto-zero OTA3 drives only its wire, since CF3 is isolated, and the small gates' resistance with INN's capacitance adds a pole inside its unity-gain loop: 25 degrees of phase margin at tt and -29 at ss_cold, where v3 swung by 0.47 V in the slot. The stability bench had returned CAZ to VCM and showed 65 degrees.
     - serious
     - loop_int switches 10 pF onto the output through a transmission gate during auto-zero, and the stability bench's auto-zero configuration now follows loop_int (CAZ to the summing node, the second small gate to VCM, the load).
     - stability bench at every corner (ota_phase_margin); loop_charge bench at ss_cold
     - fixed: 73 to 87 degrees in auto-zero, and +2.0 fC per slot at ss_cold instead of -162 fC (design notes)
   * - 39
     - One accepted timestep of 14 to 15 ns carried the end of a phi2 transfer and the whole 5 ns grant clock pulse, so the grant counter did not step and the transfer ran twice (40 transfers for 32 pulses in the clockgen bench at tt in CI).
     - serious
     - Every deck that simulates clockgen runs with a charge tolerance of 1 fC and a step limit of 2 ns.
     - logic bench (logic_lost_transfers)
     - superseded: the transistor clockgen and its integration settings are gone with the synchronous logic (row 41)
   * - 40
     - The power-down current rose to 295 nA, because six clock gates switched at every CLK edge in power-down.
     - moderate
     - The five domain gates take their clock from the run gate, which stops in power-down.
     - powerdown bench at tt
     - fixed: 128 nA at tt (powerdown bench, signoff sim, design notes)
   * - 41
     - The 42.5 us closed loop of the ratio deck took 60 minutes at tt on one core (85 s per simulated us), because clockgen held 1830 of the circuit's 2400 transistors and forced a fine integration, so no whole-circuit row had a figure in CI.
     - serious
     - clockgen is synchronous SystemVerilog on a 16 MHz CLK, run in d_cosim (built with Verilator, because Icarus runs once per ngspice process); bridges stand only at the logic's inputs and the phase drivers' inputs; the phase drivers are 257 transistors.
     - timed runs by hand at tt (design notes); timed CI run
     - reduced, open: about 11 s per simulated us at tt against 5 (design notes)
   * - 42
     - A dead slot in the phi2 cycle makes it 7 slots, so from 2.3 f1 every half carries 8 packets whatever f2 is.
     - serious
     - A phi2 cycle is a transfer of 4 slots and one sample slot; transfers start in slots 0 to 55.
     - logic bench at 3 f1 at every swap phase, both speeds (logic_half_mismatches)
     - fixed: 0 halves that disagree with FSEL, RTL and netlist
   * - 43
     - A packet invented or lost across a power-down moves E2's centre by 55 mV and f2 by 0.18% 100 us after enable.
     - serious
     - The logic parks right after a swap whose request stays queued, resets the VFC, and releases it 2.5 slots before the counter resumes; the synchroniser is loaded with the present QV while parked.
     - logic bench (logic_powerdown_packets); settle bench (centre_shift_steps)
     - fixed in the logic: 0 in the logic bench; settle bench in CI
   * - 44
     - A clock gate that stops clockgen with the controller leaves the core awake, a sequential gate at CLK draws 0.2 to 0.4 uA, and an asynchronous combinational gate can pass a runt to every flop.
     - serious
     - One and2 at the CLK input opened by EN or a falling-edge hold flop; the first edges clock only the EN synchroniser; a dlclkp opened by it or the awake flag, which falls two slots after the core is parked.
     - logic bench (logic_clock_stops_awake, logic_clock_runs_asleep); powerdown bench with CLK running
     - fixed: 0 and 0 in the logic bench; 12.5 nA in power-down at tt (powerdown bench, CI run of this cut, synthesised logic as transistors)
   * - 45
     - A clock enable saves only data toggles, so the logic draws 30 to 35 uA at both speeds.
     - moderate
     - At slow speed a second dlclkp, enabled by a 2-bit prescaler, passes every fourth edge.
     - supply_current_slow with the logic's current
     - open: the ratio deck does not yet add the logic's current
   * - 46
     - A transistor run of the logic costs minutes per fsw period, and a powerdown bench that reaches READY through a conversion needs 144 us of the whole circuit.
     - moderate
     - The powerdown bench starts in the parked state that the logic's reset gives, the same state that a power-down leaves.
     - powerdown bench
     - fixed: 8.6 minutes at tt, of which about 2 minutes load the netlist
   * - 47
     - The fourth cut's closed loop read r compressed by about 0.9% at tt.
     - serious
     - Traced first to row 48; the rest is to be traced from the ratio deck with the held start.
     - ratio deck at tt
     - open: see README for the CI figure
   * - 48
     - Every whole-circuit deck fired the power-on reset, so E1 and E2 started at VCM, 30 to 80 mV from their settled centres, and the damping added up to 1% to a half's charge.
     - serious
     - Every deck starts from the held state: an operating point with CF1, CF2, CF3 and CH forced, the settled centres from the drift over one period near the balance, and the logic reset into its parked state; the decks print the centres of the first period and of the read window.
     - ratio, parasitic, settle and mismatch decks; held start measure tests
     - fixed in the decks; figures in README
   * - 49
     - Slow, 85 °C, high passives: the VFC topped out at f2/f1 = 1.87, below the 2.0 that kx = +1/3 needs.
     - serious
     - The ramp limiter copies the trip current; the ceiling follows 1/(R4·CT).
     - vfc_top bench
     - fixed: 2.16 to 2.18
