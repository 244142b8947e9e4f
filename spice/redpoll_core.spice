* redpoll-bridge analog core

.subckt redpoll_core VDD VSS VCM VREFP VREFN CLK SPEED EN E1 E2 EC F2

* bias
xbias VDD VSS ENA SPEED IOTA1 IOTA2 IOTA3 IVI ICMP IPSI IOS bias

* timing
xclk VDD VSS CLK SPEED EN PORB F2I QV IOS
+ P1S P1SB P1T P1TB P1TU P1TUB P1TD P1TDB P2S P2SB P2T P2TB P2TU P2TUB P2TD P2TDB
+ SW SWB FH FSEL FP FPB FT FTB FAB FABB FAR FARB AZ AZB ISO ISOB CHS CHSB HOLD HOLDB ENA
+ P1C P1CB P1TL P1TLB P2C P2CB P2TL P2TLB
+ clockgen

* excitation integrators
xexc VDD VSS VCM VREFP VREFN E1 E2 IOTA1 IOTA2 VB VR
+ P1S P1SB P1T P1TB P1TU P1TUB P1TD P1TDB
+ P2S P2SB P2T P2TB P2TU P2TUB P2TD P2TDB
+ FP FPB FT FTB FAB FABB FAR FARB HOLD HOLDB PORB
+ P1C P1CB P1TL P1TLB P2C P2CB P2TL P2TLB
+ exc_core

* loop integrator, which drives S5 and the isolation gates from SW and ISO
* alone; clockgen's SWB and ISOB serve only clockgen itself here
xloop VDD VSS VCM EC V3 VCH IOTA3 SW AZ AZB ISO CHS CHSB loop_int

* VFC, reset with HOLD so that its swap count starts with clockgen's
xvfc VDD VSS VCH VCM SPEED HOLD IVI ICMP IPSI FH FSEL F2I QV VB VR vfc

* F2 output buffer
xf2 F2I VSS VSS VDD VDD F2 sky130_fd_sc_hd__buf_2
.ends redpoll_core
