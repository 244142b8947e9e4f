* Rates and sensor values of the whole-circuit benches
.param c0=2p
.param f1={speed > 0.5 ? 1e6 : 250e3}
.param ratio={(1 + kx)/(1 - kx)}
.csparam f1_c={f1} c0_c={c0} vdd_c={vdd}
