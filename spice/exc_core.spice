* Excitation integrators
* Integrator 1 steps E1 on phi1, integrator 2 steps E2 on phi2 and takes the
* fraction of a packet on FT. CF1 and CF2 are held at both plates in power-down
* and reset to VCM at power-on only.

.subckt exc_core VDD VSS VCM VREFP VREFN E1 E2 IOTA1 IOTA2 VB VR
+ P1S P1SB P1T P1TB P1TU P1TUB P1TD P1TDB
+ P2S P2SB P2T P2TB P2TU P2TUB P2TD P2TDB
+ FP FPB FT FTB FAB FABB FAR FARB HOLD HOLDB PORB
+ P1C P1CB P1TL P1TLB P2C P2CB P2TL P2TLB

* integrator 1
xota1 VDD VSS VCM S1 E1 IOTA1 ota_fc
xh1a S1 F1A HOLDB HOLD VDD VSS tgate
xh1b F1B E1 HOLDB HOLD VDD VSS tgate
* CF1 and CF2 are 2 pF, so 12 steps of 55 mV stay within +/-0.33 V
xcf1 F1A F1B sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1 F1A F1B POR PORB VDD VSS tgate
* unity gain while CF1 is held, so that E1 stays near VCM at wake-up
xu1 S1 E1 HOLD HOLDB VDD VSS tgate

* input branch 1
* Top-plate switches are small gates, because Ca settles through 20 kOhm in
* a few ns and their injection reaches CF on every packet. Bottom-plate
* switches open after them (P1C, P1TL), so theirs does not.
xca1 A1T A1B sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58 $ 0.275 pF, 55 mV steps on CF1
xa1s A1T VCM P1S P1SB VDD VSS tgate_small
xa1t A1T S1 P1T P1TB VDD VSS tgate_small
xa1c A1B VCM P1C P1CB VDD VSS tgate
xa1p A1B VREFP P1TU P1TUB VDD VSS tgate
xa1n A1B VREFN P1TD P1TDB VDD VSS tgate

* damping 1, CD = CF/128
xcd1 D1X D1Y sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64 $ 15.6 fF
xd1xs D1X VCM P1C P1CB VDD VSS tgate
xd1xt D1X E1 P1TL P1TLB VDD VSS tgate
xd1ys D1Y VCM P1S P1SB VDD VSS tgate_small
xd1yt D1Y S1 P1T P1TB VDD VSS tgate_small

* integrator 2
xota2 VDD VSS VCM S2 E2 IOTA2 ota_fc
xh2a S2 F2A HOLDB HOLD VDD VSS tgate
xh2b F2B E2 HOLDB HOLD VDD VSS tgate
xcf2 F2A F2B sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr2 F2A F2B POR PORB VDD VSS tgate
xu2 S2 E2 HOLD HOLDB VDD VSS tgate

* input branch 2, opposite reference in each half
xca2 A2T A2B sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58 $ matched to Ca1
xa2s A2T VCM P2S P2SB VDD VSS tgate_small
xa2t A2T S2 P2T P2TB VDD VSS tgate_small
xa2c A2B VCM P2C P2CB VDD VSS tgate
xa2p A2B VREFN P2TU P2TUB VDD VSS tgate
xa2n A2B VREFP P2TD P2TDB VDD VSS tgate

* damping 2, on each phi2 packet
xcd2 D2X D2Y sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64 $ 15.6 fF
xd2xs D2X VCM P2C P2CB VDD VSS tgate
xd2xt D2X E2 P2TL P2TLB VDD VSS tgate
xd2ys D2Y VCM P2S P2SB VDD VSS tgate_small
xd2yt D2Y S2 P2T P2TB VDD VSS tgate_small

* fraction branch
* The same capacitor and the same two levels serve both signs, so the up and
* down fractions match and the chains' offset cancels over a half.
xcp PA PB sky130_fd_pr__cap_mim_m3_1 w=10.67 l=10.67 $ 0.234 pF: Cp (VB - VR) over the full phase span of 0.470 V is one packet, 0.4 V on Ca
xpab PA VB FAB FABB VDD VSS tgate
xpar PA VR FAR FARB VDD VSS tgate
xpbs PB VCM FP FPB VDD VSS tgate_small
xpbt PB S2 FT FTB VDD VSS tgate_small

* power-on reset
xpor VDD VSS POR PORB exc_por

* wire loads
CW1 S1 VSS 30f
CW2 S2 VSS 40f
CW3 E1 VSS 40f
CW4 E2 VSS 40f
CW5 A1B VSS 8f
CW6 A2B VSS 8f
CW7 PA VSS 8f
.ends exc_core

* Power-on reset
* A slow RC against the supply ramp holds POR high for about 1 us; in steady
* state the node sits at VDD and the block draws only leakage.
.subckt exc_por VDD VSS POR PORB
xr VDD RC VSS sky130_fd_pr__res_high_po_0p35 l=350 $ 320 kOhm
xc RC VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, tau 1 us
xi1 RC VSS VSS VDD VDD N1 sky130_fd_sc_hd__inv_1
xi2 N1 VSS VSS VDD VDD PORB sky130_fd_sc_hd__inv_2
xi3 PORB VSS VSS VDD VDD POR sky130_fd_sc_hd__inv_2
.ends exc_por
