* Held loop state at the start of a parked half
* The power-on reset fires at t = 0, so clockgen starts at the beginning of a
* parked half and CF1 and CF2 start at VCM; the loop integrator and CH hold v3
* for the wanted ratio.
.param v3off=0
.ic v(xcore.xexc.xpor.rc)=0
.ic v(xcore.v3)={vdd/2 + v3off} v(xcore.vch)={vdd/2 + v3off}
.ic v(xcore.xloop.sum)={vdd/2} v(xcore.xloop.inn)={vdd/2}
