* redpoll-bridge analog core
* The switch timing arrives as clockgen's requests (the _R ports), and QV and
* FSEL return to it.

.subckt redpoll_core VDD VSS VCM VREFP VREFN SPEED E1 E2 EC F2 QV FSEL
+ P1S_R P1T_R P2S_R P2T_R FP_R FT_R FSIGN_R SW_R ISO_R AZ_R CHS_R FH_R HOLD_R VRST_R ENA_R

* phase drivers
xphases VDD VSS P1S_R P1T_R P2S_R P2T_R FP_R FT_R FSIGN_R SW_R ISO_R AZ_R CHS_R FH_R HOLD_R VRST_R ENA_R
+ P1S P1SB P1T P1TB P1C P1CB P1TL P1TLB P1TU P1TUB P1TD P1TDB
+ P2S P2SB P2T P2TB P2C P2CB P2TL P2TLB P2TU P2TUB P2TD P2TDB
+ FP FPB FT FTB FAB FABB FAR FARB SW ISO AZ AZB CHS CHSB FH HOLD HOLDB VRST ENA
+ phases

* bias
xbias VDD VSS ENA SPEED IOTA1 IOTA2 IOTA3 IVI ICMP IPSI IOS bias

* excitation integrators
xexc VDD VSS VCM VREFP VREFN E1 E2 IOTA1 IOTA2 VB VR
+ P1S P1SB P1T P1TB P1TU P1TUB P1TD P1TDB
+ P2S P2SB P2T P2TB P2TU P2TUB P2TD P2TDB
+ FP FPB FT FTB FAB FABB FAR FARB HOLD HOLDB PORB
+ P1C P1CB P1TL P1TLB P2C P2CB P2TL P2TLB
+ exc_core

* loop integrator, which drives S5 and the isolation gates from SW and ISO
xloop VDD VSS VCM EC V3 VCH IOTA3 SW AZ AZB ISO CHS CHSB loop_int

* VFC, reset in power-down with its phase restarting at the release
xvfc VDD VSS VCH VCM SPEED VRST IVI ICMP IPSI FH FSEL F2I QV VB VR vfc

* select flop
* It samples the latch state one stage after FH, so that both timing
* capacitors are held before the flop decides which one carries the phase.
xfhd FH VSS VSS VDD VDD FHD sky130_fd_sc_hd__clkdlybuf4s50_1
xvrb VRST VSS VSS VDD VDD VRSTB sky130_fd_sc_hd__inv_1
xfsel FHD QV VRSTB VSS VSS VDD VDD FSELQ sky130_fd_sc_hd__dfrtp_1
xfselo FSELQ VSS VSS VDD VDD FSEL sky130_fd_sc_hd__buf_2

* F2 output buffer
xf2 F2I VSS VSS VDD VDD F2 sky130_fd_sc_hd__buf_2

* wire loads
CW1 FHD VSS 5f
CW2 FSELQ VSS 5f
CW3 FSEL VSS 10f
.ends redpoll_core
