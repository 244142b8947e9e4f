* Held state at the start of a whole-circuit run
* The logic starts parked at the auto-zero slot of the parked half, the state
* that a power-down leaves, and exc_core's power-on reset has fired long ago.
* cf1v and cf2v are the voltages across CF1 and CF2 (E side against the
* summing side) and v3off is v3 - VCM, held on CF3 and CH. The runs start
* from an operating point with these nodes forced, because from uic every
* drive node starts at 0 V and the isolation switches conduct for some
* nanoseconds, which moved CF1 by 120 mV. Both sides of every isolation switch
* are set to the same voltage for the same reason.
.param cf1v=-0.055 cf2v=0.0361 v3off=0
.ic v(xdut.xcore.xexc.xpor.rc)={vdd}
.ic v(xdut.xcore.xexc.f1a)={vdd/2} v(xdut.xcore.xexc.s1)={vdd/2}
.ic v(xdut.xcore.xexc.f1b)={vdd/2 + cf1v} v(e1)={vdd/2 + cf1v}
.ic v(xdut.xcore.xexc.f2a)={vdd/2} v(xdut.xcore.xexc.s2)={vdd/2}
.ic v(xdut.xcore.xexc.f2b)={vdd/2 + cf2v} v(e2)={vdd/2 + cf2v}
.ic v(ec)={vdd/2}
.ic v(xdut.xcore.xloop.f3a)={vdd/2} v(xdut.xcore.xloop.sum)={vdd/2} v(xdut.xcore.xloop.inn)={vdd/2}
.ic v(xdut.xcore.xloop.f3b)={vdd/2 + v3off} v(xdut.xcore.v3)={vdd/2 + v3off}
.ic v(xdut.xcore.vch)={vdd/2 + v3off}
