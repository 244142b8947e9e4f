phases non-overlap, plate order and auto-zero gaps

* supply and a mid-rail net for the switch channels
vdd vdd 0 {vdd}
vmid mid_src 0 {vdd/2}
rmid mid_src mid 100

* Requests change on slot edges at 20 ns + k x 62.5 ns, each through an hd
* buffer like clockgen's output cells. P1 swaps sample and transfer at the
* same edge, which clockgen never does, so that its drivers alone keep the gap.
vp1s p1s_src 0 pwl(0 {vdd} 269.9n {vdd} 270.1n 0 519.9n 0 520.1n {vdd} 769.9n {vdd} 770.1n 0 1019.9n 0 1020.1n {vdd} 1269.9n {vdd} 1270.1n 0 1519.9n 0 1520.1n {vdd})
vp1t p1t_src 0 pwl(0 0 269.9n 0 270.1n {vdd} 519.9n {vdd} 520.1n 0 769.9n 0 770.1n {vdd} 1019.9n {vdd} 1020.1n 0 1269.9n 0 1270.1n {vdd} 1519.9n {vdd} 1520.1n 0)

* phi2 transfers of 4 slots with one sample slot between, the third ending
* and the fourth starting at an SW edge
vp2s p2s_src 0 pwl(0 {vdd} 144.9n {vdd} 145.1n 0 394.9n 0 395.1n {vdd} 457.4n {vdd} 457.6n 0 707.4n 0 707.6n {vdd} 769.9n {vdd} 770.1n 0 1019.9n 0 1020.1n {vdd} 1519.9n {vdd} 1520.1n 0 1707.4n 0 1707.6n {vdd})
vp2t p2t_src 0 pwl(0 0 144.9n 0 145.1n {vdd} 394.9n {vdd} 395.1n 0 457.4n 0 457.6n {vdd} 707.4n {vdd} 707.6n 0 769.9n 0 770.1n {vdd} 1019.9n {vdd} 1020.1n 0 1519.9n 0 1520.1n {vdd} 1707.4n {vdd} 1707.6n 0)

* fraction pairs, FSIGN changing at the FP rise as at a guard start
vfp fp_src 0 pwl(0 0 82.4n 0 82.6n {vdd} 332.4n {vdd} 332.6n 0 519.9n 0 520.1n {vdd} 769.9n {vdd} 770.1n 0 1082.4n 0 1082.6n {vdd} 1332.4n {vdd} 1332.6n 0)
vft ft_src 0 pwl(0 0 332.4n 0 332.6n {vdd} 519.9n {vdd} 520.1n 0 769.9n 0 770.1n {vdd} 957.4n {vdd} 957.6n 0 1332.4n 0 1332.6n {vdd} 1519.9n {vdd} 1520.1n 0)
vfsign fsign_src 0 pwl(0 0 82.4n 0 82.6n {vdd} 1082.4n {vdd} 1082.6n 0)

* SW, then ISO and AZ together, and once AZ alone before ISO
vsw sw_src 0 pwl(0 0 1019.9n 0 1020.1n {vdd} 1519.9n {vdd} 1520.1n 0)
viso iso_src 0 pwl(0 0 207.4n 0 207.6n {vdd} 644.9n {vdd} 645.1n 0 1144.9n 0 1145.1n {vdd} 1582.4n {vdd} 1582.6n 0)
vaz az_src 0 pwl(0 0 207.4n 0 207.6n {vdd} 644.9n {vdd} 645.1n 0 1144.9n 0 1145.1n {vdd} 1394.9n {vdd} 1395.1n 0)

* held and control requests
vchs chs_src 0 pwl(0 0 144.9n 0 145.1n {vdd} 332.4n {vdd} 332.6n 0)
vfh fh_src 0 pwl(0 0 82.4n 0 82.6n {vdd} 394.9n {vdd} 395.1n 0)
vhold hold_src 0 pwl(0 {vdd} 82.4n {vdd} 82.6n 0 1644.9n 0 1645.1n {vdd})
vvrst vrst_src 0 pwl(0 {vdd} 82.4n {vdd} 82.6n 0)
vena ena_src 0 pwl(0 0 19.9n 0 20.1n {vdd})

* request buffers
xbp1s p1s_src 0 0 vdd vdd p1s_r sky130_fd_sc_hd__buf_1
xbp1t p1t_src 0 0 vdd vdd p1t_r sky130_fd_sc_hd__buf_1
xbp2s p2s_src 0 0 vdd vdd p2s_r sky130_fd_sc_hd__buf_1
xbp2t p2t_src 0 0 vdd vdd p2t_r sky130_fd_sc_hd__buf_1
xbfp fp_src 0 0 vdd vdd fp_r sky130_fd_sc_hd__buf_1
xbft ft_src 0 0 vdd vdd ft_r sky130_fd_sc_hd__buf_1
xbfsign fsign_src 0 0 vdd vdd fsign_r sky130_fd_sc_hd__buf_1
xbsw sw_src 0 0 vdd vdd sw_r sky130_fd_sc_hd__buf_1
xbiso iso_src 0 0 vdd vdd iso_r sky130_fd_sc_hd__buf_1
xbaz az_src 0 0 vdd vdd az_r sky130_fd_sc_hd__buf_1
xbchs chs_src 0 0 vdd vdd chs_r sky130_fd_sc_hd__buf_1
xbfh fh_src 0 0 vdd vdd fh_r sky130_fd_sc_hd__buf_1
xbhold hold_src 0 0 vdd vdd hold_r sky130_fd_sc_hd__buf_1
xbvrst vrst_src 0 0 vdd vdd vrst_r sky130_fd_sc_hd__buf_1
xbena ena_src 0 0 vdd vdd ena_r sky130_fd_sc_hd__buf_1

xdut vdd 0 p1s_r p1t_r p2s_r p2t_r fp_r ft_r fsign_r sw_r iso_r az_r chs_r fh_r hold_r vrst_r ena_r
+ p1s p1sb p1t p1tb p1c p1cb p1tl p1tlb p1tu p1tub p1td p1tdb
+ p2s p2sb p2t p2tb p2c p2cb p2tl p2tlb p2tu p2tub p2td p2tdb
+ fp fpb ft ftb fab fabb far farb sw iso az azb chs chsb fh hold holdb vrst ena
+ phases

* switch loads of exc_core, channels on the mid-rail net
xl1s1 mid mid p1s p1sb vdd 0 tgate_small
xl1s2 mid mid p1s p1sb vdd 0 tgate_small
xl1t1 mid mid p1t p1tb vdd 0 tgate_small
xl1t2 mid mid p1t p1tb vdd 0 tgate_small
xl1c1 mid mid p1c p1cb vdd 0 tgate
xl1c2 mid mid p1c p1cb vdd 0 tgate
xl1tl mid mid p1tl p1tlb vdd 0 tgate
xl1tu mid mid p1tu p1tub vdd 0 tgate
xl1td mid mid p1td p1tdb vdd 0 tgate
xl2s1 mid mid p2s p2sb vdd 0 tgate_small
xl2s2 mid mid p2s p2sb vdd 0 tgate_small
xl2t1 mid mid p2t p2tb vdd 0 tgate_small
xl2t2 mid mid p2t p2tb vdd 0 tgate_small
xl2c1 mid mid p2c p2cb vdd 0 tgate
xl2c2 mid mid p2c p2cb vdd 0 tgate
xl2tl mid mid p2tl p2tlb vdd 0 tgate
xl2tu mid mid p2tu p2tub vdd 0 tgate
xl2td mid mid p2td p2tdb vdd 0 tgate
xlfp mid mid fp fpb vdd 0 tgate_small
xlft mid mid ft ftb vdd 0 tgate_small
xlfab mid mid fab fabb vdd 0 tgate
xlfar mid mid far farb vdd 0 tgate

* hold gates of both integrators, pfets on HOLD for all but two
xlh1 mid mid holdb hold vdd 0 tgate
xlh2 mid mid holdb hold vdd 0 tgate
xlh3 mid mid holdb hold vdd 0 tgate
xlh4 mid mid holdb hold vdd 0 tgate
xlh5 mid mid holdb hold vdd 0 tgate
xlh6 mid mid holdb hold vdd 0 tgate
xlh7 mid mid hold holdb vdd 0 tgate
xlh8 mid mid hold holdb vdd 0 tgate

* loads in loop_int: S5 sequencer inputs, isolation drivers, auto-zero and CH
xlsw1 sw 0 0 vdd vdd lsw1 sky130_fd_sc_hd__clkdlybuf4s50_1
xlsw2 sw 0 0 0 vdd vdd lsw2 sky130_fd_sc_hd__and2_4
xlsw3 sw 0 0 0 vdd vdd lsw3 sky130_fd_sc_hd__nor2_4
xliso1 iso 0 0 vdd vdd liso1 sky130_fd_sc_hd__inv_4
xliso2 iso 0 0 vdd vdd liso2 sky130_fd_sc_hd__buf_8
xlaz1 mid mid az azb vdd 0 tgate_small
xlaz2 mid mid az azb vdd 0 tgate_small
xlaz3 mid mid az azb vdd 0 tgate
xlchs mid mid chs chsb vdd 0 tgate_small

* logic loads in vfc and bias
xlfh1 fh 0 0 vdd vdd lfh1 sky130_fd_sc_hd__inv_1
xlfh2 fh 0 0 vdd vdd lfh2 sky130_fd_sc_hd__inv_1
xlvrst1 vrst 0 0 vdd vdd lvrst1 sky130_fd_sc_hd__inv_1
xlvrst2 vrst 0 0 vdd vdd lvrst2 sky130_fd_sc_hd__inv_1
xlvrst3 vrst 0 0 vdd vdd lvrst3 sky130_fd_sc_hd__inv_1
xlena1 ena 0 0 vdd vdd lena1 sky130_fd_sc_hd__inv_1
xlena2 ena 0 0 vdd vdd lena2 sky130_fd_sc_hd__inv_1

.csparam vsupply = {vdd}

* The drives' edges are a few hundred ps against 1.75 us of run, so the step
* follows a tight truncation error rather than a fixed small step.
.option trtol=1

.control
set num_threads=1
save p1s p1sb p1t p1tb p1c p1cb p1tl p1tlb p1tu p1tub p1td p1tdb
+ p2s p2sb p2t p2tb p2c p2cb p2tl p2tlb p2tu p2tub p2td p2tdb
+ fp fpb ft ftb fab fabb far farb iso az azb
tran 0.5n 1.75u

define max2(a, b) (a + b + abs(a - b))/2
define min2(a, b) (a + b - abs(a - b))/2
let vh = vsupply/2
let slot = 62.5n
let t0 = 20n

* A drive conducts above VDD/2 on X or below it on XB. A side is on while
* any of its drives is, and its bottom plate stays fully on while all are.
let p1s_top = max2(v(p1s), vsupply - v(p1sb))
let p1t_top = max2(v(p1t), vsupply - v(p1tb))
let p2s_top = max2(v(p2s), vsupply - v(p2sb))
let p2t_top = max2(v(p2t), vsupply - v(p2tb))
let fp_top = max2(v(fp), vsupply - v(fpb))
let ft_top = max2(v(ft), vsupply - v(ftb))
let p1c_any = max2(v(p1c), vsupply - v(p1cb))
let p1c_all = min2(v(p1c), vsupply - v(p1cb))
let p1tl_any = max2(v(p1tl), vsupply - v(p1tlb))
let p1tl_all = min2(v(p1tl), vsupply - v(p1tlb))
let p1tu_any = max2(v(p1tu), vsupply - v(p1tub))
let p1tu_all = min2(v(p1tu), vsupply - v(p1tub))
let p1td_any = max2(v(p1td), vsupply - v(p1tdb))
let p1td_all = min2(v(p1td), vsupply - v(p1tdb))
let p2c_any = max2(v(p2c), vsupply - v(p2cb))
let p2c_all = min2(v(p2c), vsupply - v(p2cb))
let p2tl_any = max2(v(p2tl), vsupply - v(p2tlb))
let p2tl_all = min2(v(p2tl), vsupply - v(p2tlb))
let p2tu_any = max2(v(p2tu), vsupply - v(p2tub))
let p2tu_all = min2(v(p2tu), vsupply - v(p2tub))
let p2td_any = max2(v(p2td), vsupply - v(p2tdb))
let p2td_all = min2(v(p2td), vsupply - v(p2tdb))
let fab_any = max2(v(fab), vsupply - v(fabb))
let fab_all = min2(v(fab), vsupply - v(fabb))
let far_any = max2(v(far), vsupply - v(farb))
let far_all = min2(v(far), vsupply - v(farb))
let az_any = max2(v(az), vsupply - v(azb))

* sides and bottom plates, the fraction ones for each FSIGN
let p1s_side = max2(p1s_top, p1c_any)
let p1t_side = max2(max2(p1t_top, p1tl_any), max2(p1tu_any, p1td_any))
let p2s_side = max2(p2s_top, p2c_any)
let p2t_side = max2(max2(p2t_top, p2tl_any), max2(p2tu_any, p2td_any))
let fp_side1 = max2(fp_top, fab_any)
let ft_side1 = max2(ft_top, far_any)
let fp_side0 = max2(fp_top, far_any)
let ft_side0 = max2(ft_top, fab_any)
let p1s_bottom = p1c_all
let p1t_bottom = min2(p1tl_all, max2(p1tu_all, p1td_all))
let p2s_bottom = p2c_all
let p2t_bottom = min2(p2tl_all, max2(p2tu_all, p2td_all))

* dead time at each swap: opening side, closing side, slot
set opening = ( p1s_side p1t_side p1s_side p1t_side p1s_side p1t_side p2s_side p2t_side p2s_side p2t_side p2s_side p2t_side p2s_side p2t_side fp_side1 ft_side1 fp_side1 fp_side0 )
set closing = ( p1t_side p1s_side p1t_side p1s_side p1t_side p1s_side p2t_side p2s_side p2t_side p2s_side p2t_side p2s_side p2t_side p2s_side ft_side1 fp_side1 ft_side1 ft_side0 )
set swaps = ( 4 8 12 16 20 24 2 6 7 11 12 16 24 27 5 8 12 21 )
let nonoverlap = 1
let i = 1
while i <= 18
  let td = t0 + $swaps[$&i]*slot - 1n
  let t_open = -1
  let t_close = -1
  meas tran t_open when $opening[$&i]=$&vh fall=1 td=$&td > /dev/null
  meas tran t_close when $closing[$&i]=$&vh rise=1 td=$&td > /dev/null
  if t_open < 0 | t_close < 0
    echo "phases: no edge of $opening[$&i] or $closing[$&i] after slot $swaps[$&i]"
    quit 1
  end
  let dead = t_close - t_open
  if dead < nonoverlap
    let nonoverlap = dead
  end
  let i = i + 1
end

* Edges say nothing of a glitch, so any instant with both sides of a pair on,
* or both references selected, counts as an overlap.
let both_p1 = vecmax(min2(p1s_side, p1t_side))
let both_p2 = vecmax(min2(p2s_side, p2t_side))
let both_ftop = vecmax(min2(fp_top, ft_top))
let both_fbottom = vecmax(min2(fab_any, far_any))
let both_p1ref = vecmax(min2(p1tu_any, p1td_any))
let both_p2ref = vecmax(min2(p2tu_any, p2td_any))
let both_max = max2(max2(max2(both_p1, both_p2), max2(both_ftop, both_fbottom)), max2(both_p1ref, both_p2ref))
if both_max > vh
  echo "phases: two drives of one pair were on at once"
  let nonoverlap = 0
end
let nonoverlap_ns = nonoverlap*1e9
print nonoverlap_ns

* top plate to bottom plate at each opening: top, bottom, slot
set tops = ( p1s_top p1s_top p1s_top p1t_top p1t_top p1t_top p2s_top p2s_top p2s_top p2s_top p2t_top p2t_top p2t_top p2t_top fp_top fp_top fp_top ft_top ft_top ft_top )
set bottoms = ( p1s_bottom p1s_bottom p1s_bottom p1t_bottom p1t_bottom p1t_bottom p2s_bottom p2s_bottom p2s_bottom p2s_bottom p2t_bottom p2t_bottom p2t_bottom p2t_bottom fab_all fab_all far_all far_all far_all fab_all )
set opens = ( 4 12 20 8 16 24 2 7 12 24 6 11 16 27 5 12 21 8 15 24 )
let bottom_delay = 1
let i = 1
while i <= 20
  let td = t0 + $opens[$&i]*slot - 1n
  let t_top = -1
  let t_bottom = -1
  meas tran t_top when $tops[$&i]=$&vh fall=1 td=$&td > /dev/null
  meas tran t_bottom when $bottoms[$&i]=$&vh fall=1 td=$&td > /dev/null
  if t_top < 0 | t_bottom < 0
    echo "phases: no opening of $tops[$&i] or $bottoms[$&i] after slot $opens[$&i]"
    quit 1
  end
  let delay = t_bottom - t_top
  if delay < bottom_delay
    let bottom_delay = delay
  end
  let i = i + 1
end
let bottom_delay_ns = bottom_delay*1e9
print bottom_delay_ns

* ISO before AZ at the rises, AZ off before ISO at the falls
let iso_az_gap = 1
foreach k 3 18
  let td = t0 + $k*slot - 1n
  let t_iso = -1
  let t_az = -1
  meas tran t_iso when v(iso)=$&vh rise=1 td=$&td > /dev/null
  meas tran t_az when az_any=$&vh rise=1 td=$&td > /dev/null
  if t_iso < 0 | t_az < 0
    echo "phases: no rise of ISO or AZ after slot $k"
    quit 1
  end
  if t_az - t_iso < iso_az_gap
    let iso_az_gap = t_az - t_iso
  end
end
foreach k 10 22
  let td = t0 + $k*slot - 1n
  let t_iso = -1
  let t_az = -1
  meas tran t_iso when v(iso)=$&vh fall=1 td=$&td > /dev/null
  meas tran t_az when az_any=$&vh fall=1 td=$&td > /dev/null
  if t_iso < 0 | t_az < 0
    echo "phases: no fall of ISO or AZ after slot $k"
    quit 1
  end
  if t_iso - t_az < iso_az_gap
    let iso_az_gap = t_iso - t_az
  end
end
let iso_az_gap_ns = iso_az_gap*1e9
print iso_az_gap_ns
quit 0
.endc
.end
