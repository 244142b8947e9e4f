* redpoll-bridge parasitic bench
.include benches/lib/integration.spice
.param kx=0
.include benches/lib/core.spice
.include benches/lib/sensor.spice
.csparam f1_c={f1}

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
.include benches/lib/vfc_curve.spice
.include benches/lib/core_start.spice
xcore vdd 0 vcm vrefp vrefn clk speed en e1 e2 ec f2 redpoll_core
.save v(f2) v(f2c1) v(f2c2) v(f2c3)

.control
set num_threads=1
set f1_hz = $&f1_c
let t_read = 24u
let t_stop = t_read + 18.5 / f1_c
let t_curve = 7 / f1_c

* VFC curve from the stand-alone instances
tran 2n $&t_curve uic
source benches/lib/vfc_curve.ctl
remcirc
set start_ratio = 1
source benches/lib/start_state.ctl
remcirc

* kx = 0 with every parasitic at 10 pF, then E1, E2 and EC each at 0
* Helpers are sourced only before the first reset and after the last run,
* because ngspice loses the deck for alterparam when one is sourced between.
set runs = ( )
set ps_stepped = 0
foreach case cpe1 cpe1 cpe2 cpec
  alterparam v3off = $start_v3off
  alterparam cpe1 = 10p
  alterparam cpe2 = 10p
  alterparam cpec = 10p
  if $ps_stepped gt 0
    alterparam $case = 0
  end
  set ps_stepped = 1
  reset
  alter vcurve dc=0
  tran 5n $&t_stop 0 2n uic
  set runs = ( $runs $curplot )
end

* f2/f1 from each run, read over exactly two fsw periods after 24 us
set f2_node = f2
set f2_vth = 0.9
let w_to = t_read + 16 / f1_c
set f2_from = $&t_read
set f2_to = $&w_to
set ratios = ( )
foreach run $runs
  setplot $run
  source benches/lib/f2_ratio.ctl
  remcirc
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
