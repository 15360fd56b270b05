pins bench: input loads of tx_slice, pad common mode, idle and active supply current

.include ../cells/retimer8to4.sp
.include ../cells/mux4to1.sp
.include ../cells/sst_driver.sp
.include ../cells/replica.sp
.include ../cells/tx_slice.sp

* codes of the tt lane, kept at every corner
.param pu_code=58 pd_code=57 trim_code=64 post_code=8

* as in the lane, source stepping settles the operating point where gmin stepping fails.
* The shunts are 10 Gohm, because with 1 Tohm source stepping lost the last operating point
* (every static pin flipped) once sel2 had its hold stage; they draw 70 pA a node at vdd.
.option klu gminsteps=0 rshunt=1e10

vdd vdd 0 {vdd}

* bench clocks as in the lane, 15 ps edges through 50 ohm, ck2 rising 143.5 ps after ck4_0
* they stop by 1.76 ns in the state they start in, with ck2 low
vck4_0 ck4_0_s 0 dc 0 pulse(0 {vdd} 100p 15p 15p 110p 250p 7)
vck4_90 ck4_90_s 0 dc {vdd} pulse({vdd} 0 37.5p 15p 15p 110p 250p 7)
vck4_180 ck4_180_s 0 dc {vdd} pulse({vdd} 0 100p 15p 15p 110p 250p 7)
vck4_270 ck4_270_s 0 dc 0 pulse(0 {vdd} 37.5p 15p 15p 110p 250p 7)
vck2 ck2_s 0 dc 0 pulse(0 {vdd} 243.5p 15p 15p 235p 500p 3)
vck2b ck2b_s 0 dc {vdd} pulse({vdd} 0 243.5p 15p 15p 235p 500p 3)
rck4_0 ck4_0_s ck4_0 50
rck4_90 ck4_90_s ck4_90 50
rck4_180 ck4_180_s ck4_180 50
rck4_270 ck4_270_s ck4_270 50
rck2 ck2_s ck2 50
rck2b ck2b_s ck2b 50

* data held at 1, one fall and one rise after the clocks have stopped
vd0 d0_s 0 dc {vdd} pwl(0 {vdd} 2250p {vdd} 2265p 0 2500p 0 2515p {vdd})
vd1 d1_s 0 dc {vdd} pwl(0 {vdd} 2250p {vdd} 2265p 0 2500p 0 2515p {vdd})
vd2 d2_s 0 dc {vdd} pwl(0 {vdd} 2250p {vdd} 2265p 0 2500p 0 2515p {vdd})
vd3 d3_s 0 dc {vdd} pwl(0 {vdd} 2250p {vdd} 2265p 0 2500p 0 2515p {vdd})
vd4 d4_s 0 dc {vdd} pwl(0 {vdd} 2250p {vdd} 2265p 0 2500p 0 2515p {vdd})
vd5 d5_s 0 dc {vdd} pwl(0 {vdd} 2250p {vdd} 2265p 0 2500p 0 2515p {vdd})
vd6 d6_s 0 dc {vdd} pwl(0 {vdd} 2250p {vdd} 2265p 0 2500p 0 2515p {vdd})
vd7 d7_s 0 dc {vdd} pwl(0 {vdd} 2250p {vdd} 2265p 0 2500p 0 2515p {vdd})
rd0 d0_s d0 50
rd1 d1_s d1 50
rd2 d2_s d2 50
rd3 d3_s d3 50
rd4 d4_s d4 50
rd5 d5_s d5 50
rd6 d6_s d6 50
rd7 d7_s d7 50

* codes and controls through 1 kohm, idle until 750 ps
vpu0 pu0_s 0 dc {vdd*(floor(pu_code/1)-2*floor(pu_code/2))}
rpu0 pu0_s pu0 1k
vpu1 pu1_s 0 dc {vdd*(floor(pu_code/2)-2*floor(pu_code/4))}
rpu1 pu1_s pu1 1k
vpu2 pu2_s 0 dc {vdd*(floor(pu_code/4)-2*floor(pu_code/8))}
rpu2 pu2_s pu2 1k
vpu3 pu3_s 0 dc {vdd*(floor(pu_code/8)-2*floor(pu_code/16))}
rpu3 pu3_s pu3 1k
vpu4 pu4_s 0 dc {vdd*(floor(pu_code/16)-2*floor(pu_code/32))}
rpu4 pu4_s pu4 1k
vpu5 pu5_s 0 dc {vdd*(floor(pu_code/32)-2*floor(pu_code/64))}
rpu5 pu5_s pu5 1k
vpu6 pu6_s 0 dc {vdd*(floor(pu_code/64)-2*floor(pu_code/128))}
rpu6 pu6_s pu6 1k
vpd0 pd0_s 0 dc {vdd*(floor(pd_code/1)-2*floor(pd_code/2))}
rpd0 pd0_s pd0 1k
vpd1 pd1_s 0 dc {vdd*(floor(pd_code/2)-2*floor(pd_code/4))}
rpd1 pd1_s pd1 1k
vpd2 pd2_s 0 dc {vdd*(floor(pd_code/4)-2*floor(pd_code/8))}
rpd2 pd2_s pd2 1k
vpd3 pd3_s 0 dc {vdd*(floor(pd_code/8)-2*floor(pd_code/16))}
rpd3 pd3_s pd3 1k
vpd4 pd4_s 0 dc {vdd*(floor(pd_code/16)-2*floor(pd_code/32))}
rpd4 pd4_s pd4 1k
vpd5 pd5_s 0 dc {vdd*(floor(pd_code/32)-2*floor(pd_code/64))}
rpd5 pd5_s pd5 1k
vpd6 pd6_s 0 dc {vdd*(floor(pd_code/64)-2*floor(pd_code/128))}
rpd6 pd6_s pd6 1k
vcmp_trim0 cmp_trim0_s 0 dc {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
rcmp_trim0 cmp_trim0_s cmp_trim0 1k
vcmp_trim1 cmp_trim1_s 0 dc {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rcmp_trim1 cmp_trim1_s cmp_trim1 1k
vcmp_trim2 cmp_trim2_s 0 dc {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
rcmp_trim2 cmp_trim2_s cmp_trim2 1k
vcmp_trim3 cmp_trim3_s 0 dc {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
rcmp_trim3 cmp_trim3_s cmp_trim3 1k
vcmp_trim4 cmp_trim4_s 0 dc {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
rcmp_trim4 cmp_trim4_s cmp_trim4 1k
vcmp_trim5 cmp_trim5_s 0 dc {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}
rcmp_trim5 cmp_trim5_s cmp_trim5 1k
vcmp_trim6 cmp_trim6_s 0 dc {vdd*(floor(trim_code/64)-2*floor(trim_code/128))}
rcmp_trim6 cmp_trim6_s cmp_trim6 1k
vpost0 post0_s 0 dc {post_code > 0 ? vdd : 0}
rpost0 post0_s post0 1k
vpost1 post1_s 0 dc {post_code > 1 ? vdd : 0}
rpost1 post1_s post1 1k
vpost2 post2_s 0 dc {post_code > 2 ? vdd : 0}
rpost2 post2_s post2 1k
vpost3 post3_s 0 dc {post_code > 3 ? vdd : 0}
rpost3 post3_s post3 1k
vpost4 post4_s 0 dc {post_code > 4 ? vdd : 0}
rpost4 post4_s post4 1k
vpost5 post5_s 0 dc {post_code > 5 ? vdd : 0}
rpost5 post5_s post5 1k
vpost6 post6_s 0 dc {post_code > 6 ? vdd : 0}
rpost6 post6_s post6 1k
vpost7 post7_s 0 dc {post_code > 7 ? vdd : 0}
rpost7 post7_s post7 1k
vpost8 post8_s 0 dc {post_code > 8 ? vdd : 0}
rpost8 post8_s post8 1k
vpost9 post9_s 0 dc {post_code > 9 ? vdd : 0}
rpost9 post9_s post9 1k
vpost10 post10_s 0 dc {post_code > 10 ? vdd : 0}
rpost10 post10_s post10 1k
vpost11 post11_s 0 dc {post_code > 11 ? vdd : 0}
rpost11 post11_s post11 1k
vpost12 post12_s 0 dc {post_code > 12 ? vdd : 0}
rpost12 post12_s post12 1k
vpost13 post13_s 0 dc {post_code > 13 ? vdd : 0}
rpost13 post13_s post13 1k
vidle idle_s 0 dc 0 pwl(0 {vdd} 750p {vdd} 765p 0)
ridle idle_s idle 1k
vcal_en cal_en_s 0 dc 0
rcal_en cal_en_s cal_en 1k
vcal_sel0 cal_sel0_s 0 dc 0
rcal_sel0 cal_sel0_s cal_sel0 1k
vcal_sel1 cal_sel1_s 0 dc 0
rcal_sel1 cal_sel1_s cal_sel1 1k
vcal_sel2 cal_sel2_s 0 dc 0
rcal_sel2 cal_sel2_s cal_sel2 1k
vcal_clk cal_clk_s 0 dc 0
rcal_clk cal_clk_s cal_clk 1k
vref vref_s 0 {0.45*vref_scale}
rvref vref_s vref 1k
rcal rcal 0 {50*rcal_scale}

xdut d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4_0 ck4_90 ck4_180 ck4_270
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13
+ idle cal_en cal_sel0 cal_sel1 cal_sel2 cal_clk cal_out vref rcal txp txn vdd 0 tx_slice

* far end: 100 ohm across the pads with the common mode open
rdiff txp txn 100
rgndp txp 0 1e12
rgndn txn 0 1e12

* 2 ps ceiling as in the lane, because with 5 ps the ff transient stopped on a time step too small
.tran 1p 2700p 0 2p

.control
set noaskquit
set sfx = "_ff"
save time v(vdd) i(vdd) v(txp) v(txn) v(xdut.vdrv) i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vd6) i(vd7)
+ i(vck2) i(vck2b) i(vck4_0) i(vck4_90) i(vck4_180) i(vck4_270)
+ v(pu0) i(vpu0) v(pu6) i(vpu6) v(pd0) i(vpd0) v(pd6) i(vpd6) v(post0) i(vpost0) v(cmp_trim0) i(vcmp_trim0) v(cmp_trim6) i(vcmp_trim6) v(idle) i(vidle) v(cal_en) i(vcal_en) v(cal_sel0) i(vcal_sel0) v(cal_clk) i(vcal_clk)

* results live in the constant plot, so they are made before the first analysis
let vs = 0
let dt = 0
let r = 0
let a = 0
let b = 0
let n = 0
let k = 0
let t0 = 0
let half = 0
let qrise = 0
let qfall = 0
let cm_held = 0
let vod_held = 0
let vod_high = 0
let vod_low = 0
let cm_high = 0
let ca = vector(11)

run
linearize
let vs = v(vdd)[0]
let dt = time[1] - time[0]
let cm = (v(txp) + v(txn))/2
let vod = v(txp) - v(txn)

* idle, clocks running, one ck2 period from the operating point
* a window after a change of idle would still hold the regulator's settling, so the held states
* are read as operating points
let a = floor(243.5e-12/dt)
let b = floor(743.5e-12/dt)
let r = -mean(i(vdd)[a,b])*1e6
echo "idle_current_ua = $&r"
let r = r*vs
echo "idle_power_uw = $&r"

* charge of each clock edge over the half period after it, the larger edge printed
let k = 0
while k < 6
  if k = 0
    set pin = ck2
    let t0 = 1243.5e-12
    let half = 250e-12
  end
  if k = 1
    set pin = ck2b
    let t0 = 1493.5e-12
    let half = 250e-12
  end
  if k = 2
    set pin = ck4_0
    let t0 = 1350e-12
    let half = 125e-12
  end
  if k = 3
    set pin = ck4_90
    let t0 = 1412.5e-12
    let half = 125e-12
  end
  if k = 4
    set pin = ck4_180
    let t0 = 1475e-12
    let half = 125e-12
  end
  if k = 5
    set pin = ck4_270
    let t0 = 1287.5e-12
    let half = 125e-12
  end
  let a = floor((t0 - 3e-12)/dt)
  let n = floor(half/dt)
  let qrise = -mean(i(v$pin)[a,a+n-1])*n*dt
  let qfall = mean(i(v$pin)[a-n,a-1])*n*dt
  let r = qrise + (qfall - qrise)*(qfall gt qrise)
  let r = r/vs*1e15
  echo "ceff_$pin$sfx = $&r"
  let k = k + 1
end

* active, clocks stopped with ck2 low, data held at 1
let a = floor(2000e-12/dt)
let b = floor(2250e-12/dt)
let cm_held = mean(cm[a,b])
let vod_held = mean(vod[a,b])

* charge of each d edge over 200 ps with ck2 low, where every d input is transparent,
* less the leakage over the 200 ps before the fall
let n = floor(200e-12/dt)
let b = floor(2045e-12/dt)
foreach pin d0 d1 d2 d3 d4 d5 d6 d7
  let a = floor(2247e-12/dt)
  let qfall = (mean(i(v$pin)[a,a+n]) - mean(i(v$pin)[b,b+n]))*(n+1)*dt
  let a = floor(2497e-12/dt)
  let qrise = -(mean(i(v$pin)[a,a+n]) - mean(i(v$pin)[b,b+n]))*(n+1)*dt
  let r = qrise + (qfall - qrise)*(qfall gt qrise)
  let r = r/vs*1e15
  echo "ceff_$pin$sfx = $&r"
end

* pad common mode at the held states as operating points, each checked against the transient,
* because an operating point with a latch left between its states would give the wrong data
op
let cm_high = (v(txp) + v(txn))/2
let vod_high = v(txp) - v(txn)
if (abs(cm_high - cm_held) gt 2e-3) | (vod_high*vod_held le 0)
  echo "error: the operating point with data 1 is not the held state of the transient"
end
let r = cm_high*1000
echo "cm_high_mv = $&r"
let r = vod_high*1000
echo "vod_high_mv = $&r"
let r = -i(vdd)*1000
echo "active_stopped_current_ma = $&r"
let r = r*vs
echo "active_stopped_power_mw = $&r"
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
alter vd6 dc = 0
alter vd7 dc = 0
op
let vod_low = v(txp) - v(txn)
if vod_low*vod_high ge 0
  echo "error: the operating point with data 0 does not hold a 0"
end
let r = (v(txp) + v(txn))/2*1000
echo "cm_low_mv = $&r"
let r = vod_low*1000
echo "vod_low_mv = $&r"

* 50 ohm from each pad to ground in place of the 100 ohm
alter rdiff = 1e12
alter rgndp = 50
alter rgndn = 50
op
if (v(txp) - v(txn))*vod_low le 0
  echo "error: the operating point with data 0 into 50 ohm to ground does not hold a 0"
end
let r = (v(txp) + v(txn))/2*1000
echo "cm_low_ground_mv = $&r"
let r = (v(txp) - v(txn))*1000
echo "vod_low_ground_mv = $&r"
alter vd0 dc = $&vs
alter vd1 dc = $&vs
alter vd2 dc = $&vs
alter vd3 dc = $&vs
alter vd4 dc = $&vs
alter vd5 dc = $&vs
alter vd6 dc = $&vs
alter vd7 dc = $&vs
op
if (v(txp) - v(txn))*vod_high le 0
  echo "error: the operating point with data 1 into 50 ohm to ground does not hold a 1"
end
let r = (v(txp) + v(txn))/2*1000
echo "cm_high_ground_mv = $&r"
let r = (v(txp) - v(txn))*1000
echo "vod_high_ground_mv = $&r"
let r = v(xdut.vdrv)*1000
echo "vdrv_ground_mv = $&r"
let r = -i(vdd)*1000
echo "active_stopped_current_ground_ma = $&r"
alter rdiff = 100
alter rgndp = 1e12
alter rgndn = 1e12

* idle, clocks stopped
alter vidle dc = $&vs
op
let r = -i(vdd)*1e6
echo "idle_stopped_current_ua = $&r"
let r = r*vs
echo "idle_stopped_power_uw = $&r"
let r = v(xdut.vdrv)*1000
echo "idle_vdrv_mv = $&r"
alter vidle dc = 0

* small-signal load of the code pins at 1 GHz, every pin excited at once, at the operating
* levels and then with every one of them flipped, the larger printed
foreach pin pu0 pu6 pd0 pd6 post0 cmp_trim0 cmp_trim6 idle cal_en cal_sel0 cal_clk
  alter v$pin acmag = 1
end
ac lin 1 1g 1g
let k = 0
foreach pin pu0 pu6 pd0 pd6 post0 cmp_trim0 cmp_trim6 idle cal_en cal_sel0 cal_clk
  let ca[k] = imag(-i(v$pin)/v($pin))/(2*pi*1e9)*1e15
  let k = k + 1
end
foreach pin pu0 pu6 pd0 pd6 post0 cmp_trim0 cmp_trim6 idle cal_en cal_sel0 cal_clk
  let r = @v$pin[dc]
  let r = vs*(r lt vs/2)
  alter v$pin dc = $&r
end
ac lin 1 1g 1g
let k = 0
foreach pin pu0 pu6 pd0 pd6 post0 cmp_trim0 cmp_trim6 idle cal_en cal_sel0 cal_clk
  let r = imag(-i(v$pin)/v($pin))/(2*pi*1e9)*1e15
  let r = r + (ca[k] - r)*(ca[k] gt r)
  echo "cin_$pin$sfx = $&r"
  let k = k + 1
end
.endc

.end
