tgate on-resistance and charge injection

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* static gate drive for the resistance sweep
vcl ctl 0 0
vclb ctlb 0 {vdd}
xion ctl vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xionb ctlb vss vss vdd vdd enb sky130_fd_sc_hd__inv_1

* one tgate with 5 uA pulled through it
vsig sig 0 0.9
rsig sig a1 1k
xone a1 b1 en enb vdd vss tgate
itest b1 0 5u

* three tgates in parallel as S5
rsig3 sig a3 1k
xs5a a3 b3 en enb vdd vss tgate
xs5b a3 b3 en enb vdd vss tgate
xs5c a3 b3 en enb vdd vss tgate
itest3 b3 0 5u

* small gate with 0.5 uA pulled through it
rsigs sig as 1k
xsmall as bs en enb vdd vss tgate_small
itests bs 0 0.5u

* hold capacitor at VCM, opened at 100 ns by complementary edges
vcm cmsrc 0 {vdd/2}
rcm cmsrc ah 1k
vhl hctl 0 pwl(0 0 100n 0 102n {vdd})
vhlb hctlb 0 pwl(0 {vdd} 100n {vdd} 102n 0)
rhl hctl hctlr 50
rhlb hctlb hctlbr 50
xihn hctlr vss vss vdd vdd enh sky130_fd_sc_hd__inv_1
xihp hctlbr vss vss vdd vdd enhb sky130_fd_sc_hd__inv_1
xhold ah bh enh enhb vdd vss tgate
chold bh 0 1p

* small gate on the 4 pF auto-zero capacitor, opened the same way
rcms cmsrc ahs 1k
xholds ahs bhs enh enhb vdd vss tgate_small
xcaz bhs 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

.control
set num_threads=1
save a1 b1 a3 b3 as bs bh bhs

* sweep the signal so that a1 covers 0.45 to 1.35 V
dc vsig 0.455 1.355 0.005
let ron_one = (v(a1) - v(b1))/5u
let ron_s5 = (v(a3) - v(b3))/5u
let ron_max_ohm = vecmax(ron_one)
let ron_s5_max_ohm = vecmax(ron_s5)
let ron_small = (v(as) - v(bs))/0.5u
let ron_small_max_ohm = vecmax(ron_small)
print ron_max_ohm ron_s5_max_ohm ron_small_max_ohm

* open the hold switch and read the step on 1 pF
tran 0.05n 400n
let vhold_closed = 1e30
let vhold_open = 1e30
meas tran vhold_closed find v(bh) at=95n
meas tran vhold_open find v(bh) at=400n
if vhold_closed > 1e29 | vhold_open > 1e29
  echo "tgate: charge injection measure failed"
  quit 1
end
let qinj_fc = (vhold_open - vhold_closed)*1p/1f
print qinj_fc
let vaz_closed = 1e30
let vaz_open = 1e30
meas tran vaz_closed find v(bhs) at=95n
meas tran vaz_open find v(bhs) at=400n
if vaz_closed > 1e29 | vaz_open > 1e29
  echo "tgate: auto-zero injection measure failed"
  quit 1
end
let az_step_uv = (vaz_open - vaz_closed)*1e6
print az_step_uv
quit 0
.endc
.end
