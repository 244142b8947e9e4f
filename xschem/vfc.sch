v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p_vin lab=VIN}
C {devices/ipin.sym} -400 -140 0 0 {name=p_vcm lab=VCM}
C {devices/ipin.sym} -400 -120 0 0 {name=p_speed lab=SPEED}
C {devices/ipin.sym} -400 -100 0 0 {name=p_ivi lab=IVI}
C {devices/ipin.sym} -400 -80 0 0 {name=p_icmp lab=ICMP}
C {devices/ipin.sym} -400 -60 0 0 {name=p_ipsi lab=IPSI}
C {devices/ipin.sym} -400 -40 0 0 {name=p_fh lab=FH}
C {devices/opin.sym} -400 -20 0 0 {name=p_f2 lab=F2}
C {devices/opin.sym} -400 0 0 0 {name=p_vb lab=VB}
C {devices/opin.sym} -400 20 0 0 {name=p_vr lab=VR}
T {Voltage-to-frequency converter} -400 -300 0 0 0.5 0.5 {}
T {The pair steers IVI between its halves. The diode branch takes the VIN half less IVI/2, so CT charges} -400 80 0 0 0.25 0.25 {}
T {from Ia (no VIN) up to the limit set by M14 (about IVI). The trip level mixes IVI and IPSI so that the} -400 110 0 0 0.25 0.25 {}
T {full-scale frequency tracks CT over the corners. SPEED low adds three CT units, F2 is the reset pulse.} -400 140 0 0 0.25 0.25 {}
T {control inverters} -60 -95 0 0 0.35 0.35 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 1 {name=l1 sig_type=std_logic lab=SPEED}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=SPEEDB}
T {speed complement} -50 45 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 260 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=FH}
C {devices/lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=FHB}
T {hold complement} 210 45 0 0 0.2 0.2 {}
T {V-to-I bias from IVI} -60 125 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M1 L=4 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=IVI}
C {devices/lab_pin.sym} -20 220 0 1 {name=l6 sig_type=std_logic lab=IVI}
C {devices/lab_pin.sym} 20 250 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {IVI diode, 6 units} -50 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 220 0 0 {name=M2 L=4 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 0 {name=l9 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 240 220 0 1 {name=l10 sig_type=std_logic lab=IVI}
C {devices/lab_pin.sym} 280 250 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 220 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail of the VIN half, IVI} 210 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 220 0 0 {name=M3 L=4 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l13 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 500 220 0 1 {name=l14 sig_type=std_logic lab=IVI}
C {devices/lab_pin.sym} 540 250 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 220 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {tail of the VCM half, IVI} 470 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 220 0 0 {name=M4 L=4 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l17 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 760 220 0 1 {name=l18 sig_type=std_logic lab=IVI}
C {devices/lab_pin.sym} 800 250 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 220 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {IVI copy for the PMOS line} 730 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 220 0 0 {name=M5 L=8 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l21 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l22 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {PV diode, long L for ratio accuracy} 990 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 220 0 0 {name=M6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l25 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l26 sig_type=std_logic lab=IVI}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {IVI/6 for the cascode bias} 1250 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=M7 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l29 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -20 440 0 1 {name=l30 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 20 410 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 440 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {strong inversion, cascode gate} -50 485 0 0 0.2 0.2 {}
T {source-degenerated pair} -60 565 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M8 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} -20 660 0 1 {name=l34 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 690 0 0 {name=l35 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 660 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {weak inversion, VIN half} -50 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 660 0 0 {name=M9 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 630 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 660 0 1 {name=l38 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 280 690 0 0 {name=l39 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 280 660 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {VCM half, drain to VDD} 210 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 660 0 0 {name=R1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 630 0 0 {name=l41 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 520 690 0 0 {name=l42 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 500 660 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {degeneration, KVFC near 14 f1 per V} 470 705 0 0 0.2 0.2 {}
T {diode branch with offset and limiter replica} -60 785 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=M10 L=9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l44 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} -20 880 0 1 {name=l45 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 20 850 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 880 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {IVI/2.25 offset, sets the low knee} -50 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 880 0 0 {name=M11 L=8 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 910 0 0 {name=l48 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 240 880 0 1 {name=l49 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 280 850 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 880 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {replica of the limiter M14} 210 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 880 0 0 {name=M12 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 910 0 0 {name=l52 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 500 880 0 1 {name=l53 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 540 850 0 0 {name=l54 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 540 880 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {mirror diode} 470 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 880 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 910 0 0 {name=l56 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 760 880 0 1 {name=l57 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 800 850 0 0 {name=l58 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 800 880 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {cascode, matches M16} 730 925 0 0 0.2 0.2 {}
T {ramp current source} -60 1005 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=M14 L=8 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l60 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l61 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {limiter, full-scale current IVI} -50 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1100 0 0 {name=M15 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l64 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 240 1100 0 1 {name=l65 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l66 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {copy of the diode branch} 210 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1100 0 0 {name=M16 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l68 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 500 1100 0 1 {name=l69 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l70 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {cascode, ramp linearity} 470 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1100 0 0 {name=M17 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l72 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 760 1100 0 1 {name=l73 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {Ia, keeps F2 running at low VIN} 730 1145 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1100 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1070 0 0 {name=l76 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1040 1130 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {wire load diode node} 990 1145 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1100 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l78 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {wire load PMOS line} 1250 1145 0 0 0.2 0.2 {}
T {timing capacitor} -60 1225 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=C1 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l80 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {CT, 1.6 pF} -50 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1320 0 0 {name=C2 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1290 0 0 {name=l82 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 260 1350 0 0 {name=l83 sig_type=std_logic lab=CB}
T {slow-speed unit 1} 210 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1320 0 0 {name=C3 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1290 0 0 {name=l84 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 520 1350 0 0 {name=l85 sig_type=std_logic lab=CB}
T {slow-speed unit 2} 470 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1320 0 0 {name=C4 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1290 0 0 {name=l86 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l87 sig_type=std_logic lab=CB}
T {slow-speed unit 3} 730 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1320 0 0 {name=M18 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l88 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1020 1320 0 1 {name=l89 sig_type=std_logic lab=SPEEDB}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {grounds the units at SPEED low} 990 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1320 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1290 0 0 {name=l92 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l93 sig_type=std_logic lab=SPEED}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l94 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1320 1320 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {shorts the units at SPEED high} 1250 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l96 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} -20 1540 0 1 {name=l97 sig_type=std_logic lab=SPEEDB}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l98 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l99 sig_type=std_logic lab=VDD}
T {shorts the units, p side} -50 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1540 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1510 0 0 {name=l100 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 240 1540 0 1 {name=l101 sig_type=std_logic lab=RSTG}
C {devices/lab_pin.sym} 280 1570 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {reset, 4CT to 1 percent in 5 ns} 210 1585 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1540 0 0 {name=CW3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 1510 0 0 {name=l104 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {wire load CT} 470 1585 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1540 0 0 {name=CW4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 1510 0 0 {name=l106 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 780 1570 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {wire load unit plates} 730 1585 0 0 0.2 0.2 {}
T {trip level} -60 1665 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=M22 L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l108 sig_type=std_logic lab=IPSI}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l109 sig_type=std_logic lab=IPSI}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {IPSI diode, 4 units keep the line light} -50 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1760 0 0 {name=M23 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1730 0 0 {name=l112 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 240 1760 0 1 {name=l113 sig_type=std_logic lab=IVI}
C {devices/lab_pin.sym} 280 1790 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {IVI/6 share of the trip current} 210 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1760 0 0 {name=M24 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l116 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 500 1760 0 1 {name=l117 sig_type=std_logic lab=IPSI}
C {devices/lab_pin.sym} 540 1790 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1760 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {IPSI/4 share, tracks CT} 470 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1760 0 0 {name=M25 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l120 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 760 1760 0 1 {name=l121 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1760 0 0 {name=l123 sig_type=std_logic lab=VDD}
T {sum diode} 730 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1760 0 0 {name=M26 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l124 sig_type=std_logic lab=VTRIP}
C {devices/lab_pin.sym} 1020 1760 0 1 {name=l125 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l127 sig_type=std_logic lab=VDD}
T {sum copy into R2} 990 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1760 0 0 {name=R2 W=0.35 L=426 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1730 0 0 {name=l128 sig_type=std_logic lab=VTRIP}
C {devices/lab_pin.sym} 1300 1790 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1760 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {trip level near 0.55 V} 1250 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1980 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l131 sig_type=std_logic lab=VTRIP}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {0.2 pF against kickback} -50 2025 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1980 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 1950 0 0 {name=l133 sig_type=std_logic lab=VTRIP}
C {devices/lab_pin.sym} 260 2010 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {wire load trip level} 210 2025 0 0 0.2 0.2 {}
T {comparator bias from ICMP} -60 2105 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=M27 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l135 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} -20 2200 0 1 {name=l136 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {ICMP diode} -50 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2200 0 0 {name=M28 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2170 0 0 {name=l139 sig_type=std_logic lab=PCM}
C {devices/lab_pin.sym} 240 2200 0 1 {name=l140 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 280 2230 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {ICMP copy} 210 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2200 0 0 {name=M29 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l143 sig_type=std_logic lab=PCM}
C {devices/lab_pin.sym} 500 2200 0 1 {name=l144 sig_type=std_logic lab=PCM}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {PMOS line diode} 470 2245 0 0 0.2 0.2 {}
T {comparator} -60 2325 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2420 0 0 {name=M30 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l147 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 2420 0 1 {name=l148 sig_type=std_logic lab=PCM}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {tail, 2 ICMP} -50 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2420 0 0 {name=M31 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2450 0 0 {name=l151 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 240 2420 0 1 {name=l152 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 280 2390 0 0 {name=l153 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 2420 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {input on CT} 210 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2420 0 0 {name=M32 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2450 0 0 {name=l155 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 500 2420 0 1 {name=l156 sig_type=std_logic lab=VTRIP}
C {devices/lab_pin.sym} 540 2390 0 0 {name=l157 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 540 2420 0 0 {name=l158 sig_type=std_logic lab=VDD}
T {input on the trip level} 470 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2420 0 0 {name=M33 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2390 0 0 {name=l159 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 760 2420 0 1 {name=l160 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 800 2450 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 2420 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {load diode} 730 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2420 0 0 {name=M34 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2390 0 0 {name=l163 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1020 2420 0 1 {name=l164 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1060 2450 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2420 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {load mirror} 990 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2420 0 0 {name=M35 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2390 0 0 {name=l167 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1280 2420 0 1 {name=l168 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1320 2450 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 2420 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {second stage, same density as M33} 1250 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2640 0 0 {name=M36 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l171 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} -20 2640 0 1 {name=l172 sig_type=std_logic lab=PCM}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l174 sig_type=std_logic lab=VDD}
T {second-stage load, ICMP} -50 2685 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 2640 0 0 {name=CW6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 2610 0 0 {name=l175 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 260 2670 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {wire load first stage} 210 2685 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2640 0 0 {name=CW7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 2610 0 0 {name=l177 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 520 2670 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {wire load second stage} 470 2685 0 0 0.2 0.2 {}
T {reset one-shot} -60 2765 0 0 0.35 0.35 {}
C {sky130_stdcells/inv_1.sym} 0 2860 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 2860 0 1 {name=l179 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 40 2860 0 0 {name=l180 sig_type=std_logic lab=T1}
T {first logic stage on the slow O2 edge} -50 2905 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 260 2860 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 2860 0 1 {name=l181 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 300 2860 0 0 {name=l182 sig_type=std_logic lab=T2}
T {sharpens the edge} 210 2905 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 2860 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 2860 0 1 {name=l183 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 560 2860 0 0 {name=l184 sig_type=std_logic lab=TRIP}
T {full-swing clock for the flop} 470 2905 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 780 2860 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 690 2840 0 1 {name=l185 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 690 2860 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 690 2880 0 1 {name=l187 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 870 2840 0 0 {name=l188 sig_type=std_logic lab=Q}
T {one pulse per crossing} 730 2905 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 2860 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 2860 0 1 {name=l189 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1080 2860 0 0 {name=l190 sig_type=std_logic lab=QN}
T {drives the delay RC} 990 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 2860 0 0 {name=R3 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 2830 0 0 {name=l191 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1300 2890 0 0 {name=l192 sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 1280 2860 0 1 {name=l193 sig_type=std_logic lab=VSS}
T {pulse width about 7 ns with C6} 1250 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3080 0 0 {name=C6 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3050 0 0 {name=l194 sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 0 3110 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {0.1 pF delay capacitor} -50 3125 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 260 3080 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 3080 0 1 {name=l196 sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 300 3080 0 0 {name=l197 sig_type=std_logic lab=QD}
T {squares the delayed edge} 210 3125 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 3080 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 3080 0 1 {name=l198 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 560 3080 0 0 {name=l199 sig_type=std_logic lab=RB}
T {clears the flop} 470 3125 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 780 3080 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 3080 0 1 {name=l200 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 3080 0 0 {name=l201 sig_type=std_logic lab=RSTG}
T {drives the reset switch} 730 3125 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1040 3080 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 3080 0 1 {name=l202 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1080 3080 0 0 {name=l203 sig_type=std_logic lab=F2}
T {F2 output to clockgen} 990 3125 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 3080 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 3050 0 0 {name=l204 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1300 3110 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {wire load F2} 1250 3125 0 0 0.2 0.2 {}
T {follower bias from IPSI} -60 3205 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3300 0 0 {name=M49 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l206 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} -20 3300 0 1 {name=l207 sig_type=std_logic lab=IPSI}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {IPSI/2 for the PMOS line} -50 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 3300 0 0 {name=M50 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 3330 0 0 {name=l210 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 240 3300 0 1 {name=l211 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 280 3270 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 3300 0 0 {name=l213 sig_type=std_logic lab=VDD}
T {PMOS line diode, not speed-scaled} 210 3345 0 0 0.2 0.2 {}
T {phase follower chain on CT} -60 3425 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3520 0 0 {name=M37 L=0.7 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 3520 0 1 {name=l215 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 20 3490 0 0 {name=l216 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 20 3520 0 0 {name=l217 sig_type=std_logic lab=FB}
T {follower, own well, level shift up} -50 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 3520 0 0 {name=M38 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 3550 0 0 {name=l218 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 240 3520 0 1 {name=l219 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 280 3490 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 3520 0 0 {name=l221 sig_type=std_logic lab=VDD}
T {follower current, 1.5 IPSI} 210 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3520 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 3490 0 0 {name=l222 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 500 3520 0 1 {name=l223 sig_type=std_logic lab=FHB}
C {devices/lab_pin.sym} 540 3550 0 0 {name=l224 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 540 3520 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {hold switch, n side} 470 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 3520 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3550 0 0 {name=l226 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 760 3520 0 1 {name=l227 sig_type=std_logic lab=FH}
C {devices/lab_pin.sym} 800 3490 0 0 {name=l228 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 800 3520 0 0 {name=l229 sig_type=std_logic lab=VDD}
T {hold switch, p side} 730 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3520 0 0 {name=C7 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3490 0 0 {name=l230 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 1040 3550 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {CSH, 0.15 pF} 990 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 3520 0 0 {name=M41 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 3490 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 3520 0 1 {name=l233 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 1320 3550 0 0 {name=l234 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1320 3520 0 0 {name=l235 sig_type=std_logic lab=VSS}
T {output follower, wide for headroom} 1250 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3740 0 0 {name=M42 L=4 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3710 0 0 {name=l236 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -20 3740 0 1 {name=l237 sig_type=std_logic lab=IPSI}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3740 0 0 {name=l239 sig_type=std_logic lab=VSS}
T {5 IPSI, settles 0.4 pF in 50 ns} -50 3785 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 3740 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 3710 0 0 {name=l240 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 260 3770 0 0 {name=l241 sig_type=std_logic lab=VSS}
T {wire load follower} 210 3785 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 3740 0 0 {name=CW10 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 3710 0 0 {name=l242 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 520 3770 0 0 {name=l243 sig_type=std_logic lab=VSS}
T {wire load VB} 470 3785 0 0 0.2 0.2 {}
T {matching chain on the reset level} -60 3865 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3960 0 0 {name=M43 L=0.7 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3990 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 3960 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l246 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 20 3960 0 0 {name=l247 sig_type=std_logic lab=FR}
T {follower from VSS} -50 4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 3960 0 0 {name=M44 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 3990 0 0 {name=l248 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 240 3960 0 1 {name=l249 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 280 3930 0 0 {name=l250 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 3960 0 0 {name=l251 sig_type=std_logic lab=VDD}
T {follower current, 1.5 IPSI} 210 4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3960 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 3930 0 0 {name=l252 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 500 3960 0 1 {name=l253 sig_type=std_logic lab=FHB}
C {devices/lab_pin.sym} 540 3990 0 0 {name=l254 sig_type=std_logic lab=SHR}
C {devices/lab_pin.sym} 540 3960 0 0 {name=l255 sig_type=std_logic lab=VSS}
T {matching hold switch, n side} 470 4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 3960 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3990 0 0 {name=l256 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 760 3960 0 1 {name=l257 sig_type=std_logic lab=FH}
C {devices/lab_pin.sym} 800 3930 0 0 {name=l258 sig_type=std_logic lab=SHR}
C {devices/lab_pin.sym} 800 3960 0 0 {name=l259 sig_type=std_logic lab=VDD}
T {matching hold switch, p side} 730 4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3960 0 0 {name=C8 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3930 0 0 {name=l260 sig_type=std_logic lab=SHR}
C {devices/lab_pin.sym} 1040 3990 0 0 {name=l261 sig_type=std_logic lab=VSS}
T {matching CSH} 990 4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 3960 0 0 {name=M47 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 3930 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 3960 0 1 {name=l263 sig_type=std_logic lab=SHR}
C {devices/lab_pin.sym} 1320 3990 0 0 {name=l264 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1320 3960 0 0 {name=l265 sig_type=std_logic lab=VSS}
T {output follower, wide for headroom} 1250 4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4180 0 0 {name=M48 L=4 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4150 0 0 {name=l266 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} -20 4180 0 1 {name=l267 sig_type=std_logic lab=IPSI}
C {devices/lab_pin.sym} 20 4210 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 4180 0 0 {name=l269 sig_type=std_logic lab=VSS}
T {5 IPSI} -50 4225 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 4180 0 0 {name=CW11 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 4150 0 0 {name=l270 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 260 4210 0 0 {name=l271 sig_type=std_logic lab=VSS}
T {wire load follower} 210 4225 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 4180 0 0 {name=CW12 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 4150 0 0 {name=l272 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 520 4210 0 0 {name=l273 sig_type=std_logic lab=VSS}
T {wire load VR} 470 4225 0 0 0.2 0.2 {}
