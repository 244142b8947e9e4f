* F2 at a set f2/f1 in each of six 4 us segments, f1 = 1 MHz
.param r0=1.0 r1=2.0 r2=2.0 r3=2.0 r4=2.0 r5=2.0 jump=0
.param p1={4*r0} p2={p1+4*r1} p3={p2+4*r2} p4={p3+4*r3} p5={p4+4*r4} p6={p5+4*r5}

* phase in cycles, with an optional jump in the middle of segment 2
vphase phase 0 pwl(0 0.3 4u {0.3+p1} 8u {0.3+p2} 10u {0.3+p2+2*r2}
+ 10.001u {0.3+p2+2*r2+jump+0.001*r2} 12u {0.3+p3+jump} 16u {0.3+p4+jump}
+ 20u {0.3+p5+jump} 24u {0.3+p6+jump})
bf2 f2 0 v = (v(phase) - floor(v(phase))) < 0.5 ? 1.8 : 0
.control
set num_threads=1
tran 1n 24u 0 1n
.endc
.end
