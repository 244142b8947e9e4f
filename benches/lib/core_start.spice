* Held loop state at power-on
* The power-on reset fires at t = 0, so clockgen starts in its hold at the
* auto-zero slot and CF1 and CF2 start at VCM. CF3, isolated at both plates,
* and CH hold v3 for the wanted ratio. The decks start each run with uic, as
* from a power-up with these nodes held, because the whole circuit's
* operating point did not converge (gmin and source stepping failed, and the
* transient operating point ran out of steps in a tt ratio run).
.param v3off=0
.ic v(xcore.xexc.xpor.rc)=0
.ic v(xcore.xloop.f3a)={vdd/2} v(xcore.xloop.f3b)={vdd/2 + v3off}
.ic v(xcore.vch)={vdd/2 + v3off}
.ic v(xcore.xloop.sum)={vdd/2} v(xcore.xloop.inn)={vdd/2}
