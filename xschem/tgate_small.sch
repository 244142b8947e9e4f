v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Small transmission gate} 0 -160 0 0 0.5 0.5 {}
T {For auto-zero and hold switches on nodes near VCM,
where the channel charge matters more than Ron.
Same pfet to nfet width ratio as tgate, so that the
channel charges cancel at VCM.} 0 200 0 0 0.25 0.25 {}
T {one 1 um finger} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.45 um fingers} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP L=0.15 W=2.7 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=ENB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {devices/capa.sym} 320 0 0 0 {name=CW1 value=1f}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 320 30 0 0 {name=l10 lab=VSS}
T {finger strap wiring} 340 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 120 0 0 {name=CW2 value=1f}
C {devices/lab_pin.sym} 320 90 0 0 {name=l11 lab=B}
C {devices/lab_pin.sym} 320 150 0 0 {name=l12 lab=VSS}
T {finger strap wiring} 340 110 0 0 0.2 0.2 {}
C {devices/iopin.sym} 400 -100 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 400 -80 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 400 -60 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 400 -40 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} 400 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 400 0 0 0 {name=p6 lab=VSS}
