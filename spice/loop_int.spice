* Loop integrator
* S5 takes EC to the summing node while SW is high and parks it on VCM
* otherwise. OTA3 is auto-zeroed through CAZ while CF3 is isolated at both
* plates; CH samples the output once a period for the VFC.

.subckt loop_int VDD VSS VCM EC V3 VCH IOTA3 SW SWB AZ AZB ISO ISOB CHS CHSB

* S5, three gates in parallel for 0.7 kOhm
xs5a EC SUM SW SWB VDD VSS tgate
xs5b EC SUM SW SWB VDD VSS tgate
xs5c EC SUM SW SWB VDD VSS tgate
xp5a EC VCM SWB SW VDD VSS tgate
xp5b EC VCM SWB SW VDD VSS tgate
xp5c EC VCM SWB SW VDD VSS tgate

* CF3 isolated at both plates during auto-zero and power-down
xi3a SUM F3A ISOB ISO VDD VSS tgate
xi3b F3B V3 ISOB ISO VDD VSS tgate
xcf3 F3A F3B sky130_fd_pr__cap_mim_m3_1 w=46.75 l=46.75 $ 4.4 pF, loop gain 0.67 at kx = +1/3

* OTA3 with series auto-zero capacitor
xcaz SUM INN sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ 4 pF, 20x the input pair's gate
xota3 VDD VSS VCM INN V3 IOTA3 ota_fc
xaz1 INN V3 AZ AZB VDD VSS tgate_small $ 10 uV step on CAZ at tt
xaz2 SUM VCM AZ AZB VDD VSS tgate_small

* hold capacitor for the VFC
xch1 V3 VCH CHS CHSB VDD VSS tgate_small
xch VCH VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, droop and injection below 0.1 mV

* wire loads
CW1 SUM VSS 40f
CW2 INN VSS 15f
CW3 V3 VSS 30f
CW4 VCH VSS 15f
.ends loop_int
