* Held start measure on a known first period
.param drift1=2m drift2=-3m start2=0.0722 hold_at=2u
.param slot=62.5n
.csparam hold_c={hold_at}

* E1 at -55 mV, one step of 55 mV at slot 24, and the drift one period later;
* E2 at its start, and the drift after the last packet of the period
.subckt held_cap a b c=1p
c1 a b {c}
.ends
.subckt held_exc
xcf1 f1a f1b held_cap c=2p
xcd1 f1b 0 held_cap c=15.625f
xcf2 f2a f2b held_cap c=2p
xcd2 f2b 0 held_cap c=15.625f
vf1a f1a 0 0.9
vf1b f1b 0 pwl(0 0.845 {hold_at + 8*slot} 0.845 {hold_at + 9*slot} 0.9
+ {hold_at + 120*slot} 0.9 {hold_at + 121*slot} {0.845 + drift1})
vf2a f2a 0 0.9
vf2b f2b 0 pwl(0 {0.9 + start2} {hold_at + 6*slot} {0.9 + start2}
+ {hold_at + 129*slot} {0.9 + start2 + drift2})
.ends
.subckt held_core
vhold hold 0 pwl(0 1.8 {hold_at} 1.8 {hold_at + 1n} 0)
xexc held_exc
.ends
.subckt held_dut
xcore held_core
.ends
xdut held_dut

* swaps every 8 slots from a release 2.5 slots before the resume
vf2 f2 0 pulse(0 1.8 {hold_at + 5.5*slot} 1n 1n 10n {8*slot})

.control
tran 1n 11.5u
set f1_hz = 1e6
set f2_vth = 0.9
.endc
.end
