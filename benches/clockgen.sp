clockgen phases, phi2 queue, fraction timing and power-down

* f1 period, HOLD release, reset replay and stop time
.param t1 = {1u*(4 - 3*speed)}
.param thold = {26*t1 + 28u}
.param treset = {thold + 3*t1 + 3u}
.param tend = {treset + 4.5*t1 + 0.3u}

* supply, the block's own current through vblk
vdd vdd 0 {vdd}
vblk vdd vdd_clk 0

* CLK from 50 Ohm with 2 ns edges, high at t = 0
vclk clk_src 0 pulse({vdd} 0 0.499u 2n 2n 0.498u 1u)
rclk clk_src clk 50

* static and slow inputs through hd buffers
vspeed speed_src 0 {vdd*speed}
xbspeed speed_src 0 0 vdd vdd speed_in sky130_fd_sc_hd__buf_1
ven en_src 0 pwl(0 {vdd} {24.3*t1} {vdd} {24.3*t1 + 2n} 0
+ {26*t1 + 12.3u} 0 {26*t1 + 12.3u + 2n} {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vrst rst_src 0 pwl(0 {vdd} {treset - 2u} {vdd} {treset - 2u + 2n} 0
+ {treset + 5n} 0 {treset + 7n} {vdd})
xbrst rst_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_1

* F2 pulses of 10 ns, named by the case they test
vf2 f2_src 0 pwl(0 0
* middle of the parked half
+ {1.3*t1} 0 {1.3*t1 + 1n} {vdd} {1.3*t1 + 10n} {vdd} {1.3*t1 + 11n} 0
* just after a guard start and 10 ns before the SW edge, two in one guard
+ {3.5*t1 + 20n} 0 {3.5*t1 + 20n + 1n} {vdd} {3.5*t1 + 20n + 10n} {vdd} {3.5*t1 + 20n + 11n} 0
+ {4*t1 - 11n} 0 {4*t1 - 11n + 1n} {vdd} {4*t1 - 11n + 10n} {vdd} {4*t1 - 11n + 11n} 0
* middle of the integrate half, then a second one at 2.4 f1
+ {5.2*t1} 0 {5.2*t1 + 1n} {vdd} {5.2*t1 + 10n} {vdd} {5.2*t1 + 11n} 0
+ {5.2*t1 + t1/2.4} 0 {5.2*t1 + t1/2.4 + 1n} {vdd} {5.2*t1 + t1/2.4 + 10n} {vdd} {5.2*t1 + t1/2.4 + 11n} 0
* middle of a guard
+ {7.75*t1} 0 {7.75*t1 + 1n} {vdd} {7.75*t1 + 10n} {vdd} {7.75*t1 + 11n} 0
* high across a guard start
+ {11.5*t1 - 5n} 0 {11.5*t1 - 5n + 1n} {vdd} {11.5*t1 - 5n + 10n} {vdd} {11.5*t1 - 5n + 11n} 0
* two inside one guard, 2.4 f1 apart
+ {15.55*t1} 0 {15.55*t1 + 1n} {vdd} {15.55*t1 + 10n} {vdd} {15.55*t1 + 11n} 0
+ {15.55*t1 + t1/2.4} 0 {15.55*t1 + t1/2.4 + 1n} {vdd} {15.55*t1 + t1/2.4 + 10n} {vdd} {15.55*t1 + t1/2.4 + 11n} 0
* one fsw period of normal operation at f2 = f1
+ {16.3*t1} 0 {16.3*t1 + 1n} {vdd} {16.3*t1 + 10n} {vdd} {16.3*t1 + 11n} 0
+ {17.3*t1} 0 {17.3*t1 + 1n} {vdd} {17.3*t1 + 10n} {vdd} {17.3*t1 + 11n} 0
+ {18.3*t1} 0 {18.3*t1 + 1n} {vdd} {18.3*t1 + 10n} {vdd} {18.3*t1 + 11n} 0
+ {19.3*t1} 0 {19.3*t1 + 1n} {vdd} {19.3*t1 + 10n} {vdd} {19.3*t1 + 11n} 0
+ {20.3*t1} 0 {20.3*t1 + 1n} {vdd} {20.3*t1 + 10n} {vdd} {20.3*t1 + 11n} 0
+ {21.3*t1} 0 {21.3*t1 + 1n} {vdd} {21.3*t1 + 10n} {vdd} {21.3*t1 + 11n} 0
+ {22.3*t1} 0 {22.3*t1 + 1n} {vdd} {22.3*t1 + 10n} {vdd} {22.3*t1 + 11n} 0
+ {23.3*t1} 0 {23.3*t1 + 1n} {vdd} {23.3*t1 + 10n} {vdd} {23.3*t1 + 11n} 0
* the first three again after the reset release
+ {treset + 1.3*t1} 0 {treset + 1.3*t1 + 1n} {vdd} {treset + 1.3*t1 + 10n} {vdd} {treset + 1.3*t1 + 11n} 0
+ {treset + 3.5*t1 + 20n} 0 {treset + 3.5*t1 + 20n + 1n} {vdd} {treset + 3.5*t1 + 20n + 10n} {vdd} {treset + 3.5*t1 + 20n + 11n} 0
+ {treset + 4*t1 - 11n} 0 {treset + 4*t1 - 10n} {vdd} {treset + 4*t1 - 1n} {vdd} {treset + 4*t1} 0)
xbf2 f2_src 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2

* one-shot reference current
iios vdd ios {0.5u + 1.5u*speed}

xclk vdd_clk 0 clk speed_in en rstb f2 ios
+ p1s p1sb p1t p1tb p1tu p1tub p1td p1tdb p2s p2sb p2t p2tb p2tu p2tub p2td p2tdb
+ sw swb fh fp fpb ft ftb fab fabb far farb az azb iso isob chs chsb hold holdb ena
+ clockgen

* switch-gate loads
cp1s p1s 0 20f
cp1sb p1sb 0 20f
cp1t p1t 0 40f
cp1tb p1tb 0 40f
cp1tu p1tu 0 40f
cp1tub p1tub 0 40f
cp1td p1td 0 40f
cp1tdb p1tdb 0 40f
cp2s p2s 0 20f
cp2sb p2sb 0 20f
cp2t p2t 0 40f
cp2tb p2tb 0 40f
cp2tu p2tu 0 40f
cp2tub p2tub 0 40f
cp2td p2td 0 40f
cp2tdb p2tdb 0 40f
csw sw 0 20f
cswb swb 0 20f
cfh fh 0 20f
cfp fp 0 20f
cfpb fpb 0 20f
cft ft 0 20f
cftb ftb 0 20f
cfab fab 0 20f
cfabb fabb 0 20f
cfar far 0 20f
cfarb farb 0 20f
caz az 0 20f
cazb azb 0 20f
ciso iso 0 40f
cisob isob 0 40f
cchs chs 0 20f
cchsb chsb 0 20f
chold hold 0 20f
choldb holdb 0 20f
cena ena 0 20f

* Gear integration at a relative tolerance of 1e-4 keeps the flip-flops
* right. At the defaults an idle latch can flip inside one step that holds a
* self-timed cascade (a ramp threshold, a reset, a clock edge), so the
* counters and the phi2 queue go wrong.
.options method=gear reltol=1e-4 trtol=3

* start in the reset state with CLK high
.ic v(xclk.reset_b)=0
.csparam t1 = {t1}
.csparam thold = {thold}
.csparam treset = {treset}
.csparam tend = {tend}
.csparam speed = {speed}

.control
set num_threads=1
save vdd clk f2 en p1s p1t p2s p2t sw fh fp ft fab far az iso chs hold ena i(vblk)
tran 1n $&tend 0 20n
let vth = v(vdd)[0]/2

* list the edges of every saved logic node
foreach s clk f2 en p1s p1t p2s p2t sw fh fp ft fab far az iso chs hold ena
  let lv = v($s) gt vth
  let np = length(lv)
  let dl = lv[1,np-1] - lv[0,np-2]
  let nr = floor(mean(dl gt 0.5)*(np - 1) + 0.5)
  let nf = floor(mean(dl lt -0.5)*(np - 1) + 0.5)
  let i0 = lv[0]
  let rise = vector(nr + 1)
  let fall = vector(nf + 1)
  let k = 1
  while k <= nr
    meas tran tm when v($s)=$&vth rise=$&k > /dev/null
    let rise[k-1] = tm
    let k = k + 1
  end
  let k = 1
  while k <= nf
    meas tran tm when v($s)=$&vth fall=$&k > /dev/null
    let fall[k-1] = tm
    let k = k + 1
  end
  let edge = vector(nr + nf + 1)
  let k = 0
  while k < nr + nf
    let m = floor(k/2)
    let odd = k - 2*m
    if (odd = 0 & i0 = 0) | (odd = 1 & i0 = 1)
      let edge[k] = rise[m]
    else
      let edge[k] = fall[m]
    end
    let k = k + 1
  end
  let nr_$s = nr
  let nf_$s = nf
  let n_$s = nr + nf
  let i0_$s = i0
  let r_$s = rise
  let f_$s = fall
  let e_$s = edge
end

* analysis window ends before the reset replay
let tmain = treset - 2.5u
let tol = 10n

* cycle number of every f1 sample phase, from the SW edges before it
let cyc = vector(nr_p1s + 1)
let cnow = 4
let tlast = 0
let k = 0
while k < nr_p1s
  let tp = r_p1s[k]
  let swseen = 0
  let j = 0
  while j < n_sw
    if (e_sw[j] > tlast) & (e_sw[j] < tp)
      let swseen = 1
      let swup = 1 - (j - 2*floor(j/2))
    end
    let j = j + 1
  end
  if swseen = 1
    let cnow = 4 - 4*swup
  else
    let cnow = cnow + 1
  end
  let cyc[k] = cnow
  let tlast = tp
  let k = k + 1
end

* transfer counts
let f2_pulses = nr_f2
let p2t_pulses = nr_p2t
let lost_transfers = f2_pulses - p2t_pulses
if (nr_f2 < 20) | (nr_p2t < 1) | (nr_sw < 4)
  echo "clockgen: too few F2, P2T or SW edges to judge"
  quit 1
end

* transfer width, and P2S between transfers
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
let tb_min_ns = tbmin/1n
let tb_max_ns = tbmax/1n
let p2sgap = 1
let k = 0
while k < nr_p2s
  if k + 1 < nf_p2s
    let width = f_p2s[k+1] - r_p2s[k]
    if width < p2sgap
      let p2sgap = width
    end
  end
  let k = k + 1
end
let p2s_gap_min_ns = p2sgap/1n

* guards: FH, waiting requests and transfers started inside
let fh_ok = 1
let guard_starts = 0
let queued = 0
let qmax = 0
let nguard = 0
let k = 0
while k < n_sw
  let ts = e_sw[k]
  if ts < tmain
    let nguard = nguard + 1
    let tg = 0
    let j = 0
    while j < nf_p1s
      if f_p1s[j] < ts
        let tg = f_p1s[j]
      end
      let j = j + 1
    end
    let tpt = 0
    let j = 0
    while j < nr_p1t
      if r_p1t[j] < ts
        let tpt = r_p1t[j]
      end
      let j = j + 1
    end
    * the guard ends when f1 rises, where P1T falls just before the SW edge
    let tpe = 0
    let j = 0
    while j < nf_p1t
      if f_p1t[j] < ts
        let tpe = f_p1t[j]
      end
      let j = j + 1
    end
    let waiting = 0
    let f2up = 0
    let f2down = 0
    let j = 0
    while j < nr_f2
      if (r_f2[j] >= tg) & (r_f2[j] < ts)
        let waiting = waiting + 1
      end
      if r_f2[j] < tg
        let f2up = f2up + 1
      end
      let j = j + 1
    end
    let tf2 = 1
    let j = 0
    while j < nf_f2
      if f_f2[j] < tg
        let f2down = f2down + 1
      end
      if (f_f2[j] >= tg) & (f_f2[j] < tf2)
        let tf2 = f_f2[j]
      end
      let j = j + 1
    end
    let j = 0
    while j < nr_p2t
      if (r_p2t[j] >= tpt) & (r_p2t[j] <= tpe)
        let guard_starts = guard_starts + 1
      end
      let j = j + 1
    end
    let j = 0
    while j < nf_p2s
      if (f_p2s[j] >= tg) & (f_p2s[j] < tpe)
        let guard_starts = guard_starts + 1
      end
      let j = j + 1
    end
    if waiting > 0
      let tq = 1
      let j = 0
      while j < nr_p2t
        if (r_p2t[j] > ts) & (r_p2t[j] < tq)
          let tq = r_p2t[j]
        end
        let j = j + 1
      end
      let queued = queued + 1
      if tq - ts > qmax
        let qmax = tq - ts
      end
    end
    * FH rises at the guard start, or when F2 falls if it is high then
    let tfhr = 1
    let j = 0
    while j < nr_fh
      if (r_fh[j] > tg - 2n) & (r_fh[j] < tfhr)
        let tfhr = r_fh[j]
        let tfhf = f_fh[j]
      end
      let j = j + 1
    end
    let texpect = tg
    if f2up > f2down
      let texpect = tf2
    end
    if (tfhr < texpect - 1n) | (tfhr > texpect + 5n)
      let fh_ok = 0
    end
    * FH falls when the second sample phase after the SW edge starts
    let j = 0
    while j < nr_p1s
      if r_p1s[j] > ts
        break
      end
      let j = j + 1
    end
    if j + 1 < nr_p1s
      let tp1 = r_p1s[j+1]
      if (tfhf < tp1 - 1n) | (tfhf > tp1 + 5n)
        let fh_ok = 0
      end
    else
      let fh_ok = 0
    end
  end
  let k = k + 1
end
let nfh = 0
let j = 0
while j < nr_fh
  if r_fh[j] < tmain
    let nfh = nfh + 1
  end
  let j = j + 1
end
if nfh <> nguard
  let fh_ok = 0
end
if queued < 1
  echo "clockgen: no request waited for a SW edge"
  quit 1
end
let queued_delay_ns = qmax/1n

* AZ over c6 and the sample phase of c7, ISO around it
let az_ok = 1
let isomargin = 1
let n6 = 0
let naz = 0
let k = 0
while k < nr_p1s - 2
  if (cyc[k] = 6) & (r_p1s[k] < tmain)
    let n6 = n6 + 1
    let tp6 = r_p1s[k]
    let tf7 = f_p1s[k+2]
    if cyc[k+1] <> 7
      let az_ok = 0
    end
    let tar = -1
    let j = 0
    while j < nr_az
      if (r_az[j] > tp6 - 2n) & (r_az[j] < tp6 + tol)
        let tar = r_az[j]
        let taf = f_az[j]
      end
      let j = j + 1
    end
    if tar < 0
      let az_ok = 0
    else
      if (taf < tf7 - 2n) | (taf > tf7 + tol)
        let az_ok = 0
      end
      let tir = -1
      let j = 0
      while j < nr_iso
        if r_iso[j] < tar
          let tir = r_iso[j]
          let tif = f_iso[j]
        end
        let j = j + 1
      end
      if tir < 0
        let az_ok = 0
      else
        if tar - tir < isomargin
          let isomargin = tar - tir
        end
        if tif - taf < isomargin
          let isomargin = tif - taf
        end
      end
    end
  end
  let k = k + 1
end
let j = 0
while j < nr_az
  if r_az[j] < tmain
    let naz = naz + 1
  end
  let j = j + 1
end
let niso = 0
let j = 0
while j < nr_iso
  if r_iso[j] < tmain
    let niso = niso + 1
  end
  let j = j + 1
end
if (n6 < 1) | (naz <> n6) | (niso <> n6) | (isomargin < 5n)
  let az_ok = 0
end
let iso_margin_ns = isomargin/1n

* CHS over c4, clear of the SW edge and of the start of c5
let chs_ok = 1
let chsmargin = 1
let n4 = 0
let nchs = 0
let k = 0
while k < nr_p1s - 1
  if (cyc[k] = 4) & (r_p1s[k] < tmain)
    let n4 = n4 + 1
    let tsw = -1
    let j = 0
    while j < nf_sw
      if f_sw[j] < r_p1s[k]
        let tsw = f_sw[j]
      end
      let j = j + 1
    end
    let tcr = -1
    let j = 0
    while j < nr_chs
      if (r_chs[j] > tsw) & (r_chs[j] < r_p1s[k+1]) & (tcr < 0)
        let tcr = r_chs[j]
        let tcf = f_chs[j+1]
      end
      let j = j + 1
    end
    if (tcr < 0) | (cyc[k+1] <> 5)
      let chs_ok = 0
    else
      let g1 = tcr - tsw
      let g2 = r_p1s[k+1] - tcf
      if (g1 > 0.1*t1) | (g2 > 0.1*t1) | (g2 < 0)
        let chs_ok = 0
      end
      if g1 < chsmargin
        let chsmargin = g1
      end
      if g2 < chsmargin
        let chsmargin = g2
      end
    end
  end
  let k = k + 1
end
let j = 0
while j < nr_chs
  if r_chs[j] < tmain
    let nchs = nchs + 1
  end
  let j = j + 1
end
* CHS is high from the reset state and must close before the first c5
let g2 = r_p1s[0] - f_chs[0]
if g2 < chsmargin
  let chsmargin = g2
end
if (n4 < 1) | (nchs <> n4) | (i0_chs <> 1) | (chsmargin < 5n)
  let chs_ok = 0
end
let chs_margin_ns = chsmargin/1n

* dead times of the complementary pairs, both ways, outside the reset replay
let tr0 = treset - 2.5u
let tr1 = treset + 0.05*t1
let gapmin = 1
foreach pair 1 2 3 4 5 6 7 8
  if $pair = 1
    set sa = p1s
    set sb = p1t
  end
  if $pair = 2
    set sa = p1t
    set sb = p1s
  end
  if $pair = 3
    set sa = p2s
    set sb = p2t
  end
  if $pair = 4
    set sa = p2t
    set sb = p2s
  end
  if $pair = 5
    set sa = fp
    set sb = ft
  end
  if $pair = 6
    set sa = ft
    set sb = fp
  end
  if $pair = 7
    set sa = fab
    set sb = far
  end
  if $pair = 8
    set sa = far
    set sb = fab
  end
  let ea = e_$sa
  let na = n_$sa
  let i0a = i0_$sa
  let rb = r_$sb
  let nb = nr_$sb
  let j = 0
  let k = 0
  while k < nb
    let tb = rb[k]
    while j < na
      if ea[j] >= tb
        break
      end
      let j = j + 1
    end
    let level = i0a + j - 2*floor((i0a + j)/2)
    if (tb < tr0) | (tb > tr1)
      if level = 1
        if j < na
          let gap = tb - ea[j]
        else
          let gap = -1
        end
        if gap < gapmin
          let gapmin = gap
        end
      else
        if j > 0
          let gap = tb - ea[j-1]
          if gap < gapmin
            let gapmin = gap
          end
        end
      end
    end
    let k = k + 1
  end
end
let nonoverlap_min_ns = gapmin/1n

* supply current in normal operation and after the freeze
let idd_a = 1
let ipd_a = 1
let t0 = 16*t1
let t9 = 24*t1
meas tran idd_a avg i(vblk) from=$&t0 to=$&t9 > /dev/null
let t0 = 26*t1 + 2u
let t9 = 26*t1 + 10u
meas tran ipd_a avg i(vblk) from=$&t0 to=$&t9 > /dev/null
if (idd_a = 1) | (ipd_a = 1)
  echo "clockgen: supply current measure failed"
  quit 1
end
let idd_ua = idd_a/1u
let pd_current_na = ipd_a/1n

* power-down at the start of c6, resume 16 CLK cycles after EN rises
let resume_ok = 1
if (nr_hold <> 1) | (nf_hold <> 1) | (nr_ena <> 1) | (nf_ena <> 1) | (nr_en <> 1)
  echo "clockgen: HOLD, ENA or EN did not toggle once"
  quit 1
end
let thr = r_hold[0]
let thf = f_hold[0]
let tpf = 0
let j = 0
while j < nf_p1t
  if f_p1t[j] < thr
    let tpf = f_p1t[j]
  end
  let j = j + 1
end
let kprev = -1
let j = 0
while j < nr_p1s
  if r_p1s[j] < thr
    let kprev = j
  end
  let j = j + 1
end
if (thr - tpf > tol) | (cyc[kprev] <> 5)
  let resume_ok = 0
end
if (f_ena[0] < thr - 1n) | (f_ena[0] > thr + tol) | (r_ena[0] < r_en[0]) | (r_ena[0] > r_en[0] + tol)
  let resume_ok = 0
end
let j = 0
while j < nr_clk
  if r_clk[j] > r_en[0]
    break
  end
  let j = j + 1
end
let tclk16 = r_clk[j + 15]
if (thf < tclk16) | (thf > tclk16 + tol)
  let resume_ok = 0
end
* nothing toggles while frozen, and ISO stays high
foreach s p1s p1t p2s p2t fp ft fab far az chs
  let es = e_$s
  let ns = n_$s
  let i0s = i0_$s
  let j = 0
  let nin = 0
  let before = 0
  while j < ns
    if (es[j] > thr + 5n) & (es[j] < thf)
      let nin = nin + 1
    end
    if es[j] <= thr + 5n
      let before = before + 1
    end
    let j = j + 1
  end
  let level = i0s + before - 2*floor((i0s + before)/2)
  if (nin > 0) | (level = 1)
    let resume_ok = 0
  end
end
let before = 0
let j = 0
while j < n_iso
  if (e_iso[j] > thr + 5n) & (e_iso[j] < thf)
    let resume_ok = 0
  end
  if e_iso[j] <= thr + 5n
    let before = before + 1
  end
  let j = j + 1
end
if before - 2*floor(before/2) <> 1
  let resume_ok = 0
end
* counting resumes at c6
let j = 0
while j < nr_p1s
  if r_p1s[j] > thf
    break
  end
  let j = j + 1
end
if (r_p1s[j] > thf + tol) | (cyc[j] <> 6)
  let resume_ok = 0
end
let tswup = -1
let j = 0
while j < nr_sw
  if (r_sw[j] > thf) & (tswup < 0)
    let tswup = r_sw[j]
  end
  let j = j + 1
end
if (tswup < thf + 2*t1 - 20n) | (tswup > thf + 2*t1 + 20n)
  let resume_ok = 0
end

* the reset replay must match the start from the reset state
let reset_match = 1
let dmax = 0
foreach s p1s p1t p2s p2t sw fh fp ft fab far az iso chs
  let es = e_$s
  let ns = n_$s
  let na = 0
  let nb = 0
  let j = 0
  while j < ns
    if (es[j] > 0.02*t1) & (es[j] < 4.4*t1)
      let na = na + 1
    end
    if (es[j] > treset + 0.02*t1) & (es[j] < treset + 4.4*t1)
      let nb = nb + 1
    end
    let j = j + 1
  end
  if (na <> nb) | (na < 1)
    let reset_match = 0
  else
    let ja = 0
    while es[ja] <= 0.02*t1
      let ja = ja + 1
    end
    let jb = 0
    while es[jb] <= treset + 0.02*t1
      let jb = jb + 1
    end
    if (ja - 2*floor(ja/2)) <> (jb - 2*floor(jb/2))
      let reset_match = 0
    end
    let m = 0
    while m < na
      let dt = abs(es[jb + m] - treset - es[ja + m])
      if dt > dmax
        let dmax = dt
      end
      let m = m + 1
    end
  end
end
if dmax > 1n
  let reset_match = 0
end
let reset_match_ns = dmax/1n

* figures
echo "f2_pulses = $&f2_pulses"
echo "p2t_pulses = $&p2t_pulses"
echo "lost_transfers = $&lost_transfers"
echo "guard_starts = $&guard_starts"
echo "queued_delay_ns = $&queued_delay_ns"
echo "tb_ns = $&tb_ns"
echo "tb_min_ns = $&tb_min_ns"
echo "tb_max_ns = $&tb_max_ns"
echo "p2s_gap_min_ns = $&p2s_gap_min_ns"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "iso_margin_ns = $&iso_margin_ns"
echo "chs_margin_ns = $&chs_margin_ns"
echo "az_ok = $&az_ok"
echo "chs_ok = $&chs_ok"
echo "fh_ok = $&fh_ok"
echo "pd_current_na = $&pd_current_na"
echo "resume_ok = $&resume_ok"
echo "reset_match = $&reset_match"
echo "reset_match_ns = $&reset_match_ns"
echo "idd_ua = $&idd_ua"
quit 0
.endc
.end
