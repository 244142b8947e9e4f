* redpoll-bridge parasitic bench
.param kx=0
.include benches/lib/rates.spice
.include benches/lib/core.spice
.include benches/lib/sensor.spice
.include benches/lib/core_start.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
xdut vdd 0 vcm vrefp vrefn clk speed en rstb e1 e2 ec f2 redpoll_mixed
.save v(f2) v(xdut.xcore.hold)
.save v(xdut.xcore.xexc.f1a) v(xdut.xcore.xexc.f1b) v(xdut.xcore.xexc.f2a) v(xdut.xcore.xexc.f2b)

.control
set num_threads=1
set xtrtol=7
set f1_hz = $&f1_c
let vth = vdd_c / 2
set f2_vth = $&vth
let slot = 1 / (16 * f1_c)
let t_first = 176 * slot
let t_read = 24u
let t_stop = t_read + 18.5 / f1_c

* held start: a first period from the design curve of the VFC, 10 f1 per
* volt through f2/f1 = 1.4 at VCM, then one moved along that slope to near
* the balance, which gives the held start and a second point of the curve
let guess = (1 - 1.4) / 10
alterparam v3off = $&guess
reset
echo "running the first period from v3 - vcm = $&guess V"
tran 5n $&t_first 0
set hs_target = 1
source benches/lib/held_start.ctl
set ratio_guess = $hs_ratio
let near_v = guess + (1 - $ratio_guess) / 10
set near = $&near_v
alterparam v3off = $near
reset
echo "running the first period from v3 - vcm = $near V"
tran 5n $&t_first 0
source benches/lib/held_start.ctl
echo "f2/f1 = $ratio_guess and $hs_ratio; settled centres E1 $hs_e1_mv mV, E2 $hs_e2_mv mV"
if abs($hs_ratio - $ratio_guess) lt 0.01
  echo "the two first periods gave the same f2/f1"
  quit 1
end
let v3_value = $near + (1 - $hs_ratio) * ($near - guess) / ($hs_ratio - $ratio_guess)
set v3_start = $&v3_value

* kx = 0 with every parasitic at 10 pF, then E1, E2 and EC each at 0
set runs = ( )
foreach case none cpe1 cpe2 cpec
  alterparam v3off = $v3_start
  alterparam cf1v = $hs_cf1
  alterparam cf2v = $hs_cf2
  alterparam cpe1 = 10p
  alterparam cpe2 = 10p
  alterparam cpec = 10p
  if $case ne none
    alterparam $case = 1e-18
  end
  reset
  echo "running the closed loop with $case at 0"
  tran 5n $&t_stop 0
  set runs = ( $runs $curplot )
end

* f2/f1 from each run, read over exactly two fsw periods after 24 us
set f2_node = f2
let w_to = t_read + 16 / f1_c
set f2_from = $&t_read
set f2_to = $&w_to
set ratios = ( )
foreach run $runs
  setplot $run
  source benches/lib/f2_ratio.ctl
  let rd_ratio = $f2_hz / $f1_hz
  set ratios = ( $ratios $&rd_ratio )
end

* largest shift from the all-parasitic reading
let ps_shift = vector(3)
let ps_shift[0] = abs($ratios[2] / $ratios[1] - 1) * 100
let ps_shift[1] = abs($ratios[3] / $ratios[1] - 1) * 100
let ps_shift[2] = abs($ratios[4] / $ratios[1] - 1) * 100
let shift_pct = vecmax(ps_shift)
echo "ratio_all = $ratios[1]"
echo "ratio_no_e1 = $ratios[2]"
echo "ratio_no_e2 = $ratios[3]"
echo "ratio_no_ec = $ratios[4]"
echo "shift_pct = $&shift_pct"
.endc
.end
