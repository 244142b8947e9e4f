# redpoll-bridge

redpoll-bridge is a closed-loop switched-capacitor capacitance-to-frequency converter for differential MEMS capacitive sensors on SKY130. It balances the sensor until C1·f1 = C2·f2, so the ratiometric output r = (f2 − f1)/(f2 + f1) equals (C1 − C2)/(C1 + C2), linear in the measurand and independent of C0 and of parasitic capacitance to ground. The method follows "A Closed-loop Capacitance-to-Frequency Converter for Single-Element and Differential Capacitive Sensors" (Areekath, George and Reverter), section II.

```
 VREFP VREFN VCM
      |                 E1 ---||--- C1 ---+
  +---v-----------+      |                 |        +------------+
  | exc_int 1     |------+                 +--EC--->| loop_int   |--v3--+
  | (phi1, S1)    |                        |  S5    | (CF3, AZ)  |      |
  +---------------+      E2 ---||--- C2 ---+        +------------+      |
  +---------------+      |                                              v
  | exc_int 2     |------+                          +------------+   +-----+
  | (phi2, S2,    |<------------- drives -----------| phases     |   | vfc |--F2
  |  fraction)    |<------------- VB, VR ------------------------------|     |
  +---------------+                                 | (hd cells) |   +-----+
        ^                                           +------------+    |  ^
        +---------------- phi1, S1, S2, S5, AZ -----^  requests      QV  FH, FSEL
                                                    +------------+    |  |
                   CLK (16 MHz), SPEED, EN -------->| clockgen   |<---+  |
                                                    | (SV, sync) |-------+
                                                    +------------+
  bias (constant gm, start-up) feeds every OTA and the VFC
```

## Features

- Differential capacitive sensor, 2 pF per side, kx up to ±1/3, 10 pF of parasitic capacitance on each electrode
- f1 = 1 MHz or 250 kHz from a 16 MHz clock, fsw = f1/8
- Switch timing from synchronous SystemVerilog (rtl/clockgen.sv), synthesised to sky130_fd_sc_hd cells, with the clock stopped in power-down; phase drivers of hd cells make every switch drive
- Excitation integrators and loop integrator on one folded-cascode OTA, transmission-gate switches, MIM capacitors
- Fraction branch: the VFC phase is sampled at each guard start, so the loop integrates charge continuously in phase and settles as (1 − g) per fsw period
- Guard window before each fsw edge, with waiting VFC pulses transferred after the edge
- Auto-zeroed loop integrator with a once-per-period hold of the VFC input
- Duty-cycled: the state is held at both plates of every integrating capacitor in power-down

## Characteristics

Every unmet or unbuilt row is listed, with its reason, in signoff/pending; the design notes give the runs. All figures below come from transistor schematics (no layout is extracted yet, and the model is not built), except the logic bench's, which come from the RTL and the synthesised netlist in Icarus. The whole-circuit rows of this cut run in CI for the first time; their figures are those that the CI run printed, given in signoff/pending where a row is not met.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Closed loop, f2/f1 at kx = −1/3, 0, +1/3, this cut (clockgen in d_cosim, held start) | tt, fast speed: 0.3674, 0.9524, 1.9265 (19.4% FS before, 16.5% FS after zero correction), analog core 542.8 uA; tt, slow speed: 0.7357, 1.0258, 2.0397 (27.2% FS before), 200.3 uA; ff_hot, fast speed: 0.2611, 0.9300, 1.8943 (34.2% FS after); ss_cold: no reading; all unmet and listed, the logic's current not yet added | function_typical: 0.75% FS before zero correction; ratio_error: 0.3% FS after it, core extracted | ratio deck, CI run of this cut |
| Closed loop, f2/f1 at kx = −1/3, 0, +1/3, tt, fast speed | 0.50327, 1.00167, 1.98646 (0.45% FS before, 0.56% FS after zero correction); supply 561 uA at kx = +1/3 | function_typical: 0.75% FS before zero correction, at both speeds; ratio_error: 0.3% FS after it, core extracted | ratio deck by hand at tt, fast speed, fourth cut (transistor clockgen, 43 to 68 minutes a point); the slow speed has not been run to its end |
| Core without its VFC, F2 at the balance ratio: error over 16 mismatch samples, tt | 29.7 to 39.0% FS, all from kx = −1/3 (equivalent f2/f1 0.762 to 0.865), unmet and listed; settled centres E1 −20.6 to +53.2 mV, E2 −39.8 to +74.6 mV | ratio_error_mismatch: 0.4% FS in each sample; centring: 60 mV at 3 sigma | mismatch bench, `signoff sim` on this cut |
| Loop integrator switch charge per period, no packet | +2.74 fC (tt), +0.08 fC (ss_cold), −0.27 fC (ff_hot), fast speed | loop_switch_charge: ±0.6 fC | loop_charge bench, CI run of the fourth cut |
| clockgen logic, RTL and synthesised netlist | 0 lost, extra or guard-started phi2 transfers, 0 halves that disagree with FSEL, 0 halves off 64 slots, 0 clock stops with the core awake, 0 power-down packet errors, 0 unknown outputs after reset | the logic rows, each 0 | logic bench, `signoff sim` on this cut |
| Phase drivers, shortest non-overlap; ISO/AZ gap; bottom-plate delay | 9.24, 15.31, 6.43 ns; 2.72, 4.39, 1.89 ns; 1.56, 2.31, 1.11 ns (tt, ss_cold, ff_hot) | 5 ns; 1 to 15 ns; 0.5 ns | phases bench, `signoff sim` on this cut |
| Power-down current, tt, CLK running at 16 MHz, synthesised logic as transistors | 12.5 nA | powerdown_current: 200 nA | powerdown bench, CI run of this cut |
| Worst OTA phase margin | 72.7 degrees (auto-zero, ff_hot) | ota_phase_margin: 60 degrees | stability bench, CI run of the fourth cut, three corners |
| OTA A0 and gm at 150 uA | 77.5 to 80.9 dB, 0.94 to 1.21 mS (tt, ss_cold, ff_hot) | ota_gain, ota_gm | ota bench, CI run of the third cut |
| Transmission gate Ron; S5 (three gates) | up to 1.77 kOhm; up to 595 Ohm | 2 kOhm; 800 Ohm | tgate bench, CI run of the third cut |
| Bias start-up | 1.03 to 1.36 us | bias_startup | startup bench, CI run of the third cut |
| VFC at tt, fast speed | f2/f1 0.237, 1.384 and 2.571 at VIN − VCM of −0.1, 0 and +0.1 V, 2.885 at VDD; delay residue +0.90 ns (−9.72 ns at slow speed); phase non-linearity 0.115%; droop 0.084% | the vfc rows | vfc bench, `signoff sim` on this cut |
| Closed loop at kx = +1/3, ss, 85 °C, 1.9 V, high passives, fast speed | f2/f1 = 2.0976, v3 from 0.922 to 1.187 V in the read window | balance at 2.0 | ratio deck by hand from the folder that `signoff sim` wrote, with first periods aimed at 1.0 and 2.0 and a raised iteration limit for the operating point (design notes) |
| VFC top of range, VIN − VCM up to +0.45 V, fast and slow speed | 2.884 and 2.890 (tt), 2.357 and 2.355 (ss_cold), 3.539 and 3.567 (ff_hot); 2.158 and 2.176 at ss, 85 °C, high passives, 1.7 and 1.9 V, fast speed | vfc_top and vfc_top_slow_hot: at least 2.0 | vfc_top bench, `signoff sim` on this cut |

## Getting started

The project needs the tools of this machine image: ngspice, xschem, Icarus Verilog, Verilator, Yosys, Tcl, make and `signoff`, the sign-off tool that judges every row of the specification. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Run one conversion of the whole circuit at kx = +1/3, typical corner, fast speed (it prints f2/f1 and r):

```
make convert
```

Run the tests of the project's own measurements and the loop study:

```
make test
```

Both targets install the Debian packages they need when they are missing, netlist the xschem cells and build clockgen for the decks first. `make convert` runs a first fsw period and a 42.5 us closed loop of the whole circuit, about 10 minutes on one thread on this machine, not the 5 minutes aimed at. `make signoff` runs the whole sign-off, `make sim BENCH=ratio CORNER=tt` one bench at one corner, `make logic_bench` the logic bench on the RTL and the synthesised netlist, and `make study` the loop study.

## Pins

The IP is two cells that you place side by side: redpoll_core (spice/redpoll_core.spice), the analog core with its phase drivers, and clockgen (rtl/clockgen.sv), the switch timing synthesised to sky130_fd_sc_hd cells. Each request output of clockgen drives the _R input of the same name on redpoll_core (p1s to P1S_R, through ena to ENA_R), and QV and FSEL of redpoll_core return to the qv and fsel inputs of clockgen, as the whole-circuit testbenches connect them (benches/lib/core.spice).

### redpoll_core

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VCM | input | VDD/2 from the system reference |
| VREFP, VREFN | input | VCM + 0.4 V and VCM − 0.4 V |
| SPEED | input | 1 for f1 = CLK/16, 0 for f1 = CLK/64; tie it to clockgen's speed |
| E1, E2 | output | excitation of the sensor electrodes C1 and C2 |
| EC | input | common sensor electrode |
| F2 | output | VFC pulses at f2 |
| QV | output | VFC latch state, to clockgen's qv |
| FSEL | output | VFC select flop, sampled one stage after FH, to clockgen's fsel |
| P1S_R, P1T_R, P2S_R, P2T_R, FP_R, FT_R, FSIGN_R, SW_R, ISO_R, AZ_R, CHS_R, FH_R, HOLD_R, VRST_R, ENA_R | input | switch requests from clockgen |

### clockgen

| Pin | Direction | Function |
|---|---|---|
| clk | input | 16 MHz master clock |
| rst_n | input | active-low asynchronous reset; assert it at power-up |
| en | input | 1 runs the converter, 0 powers it down with the loop state held |
| speed | input | 1 for f1 = clk/16, 0 for f1 = clk/64 |
| qv, fsel | input | from QV and FSEL of redpoll_core |
| p1s, p1t, p2s, p2t, fp, ft, fsign, sw, iso, az, chs, fh, hold, vrst, ena | output | switch requests, to the _R inputs of redpoll_core |
| awake | output | high while en is high and until two slots after the core is parked; the logic clock stops when it falls |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: tgate, tgate_small, ota_fc, bias, vfc, phases |
| rtl/ | clockgen in synthesisable SystemVerilog, with its clock-gating cells |
| spice/ | exc_core, loop_int and redpoll_core, hand-written SPICE |
| benches/ | ngspice decks of every row, and the shared measurement scripts in benches/lib |
| model/ | the packet-level loop in real-number SystemVerilog and its study |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | tests of the project's own measurements (cases in tests/cases) |
| doc/ | design notes and the design review |
