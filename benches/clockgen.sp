clockgen phases, phi2 transfers, guards, power-down and reset

* time base: f1 period, first c = 1 after the reset, power-down and wake-up
.param t1 = {1u*(4 - 3*speed)}
.param t0 = 2u
.param toff = {t0 + 21.6*t1}
.param ton = {t0 + 28*t1 - (4 - 3*speed)*1u - 0.7u}
.param tend = {t0 + 33*t1}

* FH follows the f1 fall by about 2 ns (tt, with the 5 fF node load), and the
* guard cases are placed from that delay less the 0.15 ns of the Q buffer. A
* first run to the first guard start measures it at each corner and speed.
.param dfh = {2.05n + 0.1n*speed}

* supply, with the block's own current through vblock
vdd vdd 0 {vdd}
vblock vdd vdd_block 0

* CLK from 50 Ohm with 2 ns edges, rising at every whole microsecond
vclk clk_src 0 pulse(0 {vdd} {1u - 1n} 2n 2n {0.5u - 2n} 1u)
rclk clk_src clk 50
.param clk_edge = {1u - 1n} grid_delay = 0
.include benches/lib/clock_grid.spice

* speed, enable and power-on reset through hd buffers
vspeed speed_src 0 {vdd*speed}
xbspeed speed_src 0 0 vdd vdd speed_pin sky130_fd_sc_hd__buf_1
ven en_src 0 pwl(0 {vdd} {toff} {vdd} {toff + 2n} 0 {ton} 0 {ton + 2n} {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vrst rst_src 0 pwl(0 0 0.3u 0 {0.3u + 2n} {vdd})
xbrst rst_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_1

* VFC swaps: Q toggles, and F2 pulses for 10 ns from 1 ns later
* parked half after reset, f2 = f1
.param s1 = {t0 + 0.3*t1}
.param s2 = {t0 + 1.3*t1}
.param s3 = {t0 + 2.3*t1}
* integrate half at f2 = 2.4 f1, the last two inside its guard
.param s4 = {t0 + 3.2*t1}
.param s5 = {t0 + (3.2 + 1/2.4)*t1}
.param s6 = {t0 + (3.2 + 2/2.4)*t1}
.param s7 = {t0 + (3.2 + 3/2.4)*t1}
.param s8 = {t0 + (3.2 + 4/2.4)*t1}
.param s9 = {t0 + (3.2 + 5/2.4)*t1}
.param s10 = {t0 + (3.2 + 6/2.4)*t1}
.param s11 = {t0 + (3.2 + 7/2.4)*t1}
.param s12 = {t0 + (3.2 + 8/2.4)*t1}
.param s13 = {t0 + (3.2 + 9/2.4)*t1}
* parked half at f2 = f1, then a swap 0.5 ns before its guard start
.param s14 = {t0 + 7.3*t1}
.param s15 = {t0 + 8.3*t1}
.param s16 = {t0 + 9.3*t1}
.param s17 = {t0 + 10.5*t1 + dfh - 0.5n}
* integrate half, then a pulse 10 ns before its SW edge
.param s18 = {t0 + 11.3*t1}
.param s19 = {t0 + 12.3*t1}
.param s20 = {t0 + 13.3*t1}
.param s21 = {t0 + 15*t1 - 11n}
* parked half, then a swap 0.5 ns after its guard start
.param s22 = {t0 + 15.3*t1}
.param s23 = {t0 + 16.3*t1}
.param s24 = {t0 + 17.3*t1}
.param s25 = {t0 + 18.5*t1 + dfh + 0.5n}
* integrate half at f2 = f1
.param s26 = {t0 + 19.3*t1}
.param s27 = {t0 + 20.3*t1}
.param s28 = {t0 + 21.3*t1}
.param s29 = {t0 + 22.3*t1}
* first cycle of the parked half that powers down
.param s30 = {t0 + 23.3*t1}
* integrate half after the wake-up
.param s31 = {t0 + 31.3*t1}
.param s32 = {t0 + 32.3*t1}

vq q_src 0 pwl(0 0
+ {s1} 0 {s1 + 0.2n} {vdd}
+ {s2} {vdd} {s2 + 0.2n} 0
+ {s3} 0 {s3 + 0.2n} {vdd}
+ {s4} {vdd} {s4 + 0.2n} 0
+ {s5} 0 {s5 + 0.2n} {vdd}
+ {s6} {vdd} {s6 + 0.2n} 0
+ {s7} 0 {s7 + 0.2n} {vdd}
+ {s8} {vdd} {s8 + 0.2n} 0
+ {s9} 0 {s9 + 0.2n} {vdd}
+ {s10} {vdd} {s10 + 0.2n} 0
+ {s11} 0 {s11 + 0.2n} {vdd}
+ {s12} {vdd} {s12 + 0.2n} 0
+ {s13} 0 {s13 + 0.2n} {vdd}
+ {s14} {vdd} {s14 + 0.2n} 0
+ {s15} 0 {s15 + 0.2n} {vdd}
+ {s16} {vdd} {s16 + 0.2n} 0
+ {s17} 0 {s17 + 0.2n} {vdd}
+ {s18} {vdd} {s18 + 0.2n} 0
+ {s19} 0 {s19 + 0.2n} {vdd}
+ {s20} {vdd} {s20 + 0.2n} 0
+ {s21} 0 {s21 + 0.2n} {vdd}
+ {s22} {vdd} {s22 + 0.2n} 0
+ {s23} 0 {s23 + 0.2n} {vdd}
+ {s24} {vdd} {s24 + 0.2n} 0
+ {s25} 0 {s25 + 0.2n} {vdd}
+ {s26} {vdd} {s26 + 0.2n} 0
+ {s27} 0 {s27 + 0.2n} {vdd}
+ {s28} {vdd} {s28 + 0.2n} 0
+ {s29} 0 {s29 + 0.2n} {vdd}
+ {s30} {vdd} {s30 + 0.2n} 0
+ {s31} 0 {s31 + 0.2n} {vdd}
+ {s32} {vdd} {s32 + 0.2n} 0)

vf2 f2_src 0 pwl(0 0
+ {s1 + 1n} 0 {s1 + 1.2n} {vdd} {s1 + 10.8n} {vdd} {s1 + 11n} 0
+ {s2 + 1n} 0 {s2 + 1.2n} {vdd} {s2 + 10.8n} {vdd} {s2 + 11n} 0
+ {s3 + 1n} 0 {s3 + 1.2n} {vdd} {s3 + 10.8n} {vdd} {s3 + 11n} 0
+ {s4 + 1n} 0 {s4 + 1.2n} {vdd} {s4 + 10.8n} {vdd} {s4 + 11n} 0
+ {s5 + 1n} 0 {s5 + 1.2n} {vdd} {s5 + 10.8n} {vdd} {s5 + 11n} 0
+ {s6 + 1n} 0 {s6 + 1.2n} {vdd} {s6 + 10.8n} {vdd} {s6 + 11n} 0
+ {s7 + 1n} 0 {s7 + 1.2n} {vdd} {s7 + 10.8n} {vdd} {s7 + 11n} 0
+ {s8 + 1n} 0 {s8 + 1.2n} {vdd} {s8 + 10.8n} {vdd} {s8 + 11n} 0
+ {s9 + 1n} 0 {s9 + 1.2n} {vdd} {s9 + 10.8n} {vdd} {s9 + 11n} 0
+ {s10 + 1n} 0 {s10 + 1.2n} {vdd} {s10 + 10.8n} {vdd} {s10 + 11n} 0
+ {s11 + 1n} 0 {s11 + 1.2n} {vdd} {s11 + 10.8n} {vdd} {s11 + 11n} 0
+ {s12 + 1n} 0 {s12 + 1.2n} {vdd} {s12 + 10.8n} {vdd} {s12 + 11n} 0
+ {s13 + 1n} 0 {s13 + 1.2n} {vdd} {s13 + 10.8n} {vdd} {s13 + 11n} 0
+ {s14 + 1n} 0 {s14 + 1.2n} {vdd} {s14 + 10.8n} {vdd} {s14 + 11n} 0
+ {s15 + 1n} 0 {s15 + 1.2n} {vdd} {s15 + 10.8n} {vdd} {s15 + 11n} 0
+ {s16 + 1n} 0 {s16 + 1.2n} {vdd} {s16 + 10.8n} {vdd} {s16 + 11n} 0
+ {s17 + 1n} 0 {s17 + 1.2n} {vdd} {s17 + 10.8n} {vdd} {s17 + 11n} 0
+ {s18 + 1n} 0 {s18 + 1.2n} {vdd} {s18 + 10.8n} {vdd} {s18 + 11n} 0
+ {s19 + 1n} 0 {s19 + 1.2n} {vdd} {s19 + 10.8n} {vdd} {s19 + 11n} 0
+ {s20 + 1n} 0 {s20 + 1.2n} {vdd} {s20 + 10.8n} {vdd} {s20 + 11n} 0
+ {s21 + 1n} 0 {s21 + 1.2n} {vdd} {s21 + 10.8n} {vdd} {s21 + 11n} 0
+ {s22 + 1n} 0 {s22 + 1.2n} {vdd} {s22 + 10.8n} {vdd} {s22 + 11n} 0
+ {s23 + 1n} 0 {s23 + 1.2n} {vdd} {s23 + 10.8n} {vdd} {s23 + 11n} 0
+ {s24 + 1n} 0 {s24 + 1.2n} {vdd} {s24 + 10.8n} {vdd} {s24 + 11n} 0
+ {s25 + 1n} 0 {s25 + 1.2n} {vdd} {s25 + 10.8n} {vdd} {s25 + 11n} 0
+ {s26 + 1n} 0 {s26 + 1.2n} {vdd} {s26 + 10.8n} {vdd} {s26 + 11n} 0
+ {s27 + 1n} 0 {s27 + 1.2n} {vdd} {s27 + 10.8n} {vdd} {s27 + 11n} 0
+ {s28 + 1n} 0 {s28 + 1.2n} {vdd} {s28 + 10.8n} {vdd} {s28 + 11n} 0
+ {s29 + 1n} 0 {s29 + 1.2n} {vdd} {s29 + 10.8n} {vdd} {s29 + 11n} 0
+ {s30 + 1n} 0 {s30 + 1.2n} {vdd} {s30 + 10.8n} {vdd} {s30 + 11n} 0
+ {s31 + 1n} 0 {s31 + 1.2n} {vdd} {s31 + 10.8n} {vdd} {s31 + 11n} 0
+ {s32 + 1n} 0 {s32 + 1.2n} {vdd} {s32 + 10.8n} {vdd} {s32 + 11n} 0)
xbq q_src 0 0 vdd vdd q sky130_fd_sc_hd__buf_2
xbf2 f2_src 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2

* IOS from a bias mirror with 20 MOhm output resistance
iios vdd ios {0.5u + 1.5u*speed}
rios vdd ios 20meg

xclk vdd_block 0 clk speed_pin en rstb f2 q ios
+ p1s p1sb p1t p1tb p1tu p1tub p1td p1tdb p2s p2sb p2t p2tb p2tu p2tub p2td p2tdb
+ sw swb fh fsel fp fpb ft ftb fab fabb far farb az azb iso isob chs chsb hold holdb ena
+ p1c p1cb p1tl p1tlb p2c p2cb p2tl p2tlb
+ clockgen

* switch gates, the p side about twice the n side
cp1s p1s 0 40f
cp1sb p1sb 0 80f
cp1t p1t 0 40f
cp1tb p1tb 0 80f
cp1tu p1tu 0 20f
cp1tub p1tub 0 40f
cp1td p1td 0 20f
cp1tdb p1tdb 0 40f
cp2s p2s 0 40f
cp2sb p2sb 0 80f
cp2t p2t 0 40f
cp2tb p2tb 0 80f
cp2tu p2tu 0 20f
cp2tub p2tub 0 40f
cp2td p2td 0 20f
cp2tdb p2tdb 0 40f
csw sw 0 100f
cswb swb 0 100f
cfh fh 0 10f
cfsel fsel 0 10f
cfp fp 0 20f
cfpb fpb 0 40f
cft ft 0 20f
cftb ftb 0 40f
cfab fab 0 20f
cfabb fabb 0 40f
cfar far 0 20f
cfarb farb 0 40f
caz az 0 10f
cazb azb 0 20f
ciso iso 0 40f
cisob isob 0 80f
cchs chs 0 5f
cchsb chsb 0 10f
chold hold 0 100f
choldb holdb 0 100f
cena ena 0 20f
cp1c p1c 0 20f
cp1cb p1cb 0 40f
cp1tl p1tl 0 20f
cp1tlb p1tlb 0 40f
cp2c p2c 0 20f
cp2cb p2cb 0 40f
cp2tl p2tl 0 20f
cp2tlb p2tlb 0 40f

* the integration of the whole-circuit decks
.include benches/lib/integration.spice

.csparam t1 = {t1}
.csparam t0 = {t0}
.csparam ton = {ton}
.csparam tend = {tend}
.csparam speed = {speed}
.csparam vsupply = {vdd}

.control
set num_threads=1
save en q f2 hold sw p1s p1t p1tu p1td p2s p2t p2tu p2td fh fsel fp ft fab far chs iso az ena i(vblock)
* FH delay from a run to just past the first guard start, at t0 + 2.5 t1
let t_cal = t0 + 2.5*t1 + 50n
tran 10n $&t_cal 0 2n
let fh_cal = -1
let fh_th = vsupply/2
meas tran fh_cal when v(fh)=$&fh_th rise=1
let dfh_meas = fh_cal - (t0 + 2.5*t1) - 0.15n
if fh_cal < 0 | dfh_meas < 0 | dfh_meas > 20n
  echo "clockgen: no FH rise within 20 ns after the first guard start"
  quit 1
end
let dfh_ns = dfh_meas*1e9
echo "dfh_ns = $&dfh_ns"
alterparam dfh = $&dfh_meas
reset
tran 10n $&tend 0 2n

let vth = vsupply/2
let tpad = 1

* list the edges of every saved logic node, padded with one far edge
foreach s en q f2 hold sw p1s p1t p1tu p1td p2s p2t p2tu p2td fh fsel fp ft fab far chs iso az ena
  let lv = v($s) gt vth
  let np = length(lv)
  let dl = lv[1,np-1] - lv[0,np-2]
  let nr = floor(mean(dl gt 0.5)*(np - 1) + 0.5)
  let nf = floor(mean(dl lt -0.5)*(np - 1) + 0.5)
  let i0 = lv[0]
  let rise = vector(nr + 1)
  let fall = vector(nf + 1)
  let edge = vector(nr + nf + 1)
  let k = 1
  while k <= nr
    let tm = -1
    meas tran tm when v($s)=$&vth rise=$&k > /dev/null
    if tm < 0
      echo "clockgen: a rise of $s could not be measured"
      quit 1
    end
    let rise[k-1] = tm
    let k = k + 1
  end
  let k = 1
  while k <= nf
    let tm = -1
    meas tran tm when v($s)=$&vth fall=$&k > /dev/null
    if tm < 0
      echo "clockgen: a fall of $s could not be measured"
      quit 1
    end
    let fall[k-1] = tm
    let k = k + 1
  end
  let k = 0
  while k < nr + nf
    let m = floor(k/2)
    if (k - 2*m = 0 & i0 = 0) | (k - 2*m = 1 & i0 = 1)
      let edge[k] = rise[m]
    else
      let edge[k] = fall[m]
    end
    let k = k + 1
  end
  let rise[nr] = tpad
  let fall[nf] = tpad
  let edge[nr + nf] = tpad
  let nr_$s = nr
  let nf_$s = nf
  let n_$s = nr + nf
  let i0_$s = i0
  let r_$s = rise
  let f_$s = fall
  let e_$s = edge
end

* check the run has the expected shape
if (n_sw < 7) | (nr_hold <> 1) | (nf_hold <> 2) | (nr_en <> 1) | (nf_en <> 1) | (nr_p2t < 20) | (nr_fh < 7)
  echo "clockgen: too few SW, FH or P2T edges, or HOLD and EN did not toggle once, to judge"
  quit 1
end
let tol = 10n
let thr = r_hold[0]
let thf = f_hold[1]
let ten = r_en[0]

* transfers against VFC pulses over the run
let f2_pulses = nr_f2
let p2t_pulses = nr_p2t
let lost_transfers = nr_f2 - nr_p2t

* half starts, the first c = 1 after the reset and then every SW edge
let nsw = n_sw
let hb = vector(nsw + 1)
let hb[0] = f_hold[0]
let k = 0
while k < nsw
  let hb[k+1] = e_sw[k]
  let k = k + 1
end

* each half against its own swaps, counted from one guard start to the next
let fh_ok = 1
let fsel_ok = 1
let guard_starts = 0
let half_mismatches = 0
let half_error_cycles = 0
let catch_ups = 0
let queued = 0
let qmax = 0
let db = 2n
let prevg = 0
let k = 0
while k < nsw
  let ts = e_sw[k]
  let nb = floor(mean(r_fh lt ts)*length(r_fh) + 0.5)
  if nb < 1
    echo "clockgen: no FH rise before a SW edge"
    quit 1
  end
  let gs = r_fh[nb-1]
  if abs(ts - gs - t1/2) > tol
    let fh_ok = 0
  end
  let tfall = f_fh[floor(mean(f_fh lt ts)*length(f_fh) + 0.5)]
  if abs(tfall - ts - t1) > tol
    let fh_ok = 0
  end
  let owned = floor(mean((e_q ge prevg + db)*(e_q lt gs + db))*length(e_q) + 0.5)
  let done = floor(mean((r_p2t ge hb[k])*(r_p2t lt hb[k+1]))*length(r_p2t) + 0.5)
  let before = floor(mean((r_p2t ge hb[k])*(r_p2t lt gs))*length(r_p2t) + 0.5)
  let inguard = done - before
  let allowed = 0
  if owned - before >= 1
    let allowed = 1
  end
  if inguard > allowed
    let guard_starts = guard_starts + inguard - allowed
  end
  if inguard > 0
    let catch_ups = catch_ups + 1
  end
  if owned <> done
    let half_mismatches = half_mismatches + 1
  end
  let waiting = floor(mean((e_q ge gs + db)*(e_q lt ts))*length(e_q) + 0.5)
  if waiting > 0
    let queued = queued + waiting
    let tq = r_p2t[floor(mean(r_p2t lt ts)*length(r_p2t) + 0.5)]
    if tq - ts > qmax
      let qmax = tq - ts
    end
  end
  let nq = floor(mean(e_q lt gs + db)*length(e_q) + 0.5)
  let nsel = floor(mean(e_fsel lt gs + 20n)*length(e_fsel) + 0.5)
  if (nq - 2*floor(nq/2)) <> (i0_fsel + nsel - 2*floor((i0_fsel + nsel)/2))
    let fsel_ok = 0
  end
  if k > 0
    let cycles = floor(mean((r_p1s ge hb[k])*(r_p1s lt hb[k+1]))*length(r_p1s) + 0.5)
    if abs(cycles - 4) > half_error_cycles
      let half_error_cycles = abs(cycles - 4)
    end
  end
  let prevg = gs
  let k = k + 1
end

* the half that the run ends in
let owned = floor(mean((e_q ge prevg + db)*(e_q lt tend))*length(e_q) + 0.5)
let done = floor(mean((r_p2t ge hb[nsw])*(r_p2t lt tend))*length(r_p2t) + 0.5)
if owned <> done
  let half_mismatches = half_mismatches + 1
end
if (queued < 3) | (catch_ups < 2)
  echo "clockgen: the guard cases did not happen"
  quit 1
end
let queued_delay_ns = qmax/1n

* swaps placed around the guard starts, as they fell
let swap_before_ns = 0
let swap_after_ns = 0
let nbefore = 0
let nafter = 0
let k = 0
while k < n_q
  let j = floor(mean(r_fh lt e_q[k] + 3n)*length(r_fh) + 0.5)
  if j > 0
    let dq = e_q[k] - r_fh[j-1]
    if (dq > -3n) & (dq < 0)
      let swap_before_ns = dq/1n
      let nbefore = nbefore + 1
    end
    if (dq >= 0) & (dq < 3n)
      let swap_after_ns = dq/1n
      let nafter = nafter + 1
    end
  end
  let k = k + 1
end
if (nbefore <> 1) | (nafter <> 1)
  echo "clockgen: no swap fell within 3 ns of a guard start"
  quit 1
end

* transfer width, and the shortest sample phase between two transfers
let tbsum = 0
let tbmin = 1
let tbmax = 0
let k = 0
while k < nr_p2t
  let width = f_p2t[k] - r_p2t[k]
  let tbsum = tbsum + width
  if width < tbmin
    let tbmin = width
  end
  if width > tbmax
    let tbmax = width
  end
  let k = k + 1
end
let tb_ns = tbsum/nr_p2t/1n
let tb_spread_ns = (tbmax - tbmin)/1n
let tsmin = 1
let k = 0
while k < nf_p2s
  if f_p2s[k] - r_p2s[k] < tsmin
    let tsmin = f_p2s[k] - r_p2s[k]
  end
  let k = k + 1
end
let ts_ns = tsmin/1n

* dead time of every pair of switches that must not overlap, both ways
let gapmin = 1
foreach pair 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $pair = 1
    set sa = p1s
    set sb = p1t
  end
  if $pair = 2
    set sa = p1t
    set sb = p1s
  end
  if $pair = 3
    set sa = p1s
    set sb = p1tu
  end
  if $pair = 4
    set sa = p1tu
    set sb = p1s
  end
  if $pair = 5
    set sa = p1s
    set sb = p1td
  end
  if $pair = 6
    set sa = p1td
    set sb = p1s
  end
  if $pair = 7
    set sa = p2s
    set sb = p2t
  end
  if $pair = 8
    set sa = p2t
    set sb = p2s
  end
  if $pair = 9
    set sa = p2s
    set sb = p2tu
  end
  if $pair = 10
    set sa = p2tu
    set sb = p2s
  end
  if $pair = 11
    set sa = p2s
    set sb = p2td
  end
  if $pair = 12
    set sa = p2td
    set sb = p2s
  end
  if $pair = 13
    set sa = fp
    set sb = ft
  end
  if $pair = 14
    set sa = ft
    set sb = fp
  end
  if $pair = 15
    set sa = fab
    set sb = far
  end
  if $pair = 16
    set sa = far
    set sb = fab
  end
  let ea = e_$sa
  let i0a = i0_$sa
  let rb = r_$sb
  let k = 0
  while k < nr_$sb
    let tx = rb[k]
    let j = floor(mean(ea lt tx)*length(ea) + 0.5)
    if i0a + j - 2*floor((i0a + j)/2) = 1
      let gapmin = -1
    else
      if j > 0
        if tx - ea[j-1] < gapmin
          let gapmin = tx - ea[j-1]
        end
      end
    end
    let k = k + 1
  end
end
let nonoverlap_ns = gapmin/1n

* ISO rises before AZ and falls after it
let isogap = 1
let k = 0
while k < nr_az
  let j = floor(mean(e_iso lt r_az[k])*length(e_iso) + 0.5)
  if i0_iso + j - 2*floor((i0_iso + j)/2) = 0
    let isogap = -1
  end
  if j > 0
    if r_az[k] - e_iso[j-1] < isogap
      let isogap = r_az[k] - e_iso[j-1]
    end
  end
  let k = k + 1
end
let k = 0
while k < nf_az
  let j = floor(mean(e_iso lt f_az[k])*length(e_iso) + 0.5)
  if e_iso[j] - f_az[k] < isogap
    let isogap = e_iso[j] - f_az[k]
  end
  let k = k + 1
end
let iso_gap_ns = isogap/1n

* AZ over c = 1 and 2 of every parked half, CHS over the transfer phase of c = 0
let az_ok = 1
if nr_az <> nf_sw + 1
  let az_ok = 0
end
let k = 0
while k < nf_az
  if abs(f_az[k] - r_az[k] - 2*t1) > 2*tol
    let az_ok = 0
  end
  let k = k + 1
end
let chs_ok = 1
if (nr_chs <> nf_sw) | (nf_chs <> nf_sw)
  let chs_ok = 0
end
let k = 0
while k < nr_chs
  let tsw = f_sw[floor(mean(f_sw lt r_chs[k])*length(f_sw) + 0.5) - 1]
  if (r_chs[k] - tsw < t1/2) | (r_chs[k] - tsw > t1/2 + 2*tol) | (abs(f_chs[k] - tsw - t1) > tol)
    let chs_ok = 0
  end
  let k = k + 1
end

* power-down at the f1 rise that ends c = 0, everything frozen until the wake-up
let hold_ok = 1
let tsw = f_sw[floor(mean(f_sw lt thr)*length(f_sw) + 0.5) - 1]
if abs(thr - tsw - t1) > tol
  let hold_ok = 0
end
if (abs(f_ena[0] - thr) > tol) | (abs(r_ena[0] - ten) > tol)
  let hold_ok = 0
end
if (thf - ten < 1u) | (thf - ten > 2u + 4u*(1 - speed))
  let hold_ok = 0
end
foreach s sw p1s p1t p1tu p1td p2s p2t p2tu p2td fh fsel fp ft fab far chs az iso
  let es = e_$s
  let nin = floor(mean((es gt thr + 20n)*(es lt thf))*length(es) + 0.5)
  let nb = floor(mean(es le thr + 20n)*length(es) + 0.5)
  let level_$s = i0_$s + nb - 2*floor((i0_$s + nb)/2)
  if nin > 0
    let hold_ok = 0
  end
end
if level_sw + level_p1s + level_p1t + level_p1tu + level_p1td + level_p2s + level_p2t + level_p2tu + level_p2td > 0
  let hold_ok = 0
end
if level_fh + level_fsel + level_fp + level_ft + level_fab + level_far + level_chs + level_az > 0
  let hold_ok = 0
end
if level_iso <> 1
  let hold_ok = 0
end

* wake-up and the first phi1 transfer after EN
let tup = r_sw[floor(mean(r_sw lt ten)*length(r_sw) + 0.5)]
let wake_us = (tup - ten)/1u
let tpt = r_p1t[floor(mean(r_p1t lt ten)*length(r_p1t) + 0.5)]
let first_transfer_us = (tpt - ten)/1u

* supply current at work and in power-down
let idd_a = -1
let ipd_a = -1
let ta = t0 + 3*t1
let tb = t0 + 11*t1
meas tran idd_a avg i(vblock) from=$&ta to=$&tb > /dev/null
let ta = thr + 1u
let tb = ten - 0.1u
meas tran ipd_a avg i(vblock) from=$&ta to=$&tb > /dev/null
if (idd_a < 0) | (ipd_a < 0)
  echo "clockgen: supply current measure failed"
  quit 1
end
let idd_ua = idd_a/1u
let ipd_na = ipd_a/1n

* SW, FH and P2T start times, for comparing integration methods
let seq_edges = n_sw + n_fh + nr_p2t
let seq_checksum = 0
let k = 0
while k < n_sw
  let seq_checksum = seq_checksum + (k + 1)*floor(e_sw[k]/50n + 0.5)
  let k = k + 1
end
let k = 0
while k < n_fh
  let seq_checksum = seq_checksum + 3*(k + 1)*floor(e_fh[k]/50n + 0.5)
  let k = k + 1
end
let k = 0
while k < nr_p2t
  let seq_checksum = seq_checksum + 7*(k + 1)*floor(r_p2t[k]/50n + 0.5)
  let k = k + 1
end
echo "SW edges (s): $&e_sw"
echo "FH edges (s): $&e_fh"
echo "P2T starts (s): $&r_p2t"

* figures
echo "f2_pulses = $&f2_pulses"
echo "p2t_pulses = $&p2t_pulses"
echo "lost_transfers = $&lost_transfers"
echo "half_mismatches = $&half_mismatches"
echo "guard_starts = $&guard_starts"
echo "catch_ups = $&catch_ups"
echo "queued_delay_ns = $&queued_delay_ns"
echo "swap_before_ns = $&swap_before_ns"
echo "swap_after_ns = $&swap_after_ns"
echo "half_error_cycles = $&half_error_cycles"
echo "wake_us = $&wake_us"
echo "first_transfer_us = $&first_transfer_us"
echo "tb_ns = $&tb_ns"
echo "tb_spread_ns = $&tb_spread_ns"
echo "ts_ns = $&ts_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "iso_gap_ns = $&iso_gap_ns"
echo "fh_ok = $&fh_ok"
echo "fsel_ok = $&fsel_ok"
echo "az_ok = $&az_ok"
echo "chs_ok = $&chs_ok"
echo "hold_ok = $&hold_ok"
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
echo "seq_edges = $&seq_edges"
echo "seq_checksum = $&seq_checksum"
quit 0
.endc
.end
