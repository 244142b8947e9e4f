v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p_clk lab=CLK}
C {devices/ipin.sym} -400 -140 0 0 {name=p_speed lab=SPEED}
C {devices/ipin.sym} -400 -120 0 0 {name=p_en lab=EN}
C {devices/ipin.sym} -400 -100 0 0 {name=p_rstb lab=RSTB}
C {devices/ipin.sym} -400 -80 0 0 {name=p_f2 lab=F2}
C {devices/ipin.sym} -400 -60 0 0 {name=p_ios lab=IOS}
C {devices/opin.sym} -400 -40 0 0 {name=p_p1s lab=P1S}
C {devices/opin.sym} -400 -20 0 0 {name=p_p1sb lab=P1SB}
C {devices/opin.sym} -400 0 0 0 {name=p_p1t lab=P1T}
C {devices/opin.sym} -400 20 0 0 {name=p_p1tb lab=P1TB}
C {devices/opin.sym} -400 40 0 0 {name=p_p1tu lab=P1TU}
C {devices/opin.sym} -400 60 0 0 {name=p_p1tub lab=P1TUB}
C {devices/opin.sym} -400 80 0 0 {name=p_p1td lab=P1TD}
C {devices/opin.sym} -400 100 0 0 {name=p_p1tdb lab=P1TDB}
C {devices/opin.sym} -400 120 0 0 {name=p_p2s lab=P2S}
C {devices/opin.sym} -400 140 0 0 {name=p_p2sb lab=P2SB}
C {devices/opin.sym} -400 160 0 0 {name=p_p2t lab=P2T}
C {devices/opin.sym} -400 180 0 0 {name=p_p2tb lab=P2TB}
C {devices/opin.sym} -400 200 0 0 {name=p_p2tu lab=P2TU}
C {devices/opin.sym} -400 220 0 0 {name=p_p2tub lab=P2TUB}
C {devices/opin.sym} -400 240 0 0 {name=p_p2td lab=P2TD}
C {devices/opin.sym} -400 260 0 0 {name=p_p2tdb lab=P2TDB}
C {devices/opin.sym} -400 280 0 0 {name=p_sw lab=SW}
C {devices/opin.sym} -400 300 0 0 {name=p_swb lab=SWB}
C {devices/opin.sym} -400 320 0 0 {name=p_fh lab=FH}
C {devices/opin.sym} -400 340 0 0 {name=p_fp lab=FP}
C {devices/opin.sym} -400 360 0 0 {name=p_fpb lab=FPB}
C {devices/opin.sym} -400 380 0 0 {name=p_ft lab=FT}
C {devices/opin.sym} -400 400 0 0 {name=p_ftb lab=FTB}
C {devices/opin.sym} -400 420 0 0 {name=p_fab lab=FAB}
C {devices/opin.sym} -400 440 0 0 {name=p_fabb lab=FABB}
C {devices/opin.sym} -400 460 0 0 {name=p_far lab=FAR}
C {devices/opin.sym} -400 480 0 0 {name=p_farb lab=FARB}
C {devices/opin.sym} -400 500 0 0 {name=p_az lab=AZ}
C {devices/opin.sym} -400 520 0 0 {name=p_azb lab=AZB}
C {devices/opin.sym} -400 540 0 0 {name=p_iso lab=ISO}
C {devices/opin.sym} -400 560 0 0 {name=p_isob lab=ISOB}
C {devices/opin.sym} -400 580 0 0 {name=p_chs lab=CHS}
C {devices/opin.sym} -400 600 0 0 {name=p_chsb lab=CHSB}
C {devices/opin.sym} -400 620 0 0 {name=p_hold lab=HOLD}
C {devices/opin.sym} -400 640 0 0 {name=p_holdb lab=HOLDB}
C {devices/opin.sym} -400 660 0 0 {name=p_ena lab=ENA}
T {Clock input and f1} -100 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/buf_2.sym} 0 50 0 0 {name=xrst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 50 0 0 {name=l1 lab=RSTB}
C {devices/lab_pin.sym} 40 50 0 1 {name=l2 lab=reset_b}
T {drive 2: 17 reset pins} 110 40 0 0 0.2 0.2 {}
C {sky130_stdcells/a2bb2o_1.sym} 0 200 0 0 {name=xclkg VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 140 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} -80 180 0 0 {name=l4 lab=HOLDB}
C {devices/lab_pin.sym} -80 220 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} -80 260 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 80 200 0 1 {name=l7 lab=clk_gated}
T {input cell, parks CLK high in power-down} 110 190 0 0 0.2 0.2 {}
C {sky130_stdcells/a21boi_0.sym} 0 360 0 0 {name=xdivset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 320 0 0 {name=l8 lab=SPEED}
C {devices/lab_pin.sym} -80 360 0 0 {name=l9 lab=HOLDB}
C {devices/lab_pin.sym} -80 400 0 0 {name=l10 lab=reset_b}
C {devices/lab_pin.sym} 80 360 0 1 {name=l11 lab=divider_set_b}
T {smallest: one set net} 110 350 0 0 0.2 0.2 {}
C {sky130_stdcells/dfstp_1.sym} 0 490 0 0 {name=xdiv0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 470 0 0 {name=l12 lab=clk_gated}
C {devices/lab_pin.sym} -90 490 0 0 {name=l13 lab=divider1_b}
C {devices/lab_pin.sym} -90 510 0 0 {name=l14 lab=divider_set_b}
C {devices/lab_pin.sym} 90 470 0 1 {name=l15 lab=divider0}
T {size 1: internal} 110 480 0 0 0.2 0.2 {}
C {sky130_stdcells/dfsbp_1.sym} 0 610 0 0 {name=xdiv1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 590 0 0 {name=l16 lab=clk_gated}
C {devices/lab_pin.sym} -90 610 0 0 {name=l17 lab=divider0}
C {devices/lab_pin.sym} -90 630 0 0 {name=l18 lab=divider_set_b}
C {devices/lab_pin.sym} 90 590 0 1 {name=l19 lab=divider1}
C {devices/lab_pin.sym} 90 610 0 1 {name=l20 lab=divider1_b}
T {size 1: internal} 110 600 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 0 730 0 0 {name=xmux VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 710 0 0 {name=l21 lab=divider1}
C {devices/lab_pin.sym} -40 750 0 0 {name=l22 lab=clk_gated}
C {devices/lab_pin.sym} -40 790 0 0 {name=l23 lab=SPEED}
C {devices/lab_pin.sym} 40 730 0 1 {name=l24 lab=f1_mux}
T {size 1: one load} 110 720 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 0 880 0 0 {name=xf1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 860 0 0 {name=l25 lab=f1_mux}
C {devices/lab_pin.sym} -60 900 0 0 {name=l26 lab=HOLD}
C {devices/lab_pin.sym} 60 880 0 1 {name=l27 lab=f1_b}
T {drive 2: eight loads} 110 870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 1000 0 0 {name=xf1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l28 lab=f1_b}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l29 lab=f1}
T {drive 2: sixteen loads} 110 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1120 0 0 {name=CW1 value=12f}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l30 lab=f1}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l31 lab=VSS}
T {f1 clock spine} 110 1110 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1240 0 0 {name=CW2 value=6f}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l32 lab=f1_b}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l33 lab=VSS}
T {f1_b spine} 110 1230 0 0 0.2 0.2 {}
T {Dead-time inverters on the IOS mirror} 600 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MD L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 20 0 1 {name=l34 lab=IOS}
C {devices/lab_pin.sym} 680 50 0 0 {name=l35 lab=IOS}
C {devices/lab_pin.sym} 720 80 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 720 50 0 1 {name=l37 lab=VSS}
T {W/L 4/2: IOS diode, long for matching} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 170 0 0 {name=CB model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 140 0 0 {name=l38 lab=IOS}
C {devices/lab_pin.sym} 700 200 0 0 {name=l39 lab=VSS}
T {0.3 pF: holds the mirror gate against switching kicks} 810 160 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 290 0 0 {name=xrise VGND=rise_tail VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 290 0 0 {name=l40 lab=f1}
C {devices/lab_pin.sym} 740 290 0 1 {name=l41 lab=rise_wait}
T {pull-down starved by MLR} 810 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 410 0 0 {name=MLR L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 380 0 1 {name=l42 lab=rise_tail}
C {devices/lab_pin.sym} 680 410 0 0 {name=l43 lab=IOS}
C {devices/lab_pin.sym} 720 440 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 720 410 0 1 {name=l45 lab=VSS}
T {W 1.2: 12 ns f1 dead time} 810 400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 530 0 0 {name=xfall VGND=fall_tail VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 530 0 0 {name=l46 lab=f1_b}
C {devices/lab_pin.sym} 740 530 0 1 {name=l47 lab=fall_wait}
T {pull-down starved by MLF} 810 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 650 0 0 {name=MLF L=2 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 620 0 1 {name=l48 lab=fall_tail}
C {devices/lab_pin.sym} 680 650 0 0 {name=l49 lab=IOS}
C {devices/lab_pin.sym} 720 680 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 720 650 0 1 {name=l51 lab=VSS}
T {W 1.6: 13 ns, five loads} 810 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 770 0 0 {name=xholdw VGND=hold_tail VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 770 0 0 {name=l52 lab=FH}
C {devices/lab_pin.sym} 740 770 0 1 {name=l53 lab=hold_wait}
T {pull-down starved by MLH} 810 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 890 0 0 {name=MLH L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 860 0 1 {name=l54 lab=hold_tail}
C {devices/lab_pin.sym} 680 890 0 0 {name=l55 lab=IOS}
C {devices/lab_pin.sym} 720 920 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 720 890 0 1 {name=l57 lab=VSS}
T {W 1: 11 ns FP to FT} 810 880 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 1010 0 0 {name=xtxw VGND=transfer_tail VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 1010 0 0 {name=l58 lab=transfer}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l59 lab=transfer_wait}
T {pull-down starved by MLT} 810 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1130 0 0 {name=MLT L=2 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l60 lab=transfer_tail}
C {devices/lab_pin.sym} 680 1130 0 0 {name=l61 lab=IOS}
C {devices/lab_pin.sym} 720 1160 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l63 lab=VSS}
T {W 1.8: 9 ns, under the f1 dead time} 810 1120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 1250 0 0 {name=xsmw VGND=sample_tail VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 1250 0 0 {name=l64 lab=transfer_b}
C {devices/lab_pin.sym} 740 1250 0 1 {name=l65 lab=sample_wait}
T {pull-down starved by MLS} 810 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1370 0 0 {name=MLS L=2 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1340 0 1 {name=l66 lab=sample_tail}
C {devices/lab_pin.sym} 680 1370 0 0 {name=l67 lab=IOS}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l69 lab=VSS}
T {W 1.3: 9 ns P2T to P2S} 810 1360 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 1490 0 0 {name=xrdw VGND=ready_tail VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 1490 0 0 {name=l70 lab=P2S}
C {devices/lab_pin.sym} 740 1490 0 1 {name=l71 lab=ready_ramp}
T {pull-down starved by MLP} 810 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 700 1610 0 0 {name=xrdb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 1610 0 0 {name=l72 lab=ready_ramp}
C {devices/lab_pin.sym} 740 1610 0 1 {name=l73 lab=ready_wait}
T {sharpens the start clock} 810 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1730 0 0 {name=MLP L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1700 0 1 {name=l74 lab=ready_tail}
C {devices/lab_pin.sym} 680 1730 0 0 {name=l75 lab=IOS}
C {devices/lab_pin.sym} 720 1760 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l77 lab=VSS}
T {W/L 0.42/16: P2S of 50 ns or more} 810 1720 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1850 0 0 {name=CW3 value=1.5f}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l78 lab=rise_wait}
C {devices/lab_pin.sym} 700 1880 0 0 {name=l79 lab=VSS}
T {dead-time node wiring} 810 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1970 0 0 {name=CW4 value=1.5f}
C {devices/lab_pin.sym} 700 1940 0 0 {name=l80 lab=fall_wait}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l81 lab=VSS}
T {dead-time node wiring} 810 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2090 0 0 {name=CW5 value=1.5f}
C {devices/lab_pin.sym} 700 2060 0 0 {name=l82 lab=hold_wait}
C {devices/lab_pin.sym} 700 2120 0 0 {name=l83 lab=VSS}
T {dead-time node wiring} 810 2080 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2210 0 0 {name=CW6 value=1.5f}
C {devices/lab_pin.sym} 700 2180 0 0 {name=l84 lab=transfer_wait}
C {devices/lab_pin.sym} 700 2240 0 0 {name=l85 lab=VSS}
T {dead-time node wiring} 810 2200 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2330 0 0 {name=CW7 value=1.5f}
C {devices/lab_pin.sym} 700 2300 0 0 {name=l86 lab=sample_wait}
C {devices/lab_pin.sym} 700 2360 0 0 {name=l87 lab=VSS}
T {dead-time node wiring} 810 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2450 0 0 {name=CW8 value=1.5f}
C {devices/lab_pin.sym} 700 2420 0 0 {name=l88 lab=ready_ramp}
C {devices/lab_pin.sym} 700 2480 0 0 {name=l89 lab=VSS}
T {dead-time node wiring} 810 2440 0 0 0.2 0.2 {}
T {Phase 1} 1300 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/nor3_2.sym} 1400 60 0 0 {name=xp1s VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l90 lab=f1_b}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l91 lab=rise_wait}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l92 lab=HOLD}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l93 lab=P1S}
T {drive 2: four switches} 1510 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1400 190 0 0 {name=xp1sb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360 190 0 0 {name=l94 lab=P1S}
C {devices/lab_pin.sym} 1440 190 0 1 {name=l95 lab=P1SB}
T {drive 2: four switches} 1510 180 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1400 310 0 0 {name=xp1t VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 290 0 0 {name=l96 lab=f1}
C {devices/lab_pin.sym} 1340 330 0 0 {name=l97 lab=fall_wait}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l98 lab=P1T}
T {drive 2: three switches} 1510 300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1400 430 0 0 {name=xp1tb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l99 lab=P1T}
C {devices/lab_pin.sym} 1440 430 0 1 {name=l100 lab=P1TB}
T {drive 2: three switches} 1510 420 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1400 560 0 0 {name=xp1tu VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l101 lab=f1}
C {devices/lab_pin.sym} 1340 560 0 0 {name=l102 lab=fall_wait}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l103 lab=SWB}
C {devices/lab_pin.sym} 1460 560 0 1 {name=l104 lab=P1TU}
T {size 1: one switch} 1510 550 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 690 0 0 {name=xp1tub VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360 690 0 0 {name=l105 lab=P1TU}
C {devices/lab_pin.sym} 1440 690 0 1 {name=l106 lab=P1TUB}
T {size 1: one switch} 1510 680 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1400 820 0 0 {name=xp1td VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l107 lab=f1}
C {devices/lab_pin.sym} 1340 820 0 0 {name=l108 lab=fall_wait}
C {devices/lab_pin.sym} 1340 860 0 0 {name=l109 lab=SW}
C {devices/lab_pin.sym} 1460 820 0 1 {name=l110 lab=P1TD}
T {size 1: one switch} 1510 810 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 950 0 0 {name=xp1tdb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360 950 0 0 {name=l111 lab=P1TD}
C {devices/lab_pin.sym} 1440 950 0 1 {name=l112 lab=P1TDB}
T {size 1: one switch} 1510 940 0 0 0.2 0.2 {}
T {Cycle count, auto-zero and CH} 2000 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/dfstp_1.sym} 2100 50 0 0 {name=xc0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 30 0 0 {name=l113 lab=f1}
C {devices/lab_pin.sym} 2010 50 0 0 {name=l114 lab=SW}
C {devices/lab_pin.sym} 2010 70 0 0 {name=l115 lab=reset_b}
C {devices/lab_pin.sym} 2190 30 0 1 {name=l116 lab=count0}
T {size 1: internal} 2210 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfsbp_1.sym} 2100 170 0 0 {name=xc1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 150 0 0 {name=l117 lab=f1}
C {devices/lab_pin.sym} 2010 170 0 0 {name=l118 lab=count0}
C {devices/lab_pin.sym} 2010 190 0 0 {name=l119 lab=reset_b}
C {devices/lab_pin.sym} 2190 150 0 1 {name=l120 lab=count1}
C {devices/lab_pin.sym} 2190 170 0 1 {name=l121 lab=count1_b}
T {size 1: internal} 2210 160 0 0 0.2 0.2 {}
C {sky130_stdcells/dfstp_1.sym} 2100 290 0 0 {name=xc2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 270 0 0 {name=l122 lab=f1}
C {devices/lab_pin.sym} 2010 290 0 0 {name=l123 lab=count1}
C {devices/lab_pin.sym} 2010 310 0 0 {name=l124 lab=reset_b}
C {devices/lab_pin.sym} 2190 270 0 1 {name=l125 lab=count2}
T {size 1: internal} 2210 280 0 0 0.2 0.2 {}
C {sky130_stdcells/dfsbp_2.sym} 2100 410 0 0 {name=xc3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 390 0 0 {name=l126 lab=f1}
C {devices/lab_pin.sym} 2010 410 0 0 {name=l127 lab=count2}
C {devices/lab_pin.sym} 2010 430 0 0 {name=l128 lab=reset_b}
C {devices/lab_pin.sym} 2190 390 0 1 {name=l129 lab=SWB}
C {devices/lab_pin.sym} 2190 410 0 1 {name=l130 lab=SW}
T {drive 2: S5 and eight gates} 2210 400 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 2100 530 0 0 {name=xgc VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 510 0 0 {name=l131 lab=count2}
C {devices/lab_pin.sym} 2040 550 0 0 {name=l132 lab=SWB}
C {devices/lab_pin.sym} 2160 530 0 1 {name=l133 lab=guard_cycle}
T {size 1: internal} 2210 520 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} 2100 650 0 0 {name=xhs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l134 lab=SWB}
C {devices/lab_pin.sym} 2040 670 0 0 {name=l135 lab=count0}
C {devices/lab_pin.sym} 2160 650 0 1 {name=l136 lab=half_start}
T {size 1: internal} 2210 640 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2100 770 0 0 {name=xc67 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 750 0 0 {name=l137 lab=SWB}
C {devices/lab_pin.sym} 2040 790 0 0 {name=l138 lab=count1_b}
C {devices/lab_pin.sym} 2160 770 0 1 {name=l139 lab=cycle67}
T {size 1: internal} 2210 760 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 2100 890 0 0 {name=xazw VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 870 0 0 {name=l140 lab=P1SB}
C {devices/lab_pin.sym} 2010 890 0 0 {name=l141 lab=cycle67}
C {devices/lab_pin.sym} 2010 910 0 0 {name=l142 lab=reset_b}
C {devices/lab_pin.sym} 2190 870 0 1 {name=l143 lab=az_window}
T {size 1: internal} 2210 880 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2100 1010 0 0 {name=xaze VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 990 0 0 {name=l144 lab=f1_b}
C {devices/lab_pin.sym} 2010 1010 0 0 {name=l145 lab=guard_cycle}
C {devices/lab_pin.sym} 2010 1030 0 0 {name=l146 lab=reset_b}
C {devices/lab_pin.sym} 2190 990 0 1 {name=l147 lab=az_end}
T {size 1: internal} 2210 1000 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 2100 1130 0 0 {name=xisoe VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 1110 0 0 {name=l148 lab=P1TB}
C {devices/lab_pin.sym} 2010 1130 0 0 {name=l149 lab=guard_cycle}
C {devices/lab_pin.sym} 2010 1150 0 0 {name=l150 lab=reset_b}
C {devices/lab_pin.sym} 2190 1110 0 1 {name=l151 lab=iso_end}
T {size 1: internal} 2210 1120 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 2100 1250 0 0 {name=xaz VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 1230 0 0 {name=l152 lab=az_end}
C {devices/lab_pin.sym} 2040 1270 0 0 {name=l153 lab=az_window}
C {devices/lab_pin.sym} 2160 1250 0 1 {name=l154 lab=AZ}
T {size 1: two switches} 2210 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 1370 0 0 {name=xazb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 1370 0 0 {name=l155 lab=AZ}
C {devices/lab_pin.sym} 2140 1370 0 1 {name=l156 lab=AZB}
T {size 1: two switches} 2210 1360 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 2100 1490 0 0 {name=xiso VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 1470 0 0 {name=l157 lab=iso_end}
C {devices/lab_pin.sym} 2040 1510 0 0 {name=l158 lab=cycle67}
C {devices/lab_pin.sym} 2160 1490 0 1 {name=l159 lab=ISO}
T {size 1: two switches} 2210 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 1610 0 0 {name=xisob VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 1610 0 0 {name=l160 lab=ISO}
C {devices/lab_pin.sym} 2140 1610 0 1 {name=l161 lab=ISOB}
T {size 1: two switches} 2210 1600 0 0 0.2 0.2 {}
C {sky130_stdcells/o211a_1.sym} 2100 1760 0 0 {name=xchs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2020 1700 0 0 {name=l162 lab=P1S}
C {devices/lab_pin.sym} 2020 1740 0 0 {name=l163 lab=f1_b}
C {devices/lab_pin.sym} 2020 1780 0 0 {name=l164 lab=SWB}
C {devices/lab_pin.sym} 2020 1820 0 0 {name=l165 lab=count0}
C {devices/lab_pin.sym} 2180 1760 0 1 {name=l166 lab=CHS}
T {size 1: one switch} 2210 1750 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 1910 0 0 {name=xchsb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 1910 0 0 {name=l167 lab=CHS}
C {devices/lab_pin.sym} 2140 1910 0 1 {name=l168 lab=CHSB}
T {size 1: one switch} 2210 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2030 0 0 {name=CW9 value=6f}
C {devices/lab_pin.sym} 2100 2000 0 0 {name=l169 lab=SW}
C {devices/lab_pin.sym} 2100 2060 0 0 {name=l170 lab=VSS}
T {SW internal fanout} 2210 2020 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2150 0 0 {name=CW10 value=8f}
C {devices/lab_pin.sym} 2100 2120 0 0 {name=l171 lab=SWB}
C {devices/lab_pin.sym} 2100 2180 0 0 {name=l172 lab=VSS}
T {SWB internal fanout} 2210 2140 0 0 0.2 0.2 {}
T {Fraction sample and transfer} 2700 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/nand3b_1.sym} 2800 60 0 0 {name=xfhs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2740 20 0 0 {name=l173 lab=F2}
C {devices/lab_pin.sym} 2740 60 0 0 {name=l174 lab=f1_b}
C {devices/lab_pin.sym} 2740 100 0 0 {name=l175 lab=guard_cycle}
C {devices/lab_pin.sym} 2860 60 0 1 {name=l176 lab=fh_set_b}
T {size 1: internal} 2910 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfbbn_1.sym} 2800 190 0 0 {name=xfh VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 160 0 0 {name=l177 lab=P1SB}
C {devices/lab_pin.sym} 2710 180 0 0 {name=l178 lab=half_start}
C {devices/lab_pin.sym} 2710 200 0 0 {name=l179 lab=reset_b}
C {devices/lab_pin.sym} 2710 220 0 0 {name=l180 lab=fh_set_b}
C {devices/lab_pin.sym} 2890 160 0 1 {name=l181 lab=FH}
C {devices/lab_pin.sym} 2890 180 0 1 {name=l182 lab=fh_b}
T {size 1: one vfc switch} 2910 180 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 2800 340 0 0 {name=xft VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2740 280 0 0 {name=l183 lab=f1}
C {devices/lab_pin.sym} 2740 320 0 0 {name=l184 lab=fh_b}
C {devices/lab_pin.sym} 2740 360 0 0 {name=l185 lab=fall_wait}
C {devices/lab_pin.sym} 2740 400 0 0 {name=l186 lab=hold_wait}
C {devices/lab_pin.sym} 2860 340 0 1 {name=l187 lab=FT}
T {size 1: one switch} 2910 330 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2800 490 0 0 {name=xftb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 490 0 0 {name=l188 lab=FT}
C {devices/lab_pin.sym} 2840 490 0 1 {name=l189 lab=FTB}
T {size 1: one switch} 2910 480 0 0 0.2 0.2 {}
C {sky130_stdcells/a221oi_1.sym} 2800 660 0 0 {name=xfp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2720 580 0 0 {name=l190 lab=FH}
C {devices/lab_pin.sym} 2720 620 0 0 {name=l191 lab=f1_b}
C {devices/lab_pin.sym} 2720 660 0 0 {name=l192 lab=FH}
C {devices/lab_pin.sym} 2720 700 0 0 {name=l193 lab=rise_wait}
C {devices/lab_pin.sym} 2720 740 0 0 {name=l194 lab=HOLD}
C {devices/lab_pin.sym} 2880 660 0 1 {name=l195 lab=FP}
T {size 1: one switch} 2910 650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2800 830 0 0 {name=xfpb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 830 0 0 {name=l196 lab=FP}
C {devices/lab_pin.sym} 2840 830 0 1 {name=l197 lab=FPB}
T {size 1: one switch} 2910 820 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 2800 950 0 0 {name=xfsg VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 930 0 0 {name=l198 lab=SW}
C {devices/lab_pin.sym} 2760 970 0 0 {name=l199 lab=count0}
C {devices/lab_pin.sym} 2760 1010 0 0 {name=l200 lab=FH}
C {devices/lab_pin.sym} 2840 950 0 1 {name=l201 lab=fraction_sign}
T {size 1: four loads} 2910 940 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 2800 1100 0 0 {name=xfab VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 1080 0 0 {name=l202 lab=FT}
C {devices/lab_pin.sym} 2760 1120 0 0 {name=l203 lab=FP}
C {devices/lab_pin.sym} 2760 1160 0 0 {name=l204 lab=fraction_sign}
C {devices/lab_pin.sym} 2840 1100 0 1 {name=l205 lab=FAB}
T {size 1: one switch} 2910 1090 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2800 1250 0 0 {name=xfabb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 1250 0 0 {name=l206 lab=FAB}
C {devices/lab_pin.sym} 2840 1250 0 1 {name=l207 lab=FABB}
T {size 1: one switch} 2910 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 2800 1370 0 0 {name=xfar VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 1350 0 0 {name=l208 lab=FP}
C {devices/lab_pin.sym} 2760 1390 0 0 {name=l209 lab=FT}
C {devices/lab_pin.sym} 2760 1430 0 0 {name=l210 lab=fraction_sign}
C {devices/lab_pin.sym} 2840 1370 0 1 {name=l211 lab=FAR}
T {size 1: one switch} 2910 1360 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2800 1520 0 0 {name=xfarb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 1520 0 0 {name=l212 lab=FAR}
C {devices/lab_pin.sym} 2840 1520 0 1 {name=l213 lab=FARB}
T {size 1: one switch} 2910 1510 0 0 0.2 0.2 {}
T {Phase 2 queue and one-shot} 3400 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 3500 50 0 0 {name=xr0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3410 30 0 0 {name=l214 lab=F2}
C {devices/lab_pin.sym} 3410 50 0 0 {name=l215 lab=request1_b}
C {devices/lab_pin.sym} 3410 70 0 0 {name=l216 lab=reset_b}
C {devices/lab_pin.sym} 3590 30 0 1 {name=l217 lab=request0}
T {size 1: internal} 3610 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 3500 170 0 0 {name=xr1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3410 150 0 0 {name=l218 lab=F2}
C {devices/lab_pin.sym} 3410 170 0 0 {name=l219 lab=request0}
C {devices/lab_pin.sym} 3410 190 0 0 {name=l220 lab=reset_b}
C {devices/lab_pin.sym} 3590 150 0 1 {name=l221 lab=request1}
C {devices/lab_pin.sym} 3590 170 0 1 {name=l222 lab=request1_b}
T {size 1: internal} 3610 160 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 3500 290 0 0 {name=xg0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3410 270 0 0 {name=l223 lab=transfer}
C {devices/lab_pin.sym} 3410 290 0 0 {name=l224 lab=grant1_b}
C {devices/lab_pin.sym} 3410 310 0 0 {name=l225 lab=reset_b}
C {devices/lab_pin.sym} 3590 270 0 1 {name=l226 lab=grant0}
T {size 1: internal} 3610 280 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 3500 410 0 0 {name=xg1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3410 390 0 0 {name=l227 lab=transfer}
C {devices/lab_pin.sym} 3410 410 0 0 {name=l228 lab=grant0}
C {devices/lab_pin.sym} 3410 430 0 0 {name=l229 lab=reset_b}
C {devices/lab_pin.sym} 3590 390 0 1 {name=l230 lab=grant1}
C {devices/lab_pin.sym} 3590 410 0 1 {name=l231 lab=grant1_b}
T {size 1: internal} 3610 400 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 3500 530 0 0 {name=xx0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3440 510 0 0 {name=l232 lab=request0}
C {devices/lab_pin.sym} 3440 550 0 0 {name=l233 lab=grant0}
C {devices/lab_pin.sym} 3560 530 0 1 {name=l234 lab=differ0}
T {size 1: internal} 3610 520 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 3500 650 0 0 {name=xx1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3440 630 0 0 {name=l235 lab=request1}
C {devices/lab_pin.sym} 3440 670 0 0 {name=l236 lab=grant1}
C {devices/lab_pin.sym} 3560 650 0 1 {name=l237 lab=differ1}
T {size 1: internal} 3610 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 3500 770 0 0 {name=xsame VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3440 750 0 0 {name=l238 lab=differ0}
C {devices/lab_pin.sym} 3440 790 0 0 {name=l239 lab=differ1}
C {devices/lab_pin.sym} 3560 770 0 1 {name=l240 lab=caught_up}
T {size 1: internal} 3610 760 0 0 0.2 0.2 {}
C {sky130_stdcells/a2111oi_0.sym} 3500 940 0 0 {name=xstart VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3420 860 0 0 {name=l241 lab=f1_b}
C {devices/lab_pin.sym} 3420 900 0 0 {name=l242 lab=guard_cycle}
C {devices/lab_pin.sym} 3420 940 0 0 {name=l243 lab=caught_up}
C {devices/lab_pin.sym} 3420 980 0 0 {name=l244 lab=P2SB}
C {devices/lab_pin.sym} 3420 1020 0 0 {name=l245 lab=ready_wait}
C {devices/lab_pin.sym} 3580 940 0 1 {name=l246 lab=start}
T {smallest: one clock pin} 3610 930 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 3500 1110 0 0 {name=xtx VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3410 1090 0 0 {name=l247 lab=start}
C {devices/lab_pin.sym} 3410 1110 0 0 {name=l248 lab=VDD}
C {devices/lab_pin.sym} 3410 1130 0 0 {name=l249 lab=transfer_clear_b}
C {devices/lab_pin.sym} 3590 1090 0 1 {name=l250 lab=transfer}
C {devices/lab_pin.sym} 3590 1110 0 1 {name=l251 lab=transfer_b}
T {size 1: internal} 3610 1100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3500 1230 0 0 {name=xrampd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3460 1230 0 0 {name=l252 lab=ramp}
C {devices/lab_pin.sym} 3540 1230 0 1 {name=l253 lab=ramp_done}
T {size 1: ramp threshold} 3610 1220 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 3500 1350 0 0 {name=xtxc VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3440 1330 0 0 {name=l254 lab=ramp_done}
C {devices/lab_pin.sym} 3440 1370 0 0 {name=l255 lab=reset_b}
C {devices/lab_pin.sym} 3560 1350 0 1 {name=l256 lab=transfer_clear_b}
T {size 1: sharpens the reset} 3610 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1470 0 0 {name=MP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1500 0 1 {name=l257 lab=ramp}
C {devices/lab_pin.sym} 3480 1470 0 0 {name=l258 lab=sample_wait}
C {devices/lab_pin.sym} 3520 1440 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 3520 1470 0 1 {name=l260 lab=VDD}
T {W 1: precharges the ramp in 1 ns} 3610 1460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 1590 0 0 {name=CW11 value=3f}
C {devices/lab_pin.sym} 3500 1560 0 0 {name=l261 lab=ramp}
C {devices/lab_pin.sym} 3500 1620 0 0 {name=l262 lab=VSS}
T {ramp node wiring} 3610 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 1710 0 0 {name=CT model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 1680 0 0 {name=l263 lab=ramp}
C {devices/lab_pin.sym} 3500 1740 0 0 {name=l264 lab=VSS}
T {0.3 pF: tb of 250 ns at 1 uA} 3610 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1830 0 0 {name=MS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1800 0 1 {name=l265 lab=ramp}
C {devices/lab_pin.sym} 3480 1830 0 0 {name=l266 lab=P2T}
C {devices/lab_pin.sym} 3520 1860 0 1 {name=l267 lab=ramp_tail}
C {devices/lab_pin.sym} 3520 1830 0 1 {name=l268 lab=VSS}
T {minimum: ramp switch} 3610 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1950 0 0 {name=MTL L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1920 0 1 {name=l269 lab=ramp_tail}
C {devices/lab_pin.sym} 3480 1950 0 0 {name=l270 lab=IOS}
C {devices/lab_pin.sym} 3520 1980 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 3520 1950 0 1 {name=l272 lab=VSS}
T {W/L 2/2: 1 uA ramp current} 3610 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 3500 2070 0 0 {name=xp2t VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3440 2050 0 0 {name=l273 lab=transfer_b}
C {devices/lab_pin.sym} 3440 2090 0 0 {name=l274 lab=transfer_wait}
C {devices/lab_pin.sym} 3560 2070 0 1 {name=l275 lab=P2T}
T {drive 2: three switches} 3610 2060 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 3500 2190 0 0 {name=xp2tb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3460 2190 0 0 {name=l276 lab=P2T}
C {devices/lab_pin.sym} 3540 2190 0 1 {name=l277 lab=P2TB}
T {drive 2: three switches} 3610 2180 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_2.sym} 3500 2320 0 0 {name=xp2s VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3440 2280 0 0 {name=l278 lab=transfer}
C {devices/lab_pin.sym} 3440 2320 0 0 {name=l279 lab=sample_wait}
C {devices/lab_pin.sym} 3440 2360 0 0 {name=l280 lab=HOLD}
C {devices/lab_pin.sym} 3560 2320 0 1 {name=l281 lab=P2S}
T {drive 2: four switches} 3610 2310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 3500 2450 0 0 {name=xp2sb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3460 2450 0 0 {name=l282 lab=P2S}
C {devices/lab_pin.sym} 3540 2450 0 1 {name=l283 lab=P2SB}
T {drive 2: four switches} 3610 2440 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 3500 2580 0 0 {name=xp2tu VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3440 2540 0 0 {name=l284 lab=transfer_b}
C {devices/lab_pin.sym} 3440 2580 0 0 {name=l285 lab=transfer_wait}
C {devices/lab_pin.sym} 3440 2620 0 0 {name=l286 lab=SWB}
C {devices/lab_pin.sym} 3560 2580 0 1 {name=l287 lab=P2TU}
T {size 1: one switch} 3610 2570 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3500 2710 0 0 {name=xp2tub VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3460 2710 0 0 {name=l288 lab=P2TU}
C {devices/lab_pin.sym} 3540 2710 0 1 {name=l289 lab=P2TUB}
T {size 1: one switch} 3610 2700 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 3500 2840 0 0 {name=xp2td VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3440 2800 0 0 {name=l290 lab=transfer_b}
C {devices/lab_pin.sym} 3440 2840 0 0 {name=l291 lab=transfer_wait}
C {devices/lab_pin.sym} 3440 2880 0 0 {name=l292 lab=SW}
C {devices/lab_pin.sym} 3560 2840 0 1 {name=l293 lab=P2TD}
T {size 1: one switch} 3610 2830 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3500 2970 0 0 {name=xp2tdb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3460 2970 0 0 {name=l294 lab=P2TD}
C {devices/lab_pin.sym} 3540 2970 0 1 {name=l295 lab=P2TDB}
T {size 1: one switch} 3610 2960 0 0 0.2 0.2 {}
T {Power-down and resume} 4100 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/nor3_1.sym} 4200 60 0 0 {name=xhn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4140 20 0 0 {name=l296 lab=count1_b}
C {devices/lab_pin.sym} 4140 60 0 0 {name=l297 lab=count0}
C {devices/lab_pin.sym} 4140 100 0 0 {name=l298 lab=EN}
C {devices/lab_pin.sym} 4260 60 0 1 {name=l299 lab=hold_next}
T {size 1: internal} 4310 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_2.sym} 4200 190 0 0 {name=xhold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4110 170 0 0 {name=l300 lab=f1}
C {devices/lab_pin.sym} 4110 190 0 0 {name=l301 lab=hold_next}
C {devices/lab_pin.sym} 4110 210 0 0 {name=l302 lab=hold_clear_b}
C {devices/lab_pin.sym} 4290 170 0 1 {name=l303 lab=HOLD}
C {devices/lab_pin.sym} 4290 190 0 1 {name=l304 lab=HOLDB}
T {drive 2: six hold switches} 4310 180 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 4200 310 0 0 {name=xw0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4110 290 0 0 {name=l305 lab=divider1}
C {devices/lab_pin.sym} 4110 310 0 0 {name=l306 lab=wake0_b}
C {devices/lab_pin.sym} 4110 330 0 0 {name=l307 lab=HOLD}
C {devices/lab_pin.sym} 4290 290 0 1 {name=l308 lab=wake0}
C {devices/lab_pin.sym} 4290 310 0 1 {name=l309 lab=wake0_b}
T {size 1: internal} 4310 300 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 4200 430 0 0 {name=xw1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4110 410 0 0 {name=l310 lab=wake0_b}
C {devices/lab_pin.sym} 4110 430 0 0 {name=l311 lab=wake1_b}
C {devices/lab_pin.sym} 4110 450 0 0 {name=l312 lab=HOLD}
C {devices/lab_pin.sym} 4290 410 0 1 {name=l313 lab=wake1}
C {devices/lab_pin.sym} 4290 430 0 1 {name=l314 lab=wake1_b}
T {size 1: internal} 4310 420 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 4200 550 0 0 {name=xw2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4110 530 0 0 {name=l315 lab=wake1_b}
C {devices/lab_pin.sym} 4110 550 0 0 {name=l316 lab=VDD}
C {devices/lab_pin.sym} 4110 570 0 0 {name=l317 lab=HOLD}
C {devices/lab_pin.sym} 4290 530 0 1 {name=l318 lab=wake2}
T {size 1: internal} 4310 540 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 4200 670 0 0 {name=xhc VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4140 650 0 0 {name=l319 lab=wake2}
C {devices/lab_pin.sym} 4140 690 0 0 {name=l320 lab=reset_b}
C {devices/lab_pin.sym} 4260 670 0 1 {name=l321 lab=hold_clear_b}
T {size 1: internal} 4310 660 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2b_1.sym} 4200 790 0 0 {name=xena VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4140 770 0 0 {name=l322 lab=EN}
C {devices/lab_pin.sym} 4140 810 0 0 {name=l323 lab=HOLD}
C {devices/lab_pin.sym} 4260 790 0 1 {name=l324 lab=ENA}
T {size 1: bias enable} 4310 780 0 0 0.2 0.2 {}
