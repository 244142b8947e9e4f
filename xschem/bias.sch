v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p_en lab=EN}
C {devices/ipin.sym} -400 -140 0 0 {name=p_speed lab=SPEED}
C {devices/opin.sym} -400 -120 0 0 {name=p_iota1 lab=IOTA1}
C {devices/opin.sym} -400 -100 0 0 {name=p_iota2 lab=IOTA2}
C {devices/opin.sym} -400 -80 0 0 {name=p_iota3 lab=IOTA3}
C {devices/opin.sym} -400 -60 0 0 {name=p_ivi lab=IVI}
C {devices/opin.sym} -400 -40 0 0 {name=p_icmp lab=ICMP}
C {devices/opin.sym} -400 -20 0 0 {name=p_ipsi lab=IPSI}
C {devices/opin.sym} -400 0 0 0 {name=p_ios lab=IOS}
T {Bias reference} -400 -300 0 0 0.5 0.5 {}
T {Every output sources into an NMOS diode of its load. EN low pulls the mirror gates to VDD} -400 60 0 0 0.25 0.25 {}
T {and the cores off. SPEED low turns off three quarters of IOTA1 to IOTA3, ICMP and IOS.} -400 90 0 0 0.25 0.25 {}
T {Output units are pfet_01v8 W=1 L=2 at 1/6 uA, repeated with mult.} -400 120 0 0 0.25 0.25 {}
T {control inverters} -60 -95 0 0 0.35 0.35 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 1 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=ENB}
T {enable complement} -50 45 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 260 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=SPEED}
C {devices/lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=SPEEDB}
T {speed complement} 210 45 0 0 0.2 0.2 {}
T {constant-gm core} -60 125 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 220 0 1 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 250 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {core diode, moderate inversion} -50 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 220 0 0 {name=M2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 0 {name=l9 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 240 220 0 1 {name=l10 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 280 250 0 0 {name=l11 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 280 220 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {K = 4 for gm = 1/R} 210 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 220 0 0 {name=R1 W=1 L=61.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 190 0 0 {name=l13 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 520 250 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 220 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {sets 3.33 uA core current} 470 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=M3 L=2 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 250 0 0 {name=l16 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 760 220 0 1 {name=l17 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 800 190 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 220 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {20 units, 3.33 uA} 730 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=M4 L=2 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l20 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l21 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {mirror diode, 20 units} 990 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 220 0 0 {name=CW1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l24 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {wire load gate line} 1250 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 440 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 410 0 0 {name=l26 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 0 470 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {wire load core} -50 485 0 0 0.2 0.2 {}
T {core start-up} -60 565 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M5 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l28 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 660 0 1 {name=l29 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 20 690 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 660 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {weak kick so the core cannot latch it} -50 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 660 0 0 {name=M6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 0 {name=l32 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 240 660 0 1 {name=l33 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 280 630 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 660 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {weak pull-up, below 1 uA} 210 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 660 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l36 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 500 660 0 1 {name=l37 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 540 690 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 660 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {sense, holds SU low when running} 470 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 660 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 630 0 0 {name=l40 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 760 660 0 1 {name=l41 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 800 690 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 660 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {start-up off in power-down} 730 705 0 0 0.2 0.2 {}
T {power-down of the core} -60 785 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l44 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 880 0 1 {name=l45 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 850 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 880 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {mirror gates to VDD} -50 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 880 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 850 0 0 {name=l48 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 240 880 0 1 {name=l49 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 280 910 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 880 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {core diode off} 210 925 0 0 0.2 0.2 {}
T {speed-switched gate line} -60 1005 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l52 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l53 sig_type=std_logic lab=SPEED}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l54 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {gate line switch, n side} -50 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l56 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 240 1100 0 1 {name=l57 sig_type=std_logic lab=SPEEDB}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l58 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {gate line switch, p side} 210 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l60 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 500 1100 0 1 {name=l61 sig_type=std_logic lab=SPEED}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {three quarters off at SPEED low} 470 1145 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1100 0 0 {name=CW3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 1070 0 0 {name=l64 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 780 1130 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {wire load switched line} 730 1145 0 0 0.2 0.2 {}
T {outputs from the constant-gm core} -60 1225 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M14 L=2 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l66 sig_type=std_logic lab=IOTA1}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l67 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {1.67 uA always} -50 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1320 0 0 {name=M15 L=2 W=1 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l70 sig_type=std_logic lab=IOTA1}
C {devices/lab_pin.sym} 240 1320 0 1 {name=l71 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 280 1290 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {5 uA at fast speed} 210 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1320 0 0 {name=M16 L=2 W=1 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1350 0 0 {name=l74 sig_type=std_logic lab=IOTA2}
C {devices/lab_pin.sym} 500 1320 0 1 {name=l75 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 540 1290 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l77 sig_type=std_logic lab=VDD}
T {2.5 uA always} 470 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1320 0 0 {name=M17 L=2 W=1 nf=1 mult=45 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l78 sig_type=std_logic lab=IOTA2}
C {devices/lab_pin.sym} 760 1320 0 1 {name=l79 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l81 sig_type=std_logic lab=VDD}
T {7.5 uA at fast speed} 730 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=M18 L=2 W=1 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l82 sig_type=std_logic lab=IOTA3}
C {devices/lab_pin.sym} 1020 1320 0 1 {name=l83 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l85 sig_type=std_logic lab=VDD}
T {2.5 uA always} 990 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1320 0 0 {name=M19 L=2 W=1 nf=1 mult=45 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l86 sig_type=std_logic lab=IOTA3}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l87 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 1320 1290 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1320 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {7.5 uA at fast speed} 1250 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M20 L=2 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l90 sig_type=std_logic lab=IOS}
C {devices/lab_pin.sym} -20 1540 0 1 {name=l91 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l93 sig_type=std_logic lab=VDD}
T {0.5 uA always} -50 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1540 0 0 {name=M21 L=2 W=1 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 0 0 {name=l94 sig_type=std_logic lab=IOS}
C {devices/lab_pin.sym} 240 1540 0 1 {name=l95 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 280 1510 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l97 sig_type=std_logic lab=VDD}
T {1.5 uA at fast speed} 210 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1540 0 0 {name=M22 L=2 W=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l98 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 500 1540 0 1 {name=l99 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 540 1510 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1540 0 0 {name=l101 sig_type=std_logic lab=VDD}
T {0.83 uA always} 470 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1540 0 0 {name=M23 L=2 W=1 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l102 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 760 1540 0 1 {name=l103 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 800 1510 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1540 0 0 {name=l105 sig_type=std_logic lab=VDD}
T {2.5 uA at fast speed} 730 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1540 0 0 {name=M24 L=2 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l106 sig_type=std_logic lab=IPSI}
C {devices/lab_pin.sym} 1020 1540 0 1 {name=l107 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 1510 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l109 sig_type=std_logic lab=VDD}
T {3.33 uA, not scaled} 990 1585 0 0 0.2 0.2 {}
T {threshold-referenced core for IVI} -60 1665 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=M25 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l110 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l111 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {weak inversion, Vgs sets IVI} -50 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1760 0 0 {name=M26 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1730 0 0 {name=l114 sig_type=std_logic lab=PBV}
C {devices/lab_pin.sym} 240 1760 0 1 {name=l115 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 280 1790 0 0 {name=l116 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {follower, forces Vgs across R2} 210 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1760 0 0 {name=R2 W=0.35 L=168 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l118 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1760 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {Vgs/R2 = 3 uA} 470 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1760 0 0 {name=M27 L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l121 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 760 1760 0 1 {name=l122 sig_type=std_logic lab=PBV}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1760 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {lvt for headroom at 1.7 V cold} 730 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1760 0 0 {name=M28 L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l125 sig_type=std_logic lab=PBV}
C {devices/lab_pin.sym} 1020 1760 0 1 {name=l126 sig_type=std_logic lab=PBV}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {mirror diode} 990 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1760 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1730 0 0 {name=l129 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1300 1790 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {loop compensation, 50 fF} 1250 1805 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1980 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l131 sig_type=std_logic lab=PBV}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire load gate line} -50 2025 0 0 0.2 0.2 {}
T {start-up and power-down of the IVI core} -60 2105 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=M29 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l133 sig_type=std_logic lab=PBV}
C {devices/lab_pin.sym} -20 2200 0 1 {name=l134 sig_type=std_logic lab=SUV}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {weak kick so the core cannot latch it} -50 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2200 0 0 {name=M30 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2230 0 0 {name=l137 sig_type=std_logic lab=SUV}
C {devices/lab_pin.sym} 240 2200 0 1 {name=l138 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 280 2170 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {weak pull-up, below 1 uA} 210 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2200 0 0 {name=M31 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l141 sig_type=std_logic lab=SUV}
C {devices/lab_pin.sym} 500 2200 0 1 {name=l142 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {sense, same size as M25} 470 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2200 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2170 0 0 {name=l145 sig_type=std_logic lab=SUV}
C {devices/lab_pin.sym} 760 2200 0 1 {name=l146 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 800 2230 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {start-up off in power-down} 730 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2200 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2230 0 0 {name=l149 sig_type=std_logic lab=PBV}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l150 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1060 2170 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {mirror gates to VDD} 990 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2200 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2170 0 0 {name=l153 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1280 2200 0 1 {name=l154 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1320 2230 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 2200 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {follower gate to VSS} 1250 2245 0 0 0.2 0.2 {}
T {IVI output} -60 2325 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2420 0 0 {name=M35 L=2 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l157 sig_type=std_logic lab=IVI}
C {devices/lab_pin.sym} -20 2420 0 1 {name=l158 sig_type=std_logic lab=PBV}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {3 of 4 units, 2.25 uA} -50 2465 0 0 0.2 0.2 {}
