* Whole circuit with clockgen in d_cosim
.option klu
.include spice/exc_core.spice
.include spice/loop_int.spice
.include spice/redpoll_core.spice

* bridges at the logic's inputs and at the phase drivers' inputs
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
.model clockgen_logic d_cosim simulation="$ROOT/build/cosim/clockgen_cosim.so"

.subckt redpoll_mixed VDD VSS VCM VREFP VREFN CLK SPEED EN RSTB E1 E2 EC F2

* analog core
xcore VDD VSS VCM VREFP VREFN SPEED E1 E2 EC F2 QV FSEL
+ P1S_R P1T_R P2S_R P2T_R FP_R FT_R FSIGN_R SW_R ISO_R AZ_R CHS_R FH_R HOLD_R VRST_R ENA_R
+ redpoll_core

* clockgen
ain [CLK RSTB EN SPEED QV FSEL] [dclk drstb den dspeed dqv dfsel] logic_in
alogic [dclk drstb den dspeed dqv dfsel]
+ [dp1s dp1t dp2s dp2t dfp dft dfsign dsw diso daz dchs dfh dhold dvrst dena dawake] clockgen_logic
aout [dp1s dp1t dp2s dp2t dfp dft dfsign dsw diso daz dchs dfh dhold dvrst dena]
+ [P1S_R P1T_R P2S_R P2T_R FP_R FT_R FSIGN_R SW_R ISO_R AZ_R CHS_R FH_R HOLD_R VRST_R ENA_R] logic_out
.ends redpoll_mixed
