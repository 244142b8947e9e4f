v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA} 0 -440 0 0 0.6 0.6 {}
T {Branch currents at IB = 10 uA, tt: pair 48 uA each, tail 96 uA, fold sources 65 uA each,
cascode branches 17 uA, bias branches 5 + 2.5 + 2.5 uA. The total with IB is 150 uA (15 x IB).} 0 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 700 0 0 {name=MIN1 L=0.35 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l1 lab=FOLD1}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l2 lab=TAIL}
C {devices/lab_pin.sym} 960 700 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l4 lab=VSS}
T {lvt nmos pair in weak inversion, 48 uA each:
most gm per uA (gm/Id about 24 at 27 C), and its low Vt
leaves the tail 0.26 V at VCM = 0.85 V, ss, -40 C.
A pfet_01v8 pair (|Vt| near 1.15 V there) would not fit.} 940 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 700 0 0 {name=MIN2 L=0.35 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l5 lab=FOLD2}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l7 lab=INN}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l8 lab=VSS}
T {matched to MIN1} 1360 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=MTAIL L=1 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l11 lab=IB}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=l12 lab=VSS}
T {40 unit fingers of MBIAS, 10 x IB
L = 1 for mirror accuracy} 940 1060 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 1000 0 0 {name=MBIAS L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 970 0 1 {name=l13 lab=IB}
C {devices/lab_pin.sym} 160 1030 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l15 lab=IB}
C {devices/lab_pin.sym} 160 1000 0 1 {name=l16 lab=VSS}
T {IB diode, 4 unit fingers (2 / 1 at 2.5 uA)
sole bias source, so IB = 0 turns the OTA off} 100 1060 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 100 0 0 {name=MSRC1 L=1 W=135 nf=27 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 70 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1840 130 0 1 {name=l18 lab=FOLD1}
C {devices/lab_pin.sym} 1800 100 0 0 {name=l19 lab=VBP}
C {devices/lab_pin.sym} 1840 100 0 1 {name=l20 lab=VDD}
T {27 unit fingers of MPB: pair share
plus 17 uA for each cascode branch} 1780 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 100 0 0 {name=MSRC2 L=1 W=135 nf=27 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 70 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 2260 130 0 1 {name=l22 lab=FOLD2}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 2260 100 0 1 {name=l24 lab=VDD}
T {matched to MSRC1} 2200 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 400 0 0 {name=MCP1 L=0.7 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 370 0 1 {name=l25 lab=FOLD1}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l26 lab=MIRROR}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l27 lab=VCP}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l28 lab=VDD}
T {L = 0.7: gm ro near 230 with little
gate capacitance on the fold node} 1780 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 400 0 0 {name=MCP2 L=0.7 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l29 lab=FOLD2}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l31 lab=VCP}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l32 lab=VDD}
T {matched to MCP1} 2200 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 700 0 0 {name=MCN1 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l33 lab=MIRROR}
C {devices/lab_pin.sym} 1840 730 0 1 {name=l34 lab=SINK1}
C {devices/lab_pin.sym} 1800 700 0 0 {name=l35 lab=VCN}
C {devices/lab_pin.sym} 1840 700 0 1 {name=l36 lab=VSS}
T {L = 1 for output resistance} 1780 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 700 0 0 {name=MCN2 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 670 0 1 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 2260 730 0 1 {name=l38 lab=SINK2}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l39 lab=VCN}
C {devices/lab_pin.sym} 2260 700 0 1 {name=l40 lab=VSS}
T {matched to MCN1} 2200 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1000 0 0 {name=MSINK1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 970 0 1 {name=l41 lab=SINK1}
C {devices/lab_pin.sym} 1840 1030 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l43 lab=MIRROR}
C {devices/lab_pin.sym} 1840 1000 0 1 {name=l44 lab=VSS}
T {short mirror keeps its pole high,
the cascode restores the output resistance} 1780 1060 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1000 0 0 {name=MSINK2 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l45 lab=SINK2}
C {devices/lab_pin.sym} 2260 1030 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l47 lab=MIRROR}
C {devices/lab_pin.sym} 2260 1000 0 1 {name=l48 lab=VSS}
T {matched to MSINK1} 2200 1060 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 100 0 0 {name=MPB L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 70 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 160 130 0 1 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 120 100 0 0 {name=l51 lab=VBP}
C {devices/lab_pin.sym} 160 100 0 1 {name=l52 lab=VDD}
T {VBP diode, 2 unit fingers (5 / 1 at 2.5 uA)} 100 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 400 0 0 {name=MNPB L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 370 0 1 {name=l53 lab=VBP}
C {devices/lab_pin.sym} 160 430 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 120 400 0 0 {name=l55 lab=IB}
C {devices/lab_pin.sym} 160 400 0 1 {name=l56 lab=VSS}
T {2 unit fingers, 5 uA into MPB} 100 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=MPC L=2.7 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 130 0 1 {name=l58 lab=VCP}
C {devices/lab_pin.sym} 540 100 0 0 {name=l59 lab=VCP}
C {devices/lab_pin.sym} 580 100 0 1 {name=l60 lab=VDD}
T {VCP diode: MSRC keeps about 0.11 V
above vdsat (0.22 V at ss, -40 C)} 520 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=MNPC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 1 {name=l61 lab=VCP}
C {devices/lab_pin.sym} 580 430 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 540 400 0 0 {name=l63 lab=IB}
C {devices/lab_pin.sym} 580 400 0 1 {name=l64 lab=VSS}
T {1 unit finger, 2.5 uA into MPC} 520 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 700 0 0 {name=MPN L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 670 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 580 730 0 1 {name=l66 lab=VCN}
C {devices/lab_pin.sym} 540 700 0 0 {name=l67 lab=VBP}
C {devices/lab_pin.sym} 580 700 0 1 {name=l68 lab=VDD}
T {1 unit finger, 2.5 uA into MNC} 520 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1000 0 0 {name=MNC L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 970 0 1 {name=l69 lab=VCN}
C {devices/lab_pin.sym} 580 1030 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l71 lab=VCN}
C {devices/lab_pin.sym} 580 1000 0 1 {name=l72 lab=VSS}
T {VCN diode, long and narrow:
0.23 to 0.26 V across MSINK} 520 1060 0 0 0.18 0.18 {}
C {devices/capa.sym} 140 1400 0 0 {name=CW1 value=10f}
C {devices/lab_pin.sym} 140 1370 0 0 {name=l73 lab=FOLD1}
C {devices/lab_pin.sym} 140 1430 0 0 {name=l74 lab=VSS}
T {fold wiring} 155 1390 0 0 0.18 0.18 {}
C {devices/capa.sym} 390 1400 0 0 {name=CW2 value=10f}
C {devices/lab_pin.sym} 390 1370 0 0 {name=l75 lab=FOLD2}
C {devices/lab_pin.sym} 390 1430 0 0 {name=l76 lab=VSS}
T {fold wiring} 405 1390 0 0 0.18 0.18 {}
C {devices/capa.sym} 640 1400 0 0 {name=CW3 value=10f}
C {devices/lab_pin.sym} 640 1370 0 0 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 640 1430 0 0 {name=l78 lab=VSS}
T {output wiring} 655 1390 0 0 0.18 0.18 {}
C {devices/capa.sym} 890 1400 0 0 {name=CW4 value=5f}
C {devices/lab_pin.sym} 890 1370 0 0 {name=l79 lab=MIRROR}
C {devices/lab_pin.sym} 890 1430 0 0 {name=l80 lab=VSS}
T {mirror gate wiring} 905 1390 0 0 0.18 0.18 {}
C {devices/capa.sym} 1140 1400 0 0 {name=CW5 value=5f}
C {devices/lab_pin.sym} 1140 1370 0 0 {name=l81 lab=TAIL}
C {devices/lab_pin.sym} 1140 1430 0 0 {name=l82 lab=VSS}
T {tail wiring} 1155 1390 0 0 0.18 0.18 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -240 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -180 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=IB}
