* Held loop state at the start of a parked half
* E1 ends an integrate half at the bottom of its triangle and E2 at the top;
* the loop integrator and CH hold v3 for the wanted ratio.
.param dv_exc=0.055 v3off=0
.ic v(e1)={vdd/2 - 2*dv_exc} v(e2)={vdd/2 + 2*ratio*dv_exc}
.ic v(xcore.xexc.s1)={vdd/2} v(xcore.xexc.s2)={vdd/2}
.ic v(xcore.v3)={vdd/2 + v3off} v(xcore.vch)={vdd/2 + v3off}
.ic v(xcore.xloop.sum)={vdd/2} v(xcore.xloop.inn)={vdd/2}
