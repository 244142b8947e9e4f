# Design notes

## Loop study

The packet-level loop (model/redpoll_loop.sv) was run by `make study` (model/loop_study.sv in Icarus). It advances the VFC phase at a constant f2 within each fsw period, samples CH at the start of the parked half, counts F2 edges between guard starts, adds the sampled fraction of a packet at both ends of the integrate half and updates v3 by ΔV(C1·N1 − C2·count)/CF3. The reading is taken as the transistor benches take it, from interpolated F2 edge times over exactly two fsw periods after 24 µs. Each start state is 2% off the balance, and four start phases of the VFC were tried at each point; the table gives the worst.

| Speed | Fraction branch | kx = −1/3 | kx = 0 | kx = +1/3 |
|---|---|---|---|---|
| fast | yes | 0.016% FS | 0.000% FS | 0.033% FS |
| fast | no | 1.33% FS | 1.50% FS | 4.24% FS |
| slow | yes | 0.001% FS | 0.19% FS | 0.44% FS |
| slow | no | 1.33% FS | 1.50% FS | 3.54% FS |

Without the fraction branch the reading shows the start state, or a step of a whole packet, as the review found. With it the loop error falls as (1 − g) per fsw period. The loop gain at kx = +1/3 was chosen as g = 0.67, which gives g = 1.0 at kx = 0 and 1.34 at kx = −1/3, so that |1 − g| is 1/3 at both ends of the range. With KVFC = 10·f1 per volt that needs CF3 = 4.4 pF (CF3 = KVFC·C2·ΔV/(2·fsw·g)).

After enable, f2 over one fsw period from a start 2% off reads +2.0, +0.66, +0.22, +0.073 and +0.024% in successive periods at fast speed, kx = +1/3, so it is within 0.1% from 24 µs on. From a held state that is 0.05% off (the leakage budget) it is within 0.1% at once.

The slow speed does not meet the plan's claim. At 250 kHz the fsw period is 32 µs, so a reading that starts at 24 µs begins before the first CH update and still carries a third of the start error (0.66% of the ratio from a 2% start). The slow-speed reading therefore depends on the accuracy of the start state that the benches compute from the VFC curve, and the study's 0.44% FS at kx = +1/3 is within the 0.75% FS of the typical-corner row only because that row allows for it.

A fraction branch whose up and down transfers differ by 1% in gain leaves a steady error of up to 0.24% FS at kx = −1/3, because the sampled phase is arbitrary and does not cancel between the two transfers. The fraction branch therefore takes both signs from one capacitor and the same two buffered levels (the held ramp VB and the reset level VR), exchanging only which level is sampled and which is transferred. The two levels' offset then cancels between the start and the end of each integrate half.

A comparator delay plus reset of 35 ns makes f2 lock to a half-integer packet count: at f2/f1 = 1.125 ± 0.3% the 4096-cycle gate reads 1.1250 and 1.1249, errors of ±0.22% FS. The whole-packet test points are not affected. This is open and listed in signoff/pending against the model's non-linearity row.

## Whole-circuit integration

### The VFC does not start in the whole-circuit decks

The stand-alone VFC instances that give each whole-circuit deck its start state did not oscillate in a tt run at fast speed: CT ramped to VDD and the comparator never tripped. Under `method=gear` with `reltol=1e-4`, which the vfc bench uses, the same instances ran at 0.40, 1.03 and 2.09 times f1 for VIN − VCM = −0.07, −0.02 and +0.06 V. That setting cost 3.3 CPU-minutes for 12 µs of the three VFCs alone, so the whole-circuit decks run with the default integration and stop at the VFC curve with an error. The cause inside the VFC was not found in this cut. The whole-circuit rows therefore have no transistor figure yet and are listed in signoff/pending.

### clockgen did not start in its reset state

With only an initial condition on clockgen's internal reset net, the mismatch bench (tt, fast) showed SW edges at 2.0 and 6.0 µs instead of 4 and 8 µs, auto-zero in the wrong cycles and phi2 requests that were never served. The loop integrator then took tens of millivolts of error charge in one fsw period. The power-on reset of exc_core now fires at t = 0 in every whole-circuit deck (an initial condition on its RC node), so clockgen starts from RSTB and CF1 and CF2 start at VCM, as after a real power-up. This fix has not been simulated in a closed loop yet.

### The F2 measure found the same edge twice

In a curve run the edge search, restarted 1 ps after an edge, found the same crossing again between the same two timepoints. The search now restarts a quarter of the last cycle past the edge. A first fix that asked for the second crossing after the edge skipped every other edge. The known-signal tests in tests/run.tcl caught both (their readings came out at half the frequency), and the present search passes them.

### Switch charge injection against the auto-zero budget

The transmission gate sized for 2 kOhm at ss_cold (nfet 20 µm, pfet 54 µm) injects 1.9 to 3.3 fC into 1 pF when it opens, which is 0.5 to 0.8 mV on the 4 pF auto-zero capacitor against the 44 µV that the parasitic row allows. The auto-zero and CH switches are now a small gate (nfet 1 µm, pfet 2.7 µm), whose step on CAZ is 10 µV at tt, −20 µV at ss_cold and 68 µV at ff_hot (tgate bench). ff_hot is still over 44 µV and is listed.

### Simulation cost

The core without its VFC (three OTAs, clockgen, exc_core and loop_int) took 6.3 to 8.3 s per simulated µs at tt on one thread, against the plan's 4 s. A trapezoidal-error limit of 20 instead of 7 cut it by 18%; gear doubled it. Neither was adopted. With the second clockgen and the integration below, the same core takes about 160 s per simulated µs (next section).

## Second cut

### The two-capacitor VFC

The VFC is now two 2 pF timing capacitors that take turns under a level-sensitive set-reset latch, each with a series resistor (Rd·CT equal to the comparator delay), a source-degenerated input pair, a current limiter and a low-side offset current that keeps F2 running at low VIN. A comparator that stays high keeps its own capacitor in reset, and HOLD resets both, so the VFC restarts from any state. Both capacitor voltages are held at FH, and VB (the held ramp) and VR (the reset level) are buffered onto the fraction capacitor. The vfc bench (`signoff sim signoff/redpoll.toml vfc --corner tt` on this cut) met every vfc row at tt at both speeds: f2/f1 0.237 at VIN − VCM = −0.1 V and 2.55 at +0.1 V, delay residue +0.78 ns at fast and −9.9 ns at slow speed, phase non-linearity 0.11%, 0 of the swaps 0.5 ns either side of the hold disagreeing with the select flop, 6 F2 edges from both capacitors at VDD. The full phase span is 0.471 V at fast and 0.469 V at slow speed, so the fraction capacitor is now 0.234 pF (0.4 V on Ca = 0.275 pF is one packet). The vfc rows run at tt only in this cut; the other corners come with the corner work.

### A clockgen that loses phi2 transfers in simulation

The second clockgen (two Johnson counters for the phi2 requests and grants, a transfer flop clocked by the level GO) read f2/f1 = 2.59 instead of 2.0 in the mismatch bench at tt, kx = +1/3, F2 driven at the balance ratio. Three causes were found, one after the other:

1. The mismatch bench drove Q as a free-running square wave, so its parity did not match the count of F2 pulses after the hold. Q now comes from a flop that toggles on each swap and is held at 0 by HOLD, as in the VFC.
2. The kit's hd netlists have no junction areas, so their internal nodes carry a few fF, and ngspice's default charge tolerance (10 fC) is larger than the whole swing of such a node. The truncation-error control then does not see them: timesteps of 0.4 to 3.6 ns crossed clock edges and one-shot thresholds, and flops changed state at the wrong clock edge or with no edge (a Johnson counter stepped at a falling clock edge, a grant flop advanced with no transfer). Each of five integration settings (trtol 20, default, gear, charge tolerance 1e-15 and 1e-16 with trapezoidal and gear) gave a different sequence. Adding 3 fF of wire load on every clockgen net did not change that.
3. GO, the transfer flop and the grant counter formed a loop whose GO pulse lasted about 1 ns, the time for the grant to catch up with the request. Inside one long timestep the grant advanced and the transfer flop never set. The transfer flop is now a latch with reset (dlrtp): GO sets it, the one-shot clears it, and GO falls with RDY, which needs 80 ns of P2S before it can rise again. The grants are clocked when the transfer ends, so PEND stays high while a transfer runs, and no pulse of the phi2 engine is shorter than a phase.

With the latch, a reference run with 0.2 ns steps (the mismatch deck at tt and kx = +1/3 only, run by hand in ngspice from the folder that `signoff sim` wrote, 26 minutes for 9.7 µs) gave one transfer per F2 pulse, the pulse inside the guard transferred after the SW edge, 8 transfers in the integrate half and an equivalent f2/f1 of 1.969 at kx = +1/3 (ideal 2.0). A charge tolerance of 1e-16 with a truncation limit of 1 (the same hand run, 25.7 minutes) gave the same sequence and 2.019; a charge tolerance of 1e-16 alone still lost a transfer at the guard end (2.065), and gear at 1e-16 doubled some (1.43). The whole-circuit decks and the clockgen bench therefore run with `.option klu chgtol=1e-16 trtol=1`.

That integration costs about 160 s of CPU per simulated µs for the core without its VFC, so a ratio point (a 7 µs VFC curve and 40 µs of conversion) needs about two hours. The whole-circuit decks stop at the limits set in signoff/redpoll.toml and have no figure in this cut; they are listed in signoff/pending. The closed loop has not been run with the second clockgen and VFC.


## Third cut

### Flops that change state between timepoints

The second cut's integration (charge tolerance 0.1 fC, truncation limit 1) was checked against a reference run of the clockgen bench with steps of 0.1 ns at most (tt, fast speed, the first 8 µs, 14 minutes). It did not match: the grant counter of the phi2 queue stepped twice at one transfer, and the queue then ran a transfer every 350 ns with no F2 pulse (31 P2T edges against 20). Under the default integration the same bench started the cycle count one f1 cycle early (SW rose at 4.0 instead of 5.0 µs), because the hold flop's output fell 1 ns before its own clock edge. Under gear the grant flop missed a clean 3.4 ns clock pulse whose whole rising edge fell inside one 0.32 ns step, with its D input steady for 380 ns.

Two causes were found. The standard cells' internal nodes carry a few tenths of a fF, so trapezoidal integration lets them ring from one timepoint to the next, and a flop's storage loop can flip. And when a clock edge and the cell's internal transitions all fall inside one step, Newton's method can land the master or slave latch in either state, even with D steady. Every counter of clockgen had the second hazard at the clock edge that does not capture, where its D already differs from its Q.

Three changes were made:

1. Every node of the whole-circuit decks and of the clockgen bench gets 5 fF to ground (`.option cshunt`), an estimate of the junction and wire load that the kit's cell netlists leave out. The cells' edges then take a few tens of ps and are resolved.
2. A source that drives nothing puts breakpoints every 0.2 ns from the start of each CLK ramp to 1 ns after its end (benches/lib/clock_grid.spice), where every CLK-timed flop samples.
3. The phi2 queue's counters, whose clocks are not CLK, are clocked by 4 ns pulses made at the F2 edge and at the end of each transfer, and each sees its next state only two delay stages (about 17 ns) after its own output moved. D is then steady around both clock edges.

With these, the clockgen bench at tt, fast speed, under the default trapezoidal integration gave the same number of edges on every output as the reference and every edge within 15 ns of it (the added load slows the cells), in 107 s for 8 µs against 840 s. Gear with the same changes still doubled one phi2 transfer: it took one 8 ns step across the end of a transfer, inside which the ready one-shot's kick latch set. That case is open and listed with the gear check of the clockgen bench. The vfc bench keeps its own integration without the added load, so its delay residue has not been measured with the 5 fF that the VFC now carries in the whole circuit.

### Bottom-plate kick

The mismatch bench at tt with the new clockgen read an equivalent f2/f1 of 2.151 at kx = +1/3. Integrator 2's steps were 43 to 54 mV instead of 55 mV. At the end of each transfer the top-plate and bottom-plate switches of Ca opened together, the large bottom-plate gate kicked its plate by 0.43 V, and part of that charge reached the summing node through Ca while the top-plate gate was still closing. Each bottom-plate phase (P1C, P1TL, P2C, P2TL, and FAB and FAR from the fraction timing) now falls one delay stage (about 2.5 ns) after its top-plate phase, and the top-plate switches of Ca, CD and the fraction capacitor are small gates. The same bench then read 0.437, 0.907 and 1.859 at kx = −1/3, 0 and +1/3: the charge error of one integrate half is now the same at every kx (−8.2 to −9.1 mV on CF3), and it comes from S5 (next section).

### The charge that S5 itself moves

With the bottom-plate kick gone, the mismatch bench at tt, kx = 0, shows CF3 stepping by −5.1 mV at the SW rise and −4.1 mV at the SW fall, with no packet in either window. That is about −40 fC per integrate half from S5's three gates on each side, against the 0.6 fC that the parasitic row's 44 µV budget allows. The charge is the same in every half, so the loop answers it with a shift of f2/f1 of about q/(4·C2·ΔV), 9% at kx = 0. Three sizings were tried in the same bench (the pfet of all six gates 54, 32 and 24 µm wide, with the nfet at 20 µm): −9.2, −6.0 and −4.6 mV per half. A parking gate larger than the summing-side gate (54 and 24, 54 and 16, 80 and 24 µm) gave −12 to −19 mV, because the parking gate's charge at the SW rise was then no longer offset by the charge that the closing summing-side gate draws. None was adopted, since sizing alone does not come near 0.6 fC. The cure needs a change of the plan's timing, for example S5 switching while CF3 is held and the auto-zero ties the summing node to VCM, so that the charge goes to VCM. Until then every whole-circuit ratio row carries this error, and it is listed.

### Whole-circuit deck flow

The ratio deck had never reached its second sensor point. ngspice loses the deck for `alterparam` when a helper file is sourced after a `reset`, so the ratio and parasitic decks now source every helper that needs no run before the first reset and read each run's F2 edges from its saved plot after the last run. The settle deck set its clock-stop times before including the sensor file, whose defaults then replaced them, so CLK never stopped; they now follow the include. The whole circuit's operating point no longer converged after the changes above (gmin and source stepping failed and the transient operating point ran out of steps), so every whole-circuit run starts with `uic`, as a power-up with the held loop state on CF3 and CH.

### Cost

In a hand run of the ratio deck at tt, fast speed (`signoff sim`, with up to eight other runs beside it), the VFC curve that sets the start state took about 14 minutes and the closed-loop points about 20 to 30 minutes each, so the deck needed more than 90 minutes, against the plan's 15. The mismatch deck (the core without its VFC) takes 7 to 13 minutes for its three points. To keep a whole CI run near an hour, the ratio, parasitic and settle decks stop at short limits in signoff/redpoll.toml and their rows are listed; the closed-loop figures come from hand runs until the cost comes down.

## Fourth cut

### The charge that S5 and the isolation of CF3 move

A stand-alone deck of the loop integrator (S5, CF3, OTA3 with its bias, EC loaded as in the whole-circuit decks, no packet), run by hand in ngspice at tt, reproduced the third cut's S5 error: 23 fC at the rise of SW and 19 fC at its fall, 42 fC per period, and it showed a second error of −16 fC in each auto-zero slot, which the mismatch bench does not see because it reads CF3 over the integrate half only. The same deck is now the loop_charge bench (benches/loop_charge.sp), with a project row of ±0.6 fC per period, the summing node's 44 µV budget on the 14 pF of EC.

The cause is the drive, not the size. Every complementary pair from clockgen is the signal and its inverse one inverter later (111 ps on S5's gates at tt). With ideal, simultaneous gate drives one S5 gate left 0.3 fC per period instead of 9.8 fC behind a buf_4 and an inv_4, and the isolation 0.9 fC instead of 14 fC. The error grows with the skew, about 0.1 fC per ps for one S5 gate, so matching the two edges is not a fix that holds over corners. Four orders of the S5 edges were tried in the deck, each with the parking side opening fully before the summing side closes (one clkdlybuf4s50 stage apart) and each gate's nfet conducting inside or outside its pfet's interval. The net charge per period at tt, ff_hot and ss_cold was +6.4, +8.5 and +0.4 fC with the pfets last to open on both sides, −4.1, −7.0 and −3.2 fC with the nfets last, and about ±60 fC with one of each. In each case the two edges left about ±30 fC each, and only their difference remained.

That difference is set by where the charge of an opening gate goes. At the rise of SW the parking side opens onto EC, and what it leaves there reaches CF3 when the summing side closes. At the fall the summing side opens, and only the part that goes to the summing node reaches CF3. With 2 kOhm between each side of S5 and the summing node or VCM (high-resistance poly, 1 by 5.2 µm), almost all of an opening gate's charge goes onto the 14 pF of EC at both edges, so the charge that the parking side leaves at the rise is the charge that the summing side takes back when it closes. The net per period fell to +0.6, +1.3 and −0.3 fC with ideal 2 kOhm resistors (tt, ff_hot, ss_cold; 3 kOhm gave +0.4, +1.1 and −0.7 fC, and 1 kOhm on one side and 3 kOhm on the other up to 2.7 fC). EC then settles through S5 and 2 kOhm with a time constant of about 36 ns, against the plan's 30 to 60 ns, and the stability bench's loop configuration, which now carries the resistor, the isolation gates and the 4.4 pF of CF3, reads 124 degrees at tt.

The isolation gates leave charge on the two floating plates of CF3 only when they open, and the sign follows which device opens last: the nfet gates 336 ps before the pfet gates (an inverter against a buf_2) gave +6 fC per slot, 60 ps after them −7 fC at ff_hot. A series resistor at the plates did not help, because the plates float behind it. Five pairs of cells were tried for the nfet and pfet drives from ISO in the loop_charge bench (with the auto-zero load of the next section): inv_2 and buf_8 left +1.8, −3.5 and +2.1 fC per slot at tt, ff_hot and ss_cold; inv_1 and buf_8 +0.4, −7.6 and +2.3; inv_2 and buf_4 +2.6, +0.3 and +2.4; inv_1 and buf_4 +1.0, −4.7 and +2.5; inv_4 and buf_8 +2.5, +0.4 and +2.0. The last is used, as the smallest at its worst corner. None keeps the slot within the budget at every corner, and the ss_cold figure hardly moves with the drive, so a part of it has another cause, not traced yet. The drive of S5 and of the isolation is inside loop_int, from SW and ISO, so clockgen's SWB and ISOB now serve clockgen only.

The loop_charge bench (`signoff sim signoff/redpoll.toml loop_charge`, this cut) reads, per period at slow and fast speed, S5 +0.20 and +0.26 fC at tt, −1.89 fC at ss_cold and −0.57 and −0.60 fC at ff_hot, and the auto-zero slot +2.45 and +2.48, +1.98 and +1.97, +0.30 and +0.36 fC; the totals are +2.65 and +2.74, +0.08 and +0.08, −0.27 and −0.24 fC. The row fails at tt and is listed. The mismatch bench (the core without its VFC, by hand from the folder that `signoff sim` wrote, no mismatch, tt) read an equivalent f2/f1 of 0.5033, 0.9942 and 1.9831 at kx = −1/3, 0 and +1/3 on this cut (0.57% FS before and 0.83% FS after the zero correction), against 0.437, 0.907 and 1.859 in the third cut; before the auto-zero load and the last drive change it read 0.5018, 0.9918 and 1.9867. Its error is not the same charge at every kx (about +3.9, −2.5 and −2.5 fC per half on this cut), so a part of it has a cause other than the switches, not traced yet.

### Auto-zero, unstable

At ss_cold the small gate (nfet 1 µm, pfet 2.7 µm) conducts 57 kOhm at 0.94 V, against 3.7 kOhm at tt, because both devices are near threshold at mid-supply with 1.7 V of drive at −40 °C. In the loop_charge bench at ss_cold, fast speed, an auto-zero slot of 1 µs moved CF3 by −50 fC and one of 2 µs (the slot's real length) by −162 fC, and v3 swung from 0.68 to 1.15 V in it: OTA3 oscillated in unity gain. The stability bench had modelled that configuration with CAZ returned to VCM, so it showed 65 degrees at ss_cold. With CAZ returned to the summing node and the second small gate to VCM, as in loop_int, it showed 25 degrees at tt and −29 degrees at ss_cold. With CF3 isolated the output carries only its wire, so OTA3's unity-gain frequency is over 200 MHz, and the small gates' resistance with INN's capacitance adds a pole inside it. loop_int now switches 10 pF onto the output through a transmission gate during auto-zero. Above the gate's zero OTA3's gain is below one, and the stability bench (all three corners, this cut) reads 74, 87 and 73 degrees in auto-zero at tt, ss_cold and ff_hot at fast speed, and 113 degrees or more in the loop configuration. The slot at ss_cold then moves +2.0 fC.

### A grant clock pulse inside one timestep

The clockgen bench in the last CI run gave 40 phi2 transfers for 32 F2 pulses at tt, fast speed. Each transfer was followed by a second one 346 ns later. Re-running its first 3.5 µs with the internal nets saved showed one accepted timestep of 14 ns that carried the end of the transfer, the rise of transfer_b and the whole grant clock pulse (about 5 ns), so the grant counter never stepped, the request stayed pending and the queue ran it again. A charge tolerance of 1 fC (below the 9 fC that a 5 fF node swings) cured that case but not a later one, a 15 ns step at 5.89 µs. A step limit of 2 ns gave one transfer for each pulse and a grant clock at each transfer end over the first 6.3 µs, for 25% more time (263 s against 212 s); 1 ns gave the same edges within 2 ns in 304 s. Every deck that simulates clockgen now runs with the charge tolerance of 1 fC and a step limit of 2 ns (benches/lib/integration.spice). The settle deck had allowed 100 ns steps. The clockgen bench at tt (`signoff sim`, this cut) then gave, at fast speed, 32 transfers for 32 pulses, no transfer started inside a guard, no half that disagrees with its swaps, 6.27 ns of non-overlap, wake-up at 4.70 µs and the first transfer at 2.21 µs, so every clockgen row at tt, fast speed, is met. The slow-speed run (134 µs) did not finish within its 30 minutes. The bench placed its guard cases from an FH delay measured once at tt, so at ss_cold and ff_hot the last CI run stopped with 'no swap fell within 3 ns of a guard start'. A first run to the first guard start now measures the delay at each corner and speed (1.71 ns at ff_hot against about 2.1 ns at tt), and at ff_hot, fast speed, the bench then met every clockgen row (swaps 0.42 ns before and 0.58 ns after the guard start, non-overlap 5.13 ns; `signoff sim`, this cut, 24 minutes). ss_cold has not been run on this cut, and the clockgen bench's limit is now 40 minutes. With the 2 ns limit a closed-loop point of the ratio deck takes about 45 to 70 minutes on one thread, so the ratio, parasitic and settle decks stop at 10, 5 and 5 minutes in CI and their rows are listed; the mismatch deck takes about 22 minutes for its three points.

### Power-down current

The power-down current had risen from the first cut's 61 nA to 295 nA in the last CI run. With CLK running, the input buffer drove six clock gates, whose internal nodes switched at every CLK edge in power-down, and each now carries the 5 fF node load. The five domain gates now take their clock from the run gate's output, which stops in power-down, so only the input buffer and one gate see CLK. The powerdown bench at tt (`signoff sim`, this cut, 16 minutes with other runs beside it) read 128 nA against 200 nA.

### First closed loop with the fourth cut

The ratio deck at tt, fast speed, was run by hand as three ngspice runs, one sensor point each, from the folder that `signoff sim` wrote for this cut (43, 51 and 68 minutes for the points at kx = −1/3, 0 and +1/3, with up to ten other runs beside them). It read f2/f1 = 0.50327, 1.00167 and 1.98646, which is 0.45% FS before the zero correction (function_typical allows 0.75% FS) and 0.56% FS after it (ratio_error allows 0.3% FS, on the extracted core), with 561 µA of supply current at kx = +1/3. The third cut's hand run had read 0.372, 0.840 and 1.938 (18.6% FS). The slow speed has not been run to its end, and in CI the ratio deck still stops at its time limit, so both rows stay listed.

### CI run of the fourth cut

The CI run of this cut took 100 minutes (6013 s), with the three closed-loop points above running beside it. It met loop_switch_charge at ss_cold and ff_hot (2.74 fC at tt), the powerdown row (128 nA), the phase margin (72.7 degrees worst) and every clockgen row wherever its run finished: every corner at fast speed and ff_hot at slow speed, with FH delays of 1.68 to 3.70 ns measured by the bench's first run. The clockgen runs at slow speed at tt and ss_cold stopped at 40 minutes. Of the 16 mismatch samples, 13 stopped at 25 minutes; the three that finished read 0.72, 0.97 and 1.05% FS after the zero correction. The ratio, parasitic and settle decks stopped at their limits, as planned.


## Fifth cut

### clockgen in SystemVerilog, run in d_cosim

clockgen is now synchronous logic (rtl/clockgen.sv) on CLK at 16 MHz, with a slot of 62.5 ns at fast speed and 250 ns at slow speed, where a prescaler and an integrated clock gate pass every fourth edge. The whole-circuit decks run it in ngspice's d_cosim, with bridges only at the logic's inputs and at the inputs of the phase drivers (xschem/phases.sch, sky130_fd_sc_hd cells), which make every complementary switch drive. The logic bench (`make logic_bench`) checks the RTL and the netlist that Yosys synthesises to hd cells; it found two faults in the first cut of the RTL, which were mended: VRST was released 2.875 slots before the counter at slow speed instead of 2.5, because the falling edge of the gated slow clock comes an eighth of a slot after its rising edge, and fsign left reset at 0 while the parked state carries 1. The power-down first waited for a swap whose next slot lay outside a phi1 transfer; with a periodic f2 the swap can stay inside the transfer for ever, so the logic now parks right after any swap in the auto-zero cycles, and a phi1 transfer cut by the hold resumes at the same slot with its charge kept.

d_cosim runs Icarus only once in an ngspice process ("This VVP simulation has already run and can not be reused"), and a second transient or a reset then gives no logic at all. The decks run several transients, so clockgen is built for d_cosim with Verilator (`make cosim`, ngspice's vlnggen), which runs again after every reset. The logic bench still runs Icarus.

### Simulation cost

The fourth cut's closed loop cost 85 s per simulated us at tt. The first mixed-mode deck cost 23 to 26 s per us (one thread, three runs of 3 to 11 us, with other runs beside it): 1400 MOSFETs, of which 838 were in the phase drivers, and about five Newton iterations per timepoint. Two changes brought it to about 11 s per us: the phase drivers were redrawn with x1 and x2 cells and RC delays (257 transistors), and CLK no longer passes an analog clock buffer before the bridge, because each of its edges had cost about 13 timepoints (half of all timepoints in an 11 us run). KLU, a 2 fF node load, 1 ns bridge edges and gear were tried; KLU saves 40%, the others nothing. The 4-minute target for a 40 us point is not reached.

### The held start

Every whole-circuit deck now starts from the held state, with the logic reset into the parked state that a power-down leaves and exc_core's power-on reset held off. The first version started from uic with the voltages across CF1, CF2 and CF3 set as capacitor initial conditions: every drive node then starts at 0 V, the hold switches conduct for a few nanoseconds, and CF1 moved from -55 mV to -177 mV before the first slot (ratio deck at tt, kx = +1/3, first period). The runs now start from an operating point with both plates of each capacitor, the electrodes, the summing nodes and v3 forced, and CF1 moved by 0.2 mV before the resume and by 2.1 mV at it (a 2.5 us run by hand at tt, kx = +1/3, from the folder that signoff sim wrote). The step at the resume is not traced yet; the held start reads the first period after it, so the start state includes it.

The settled centre of each triangle comes from its drift over one fsw period from the resume, with the damping time CF/CD packets taken from the capacitors of the netlist (CF/CD is 142 in exc_core, not the 128 of the plan). A first period far from the balance does not serve for E2: CH moves f2 a few slots before the end of the period, and a fraction error does not cancel when consecutive guard starts see different VFC phases. A first run at kx = 0 from v3 - VCM = -0.04 V read f2/f1 = 0.848 and a centre of -365 mV, while the same waveform read at the balance gave +12 mV. Each deck therefore runs a first period from the design curve of the VFC (10 f1 per volt through f2/f1 = 1.4 at VCM), a second one moved to near the balance, and takes the held start and a second point of the VFC's curve from the second. The ratio deck takes its curve from two first periods (0.5 and 2 by the design curve) and the one near the balance at kx = 0, which gives the held start of all three points.

ngspice's `.if` breaks the kit's model parameters here (undefined rrdl, cp1f and others), so the decks cannot put the stand-alone curve VFCs or the logic's transistor run in a circuit of their own. Helpers are `*ng_script` files, which ngspice sources as scripts without creating a circuit; a sourced deck after a reset had replaced the circuit that the next reset loads.

### First closed loop of this cut

The ratio deck at tt, fast speed (`signoff sim` on 2eb836c, 14 minutes on one thread beside five other runs) read f2/f1 = 0.3648, 0.9406 and 1.9115 at kx = -1/3, 0 and +1/3, 19.8% FS before and 16.2% FS after the zero correction, with 542.9 uA in the analog core at kx = +1/3. E2 sat 250 to 340 mV below VCM in the read window, while the first periods gave settled centres within 5 mV at kx = 0 and -100 to -123 mV at kx = +1/3 (settle deck at tt and ff_hot). The mismatch bench, whose QV comes from the bench at the balance ratio, read 29.7 to 39.0% FS in the six samples that finished, with one C2 packet of charge in the integrate half at kx = -1/3 and almost none at kx = 0. Both point at E2's charge per half, in the phi2 or fraction drives or in the logic's ownership of swaps, rather than at the VFC; the cause has not been traced. The logic bench, which models the VFC and not the switches, reads 0 on every count.


## Sixth cut

### The VFC topped out below 2 f1 when slow and hot

At slow transistors, 85 °C and high passives the VFC's highest f2/f1 was 1.882 at 1.7 V and 1.866 at 1.9 V (vfc_top bench on the fifth cut's VFC, `signoff sim signoff/redpoll.toml vfc_top --corner ss_cold`, fast speed), so kx = +1/3, which balances at f2 = 2 f1, could not balance there. The limiter of the ramp current was a copy of IVI, a Vgs/R current that falls with temperature, while the trip level is R4 times a mix of IVI and the constant-gm IPSI, which rises with it. The ceiling therefore fell from 2.72 at ss_cold to 1.88 at 85 °C and rose to 3.9 at fast transistors and −40 °C. The limiter (M11 and M14) is now a copy of the trip current itself, at 0.54 of it, so that the ceiling follows 1/(R4·CT) and no longer the ratio of two references. Three attempts are recorded in the table below (runs of the VFC with its bias in the vfc_top stimulus, by hand, fast speed); the third is the one adopted, with the limiter scaled to 0.54 and R4 lengthened to 285.3 µm to keep the trip level at 0.474 V at tt.

| Attempt | tt, 27 °C | ss, 85 °C, high, 1.7 V | ff, 85 °C, high, 1.7 V | ff, −40 °C, low, 1.9 V |
|---|---|---|---|---|
| fifth cut | 2.61 | 1.88 | not run | 3.87 |
| limiter from the trip current, W = 4 µm, L = 2 µm | 2.82 | 2.14 | 1.98 | 3.88 |
| and R4 1 µm wide (0.35 µm before), against poly CD, which moved R4 by 7% between ss and ff | 2.91 | 2.16 | 2.09 | not run |
| and L = 4 µm for the trip mirror and the limiter | 2.84 | 2.15 | 2.12 | 3.91 |

The ceiling still spans 1/(R4·CT), 0.79 to 1.32 of its typical value over the passive corners, so it cannot stay both above 2 f1 at high passives and below 3 f1 at low passives. The design keeps it at 2.89 at tt, under the 3 f1 of the vfc_saturation row. The vfc_top bench on this cut (`signoff sim`, every row's corner) reads 2.884 and 2.890 at tt (fast and slow speed), 2.357 and 2.355 at ss_cold, 3.539 and 3.567 at ff_hot, and 2.158 and 2.176 at ss, 85 °C, high passives, 1.7 and 1.9 V. Above 3 f1, at ff_hot, the logic's queue cannot start a transfer for every swap, but a half still carries 12 packets, more than the 8 that kx = +1/3 needs, so the loop pulls f2 back down.

Below the knee the curve did not move at tt: 0.237, 1.384 and 2.571 at VIN − VCM of −0.1, 0 and +0.1 V and a residue of +0.90 ns and −9.72 ns at fast and slow speed (vfc bench, `signoff sim` at tt on this cut). At ss_cold the rate at +0.1 V is now 2.354, against 2.66 before, because the lower ceiling bends the curve there; f2 = 2 f1 is still reached at +0.05 V (2.000; vfc bench at ss_cold and ff_hot, `signoff sim` with this cut's VFC before the bench's last change). At ss, 85 °C and high passives, fast speed, the vfc bench reads 0.187 and 0.186 at −0.1 V, 0.985 and 0.967 at VCM, 1.810 and 1.782 at +0.1 V and 2.121 and 2.171 at VDD for 1.7 and 1.9 V, with residues of +0.96 and +0.14 ns, a phase non-linearity of 0.134 and 0.161% and no inconsistent swap case, so kx = +1/3 balances there with v3 above VCM + 0.1 V, near the knee.

### Latch chatter in a loose transient

Under ngspice's default charge tolerance with 2 ns steps, the VFC's set-reset latch toggled two or three times within a few ns at fast transistors and −40 °C, and once at tt and −40 °C, without a comparator edge, so the first runs of the vfc_top stimulus (by hand) read f2/f1 up to 7.7. The same run with a charge tolerance of 0.1 fC and 0.5 ns steps gave clean swaps at 2.39 (ff, −40 °C, high passives, 1.9 V). The chatter comes from the ringing of the cells' internal nodes under trapezoidal integration, as the tool notes describe, not from the circuit. The vfc_top bench therefore runs with the vfc bench's integration and fails on three F2 periods that differ by more than 10%. The whole-circuit decks run the VFC under the default integration and have not been run at fast and cold corners.

### The select flop of the vfc bench flipped in a long hold

After the VFC change the vfc bench read a droop of 49% at tt, fast speed. Inside one 0.86 ns step across a swap, the master latch of the bench's FSEL flop flipped with its clock held high, so VB switched to the capacitor in reset during the 6 µs hold. With steps of 0.2 ns the same run read 0.0004%. The phase run of the bench now takes steps of unit/5000. The bench's free run is also 11 f1 periods long instead of 7.5 and the swap cases stop one pair of ramps after swap 4, because at ss, 85 °C and high passives f2 at VCM is near f1 and the bench found no ninth swap.

### Closed loop on this cut

The ratio deck at tt, fast speed (`signoff sim` on this cut) read f2/f1 = 0.3674, 0.9524 and 1.9265 at kx = −1/3, 0 and +1/3, 19.4% FS before and 16.5% FS after the zero correction, and 542.8 µA in the analog core, against 0.3648, 0.9406, 1.9115 and 542.9 µA on the fifth cut. The held start put E2's centre at −412 mV from its first period at kx = 0 (f2/f1 = 0.933), and E2 stood 236 to 351 mV below VCM in the read window. A rerun of that deck by hand with CF2's voltage saved shows that this start, not the circuit, sets E2's centre: at kx = +1/3 the voltage across CF2, averaged over each fsw period, went −406, −378, −278, −250 and −219 mV, moving towards VCM every period, and the triangle reached −675 mV, beyond the ±0.4 V that OTA2 is designed to swing. The held start multiplies the drift of one period by the damping time (about 17 periods for E2 at kx = 0), so an error of a fraction of a packet in that first period puts E2 hundreds of mV off; the mismatch bench, whose QV comes at the balance ratio, finds its centres within 75 mV. It is one cause of the fast-speed error and was not changed in this cut. It is not the only one: in the CI run of this cut the slow-speed ratio deck at tt kept E2 within 11 mV of VCM and still read 0.7357, 1.0258 and 2.0397 (27.2% FS before the zero correction), and the mismatch bench, with E2 centred, carries about one C2 packet per half at kx = −1/3 alone. At ff_hot the same CI run read 0.2611, 0.9300 and 1.8943 (34.2% FS after the zero correction), with E2's held start 722 mV below VCM and 745 µA in the analog core, and at ss_cold the ratio deck stopped in its first period for lack of F2 edges, as at the slow, hot crossing below.

At ss, 1.9 V, 85 °C and high passives the ratio deck (`signoff sim` on this cut) stopped in its first period: from v3 − VCM = −0.09 V, the design curve's guess for f2/f1 = 0.5, the VFC ran at 0.28 f1 and gave too few F2 edges for the held-start window. A hand copy of that deck with first periods aimed at f2/f1 = 1.0 and 2.0 read 0.4672 at kx = −1/3 and 0.9820 at kx = 0, and its operating point at kx = +1/3 did not converge. With `.option itl1=1000 gminsteps=100 srcsteps=100` a second hand copy ran the point at kx = +1/3: f2/f1 = 2.0976 over 24 to 40 µs, with v3 from 0.922 to 1.187 V and E2 centred 105 mV below VCM in the read window. The loop now reaches the balance ratio there, where the fifth cut's VFC topped out at 1.866; it still carries the closed-loop error of tt.

### Centres of the excitation triangles over mismatch

The mismatch bench at tt (`signoff sim` on this cut, 16 samples) prints the settled centres that its held start finds from a first period at kx = 0 with QV at the balance ratio: −20.6 to +53.2 mV for E1 and −39.8 to +74.6 mV for E2, with a sigma of 23 and 31 mV. The budget of 60 mV at 3 sigma is not met, and one sample of E2 exceeds it on its own. OTA1 and OTA2 are not auto-zeroed, and CF is unchanged; the centring bench is not built. The same run reads 29.7 to 39.0% FS, all from kx = −1/3, where the equivalent f2/f1 is 0.762 to 0.865 against 0.5, about one C2 packet per integrate half; the cause is not known yet.
