* Loop integrator
* S5 takes EC to the summing node while SW is high and parks it on VCM
* otherwise. OTA3 is auto-zeroed through CAZ while CF3 is isolated at both
* plates; CH samples the output once a period for the VFC.
*
* The gates of S5 and of the isolation switches are driven here from SW and
* ISO. Each S5 gate's nfet conducts only inside the interval in which its pfet
* conducts, and S5 opens one side before it closes the other. Each side of S5
* reaches the summing node or VCM through 2 kOhm, so that the charge of a gate
* that opens goes onto EC, and the charge that the parking side leaves there
* at the rise of SW is the charge that the summing side takes back when it
* closes. The isolation nfets open a little before their pfets. With the
* complementary drive that clockgen gives (the inverse one inverter later)
* and no series resistors, each S5 gate moved about 14 fC and the isolation
* about 16 fC into CF3 per period (design notes).

.subckt loop_int VDD VSS VCM EC V3 VCH IOTA3 SW AZ AZB ISO CHS CHSB

* S5 drive: parking nfet off, parking pfet off, summing pfet on, summing nfet
* on, one delay stage apart, and the reverse order at the fall of SW
xsd1 SW VSS VSS VDD VDD SW_D1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ one stage, a few hundred ps
xsd2 SW_D1 VSS VSS VDD VDD SW_D2 sky130_fd_sc_hd__clkdlybuf4s50_1
xsd3 SW_D2 VSS VSS VDD VDD SW_D3 sky130_fd_sc_hd__clkdlybuf4s50_1
xssn SW SW_D3 VSS VSS VDD VDD SSN sky130_fd_sc_hd__and2_4 $ summing nfets, 60 um of gate
xssp SW_D1 SW_D2 VSS VSS VDD VDD SSP sky130_fd_sc_hd__nand2_4 $ summing pfets, 162 um
xspp SW_D1 SW_D2 VSS VSS VDD VDD SPP sky130_fd_sc_hd__or2_4 $ parking pfets
xspn SW SW_D3 VSS VSS VDD VDD SPN sky130_fd_sc_hd__nor2_4 $ parking nfets

* S5, three gates in parallel for 0.7 kOhm
xs5a EC SUMS SSN SSP VDD VSS tgate
xs5b EC SUMS SSN SSP VDD VSS tgate
xs5c EC SUMS SSN SSP VDD VSS tgate
xp5a EC VCMS SPN SPP VDD VSS tgate
xp5b EC VCMS SPN SPP VDD VSS tgate
xp5c EC VCMS SPN SPP VDD VSS tgate
xrs5 SUMS SUM VSS sky130_fd_pr__res_high_po W=1 L=5.2 $ 2 kOhm: EC settles with 14 pF x 2.6 kOhm, 36 ns
xrp5 VCMS VCM VSS sky130_fd_pr__res_high_po W=1 L=5.2 $ 2 kOhm, the same for the parked half

* isolation drive: the nfets open a little before the pfets; of five pairs
* of cells tried, this one left the least charge over the three corners
* (loop_charge bench, design notes)
xicn ISO VSS VSS VDD VDD ICN sky130_fd_sc_hd__inv_4 $ two 20 um nfets
xicp ISO VSS VSS VDD VDD ICP sky130_fd_sc_hd__buf_8 $ two 54 um pfets

* CF3 isolated at both plates during auto-zero and power-down
xi3a SUM F3A ICN ICP VDD VSS tgate
xi3b F3B V3 ICN ICP VDD VSS tgate
xcf3 F3A F3B sky130_fd_pr__cap_mim_m3_1 w=46.75 l=46.75 $ 4.4 pF, loop gain 0.67 at kx = +1/3

* OTA3 with series auto-zero capacitor
xcaz SUM INN sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ 4 pF, 20x the input pair's gate
xota3 VDD VSS VCM INN V3 IOTA3 ota_fc
xaz1 INN V3 AZ AZB VDD VSS tgate_small $ 10 uV step on CAZ at tt
xaz2 SUM VCM AZ AZB VDD VSS tgate_small
* load on the output in auto-zero: with CF3 isolated the output carried
* only its wire, and the small gates' resistance with INN's capacitance left
* 25 degrees of phase margin at tt and none at ss_cold (stability bench)
xazl V3 VZL AZ AZB VDD VSS tgate $ in series with the load, above its zero OTA3's gain is below 1
xczl VZL VSS sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71 $ 10 pF: 72 to 87 degrees in auto-zero

* hold capacitor for the VFC
xch1 V3 VCH CHS CHSB VDD VSS tgate_small
xch VCH VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, droop and injection below 0.1 mV

* wire loads
CW1 SUM VSS 40f
CW11 SUMS VSS 20f
CW12 VCMS VSS 20f
CW13 VZL VSS 10f
CW2 INN VSS 15f
CW3 V3 VSS 30f
CW4 VCH VSS 15f
CW5 SSN VSS 20f
CW6 SSP VSS 30f
CW7 SPN VSS 20f
CW8 SPP VSS 30f
CW9 ICN VSS 10f
CW10 ICP VSS 15f
.ends loop_int
