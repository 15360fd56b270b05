slice driver bench

.include ../cells/sst_driver.sp

* operating points start with source stepping, which is far quicker here than gmin stepping
.option klu gminsteps=0

* vdrv stands in for the regulator output
vdd vdd 0 {vdd}
vdrv vdrv 0 {0.45*vref_scale}
vvss vssd 0 0

* static controls, set per run below
vpu0 pu0 0 0
vpu1 pu1 0 0
vpu2 pu2 0 0
vpu3 pu3 0 0
vpu4 pu4 0 0
vpu5 pu5 0 0
vpu6 pu6 0 0
vpd0 pd0 0 0
vpd1 pd1 0 0
vpd2 pd2 0 0
vpd3 pd3 0 0
vpd4 pd4 0 0
vpd5 pd5 0 0
vpd6 pd6 0 0
vpost0 post0 0 0
vpost1 post1 0 0
vpost2 post2 0 0
vpost3 post3 0 0
vpost4 post4 0 0
vpost5 post5 0 0
vpost6 post6 0 0
vpost7 post7 0 0
vpost8 post8 0 0
vpost9 post9 0 0
vpost10 post10 0 0
vpost11 post11 0 0
vpost12 post12 0 0
vpost13 post13 0 0
vidle idle 0 0

* data at 16 Gb/s, dp is the inverted previous bit of dm
vdm sdm 0 dc 0 pwl(0p 0 50p 0 65p {vdd} 300p {vdd} 315p 0 550p 0 565p {vdd})
vdmb sdmb 0 dc {vdd} pwl(0p {vdd} 50p {vdd} 65p 0 300p 0 315p {vdd} 550p {vdd} 565p 0)
vdp sdp 0 dc {vdd} pwl(0p {vdd} 112.5p {vdd} 127.5p 0 362.5p 0 377.5p {vdd})
vdpb sdpb 0 dc 0 pwl(0p 0 112.5p 0 127.5p {vdd} 362.5p {vdd} 377.5p 0)
rdm sdm dm 50
rdmb sdmb dmb 50
rdp sdp dp 50
rdpb sdpb dpb 50

xdrv dm dmb dp dpb post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13 idle pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 txp txn vdrv vdd vssd sst_driver

* pads and the far end, no channel
xpadp txp vdd 0 esd_pad
xpadn txn vdd 0 esd_pad
rterm txp txn 100

* pad forcing for the leg readings, open for the other runs
vfp fp 0 {0.75*0.45*vref_scale}
vfn fn 0 {0.25*0.45*vref_scale}
rfp txp fp 1e12
rfn txn fn 1e12

.control
set noaskquit

* results live in the constant plot, so they are made before the first analysis
let vddv = 0
let b = 0
let n = 0
let k = 0
let rmu = 0
let rmd = 0
let mpu = 0
let mpd = 0
let lopu = 0
let hipu = 0
let lopd = 0
let hipd = 0
let rlopu = 0
let rhipu = 0
let rlopd = 0
let rhipd = 0
let kpu = 0
let kpd = 0
let rpu = 0
let rpd = 0
let steppu = 0
let steppd = 0
let pu0ohm = 0
let pu64ohm = 0
let pu127ohm = 0
let pd0ohm = 0
let pd64ohm = 0
let pd127ohm = 0
let vtr = 0
let vrep = 0
let dmax = 0
let dstep = 0
let itr12 = 0
let irep12 = 0
let x = 0
let demph = vector(15)
let ends = vector(4)
let ends[0] = 16
let ends[1] = 17
let ends[2] = 111
let ends[3] = 112
let endpu = vector(4)
let endpd = vector(4)

* legs at their operating points, data 1 held, pads forced
op
let vddv = v(vdd)
alter vdm dc = $&vddv
alter vdmb dc = 0
alter rfp = 1m
alter rfn = 1m
let b = vddv*(floor(0/1) - 2*floor(0/2))
alter vpu0 dc = $&b
let b = vddv*(floor(0/2) - 2*floor(0/4))
alter vpu1 dc = $&b
let b = vddv*(floor(0/4) - 2*floor(0/8))
alter vpu2 dc = $&b
let b = vddv*(floor(0/8) - 2*floor(0/16))
alter vpu3 dc = $&b
let b = vddv*(floor(0/16) - 2*floor(0/32))
alter vpu4 dc = $&b
let b = vddv*(floor(0/32) - 2*floor(0/64))
alter vpu5 dc = $&b
let b = vddv*(floor(0/64) - 2*floor(0/128))
alter vpu6 dc = $&b
let b = vddv*(floor(0/1) - 2*floor(0/2))
alter vpd0 dc = $&b
let b = vddv*(floor(0/2) - 2*floor(0/4))
alter vpd1 dc = $&b
let b = vddv*(floor(0/4) - 2*floor(0/8))
alter vpd2 dc = $&b
let b = vddv*(floor(0/8) - 2*floor(0/16))
alter vpd3 dc = $&b
let b = vddv*(floor(0/16) - 2*floor(0/32))
alter vpd4 dc = $&b
let b = vddv*(floor(0/32) - 2*floor(0/64))
alter vpd5 dc = $&b
let b = vddv*(floor(0/64) - 2*floor(0/128))
alter vpd6 dc = $&b
op
let pu0ohm = (v(vdrv) - v(txp))/(-i(vdrv))
let pd0ohm = v(txn)/i(vvss)
let b = vddv*(floor(64/1) - 2*floor(64/2))
alter vpu0 dc = $&b
let b = vddv*(floor(64/2) - 2*floor(64/4))
alter vpu1 dc = $&b
let b = vddv*(floor(64/4) - 2*floor(64/8))
alter vpu2 dc = $&b
let b = vddv*(floor(64/8) - 2*floor(64/16))
alter vpu3 dc = $&b
let b = vddv*(floor(64/16) - 2*floor(64/32))
alter vpu4 dc = $&b
let b = vddv*(floor(64/32) - 2*floor(64/64))
alter vpu5 dc = $&b
let b = vddv*(floor(64/64) - 2*floor(64/128))
alter vpu6 dc = $&b
let b = vddv*(floor(64/1) - 2*floor(64/2))
alter vpd0 dc = $&b
let b = vddv*(floor(64/2) - 2*floor(64/4))
alter vpd1 dc = $&b
let b = vddv*(floor(64/4) - 2*floor(64/8))
alter vpd2 dc = $&b
let b = vddv*(floor(64/8) - 2*floor(64/16))
alter vpd3 dc = $&b
let b = vddv*(floor(64/16) - 2*floor(64/32))
alter vpd4 dc = $&b
let b = vddv*(floor(64/32) - 2*floor(64/64))
alter vpd5 dc = $&b
let b = vddv*(floor(64/64) - 2*floor(64/128))
alter vpd6 dc = $&b
op
let pu64ohm = (v(vdrv) - v(txp))/(-i(vdrv))
let pd64ohm = v(txn)/i(vvss)
let b = vddv*(floor(127/1) - 2*floor(127/2))
alter vpu0 dc = $&b
let b = vddv*(floor(127/2) - 2*floor(127/4))
alter vpu1 dc = $&b
let b = vddv*(floor(127/4) - 2*floor(127/8))
alter vpu2 dc = $&b
let b = vddv*(floor(127/8) - 2*floor(127/16))
alter vpu3 dc = $&b
let b = vddv*(floor(127/16) - 2*floor(127/32))
alter vpu4 dc = $&b
let b = vddv*(floor(127/32) - 2*floor(127/64))
alter vpu5 dc = $&b
let b = vddv*(floor(127/64) - 2*floor(127/128))
alter vpu6 dc = $&b
let b = vddv*(floor(127/1) - 2*floor(127/2))
alter vpd0 dc = $&b
let b = vddv*(floor(127/2) - 2*floor(127/4))
alter vpd1 dc = $&b
let b = vddv*(floor(127/4) - 2*floor(127/8))
alter vpd2 dc = $&b
let b = vddv*(floor(127/8) - 2*floor(127/16))
alter vpd3 dc = $&b
let b = vddv*(floor(127/16) - 2*floor(127/32))
alter vpd4 dc = $&b
let b = vddv*(floor(127/32) - 2*floor(127/64))
alter vpd5 dc = $&b
let b = vddv*(floor(127/64) - 2*floor(127/128))
alter vpd6 dc = $&b
op
let pu127ohm = (v(vdrv) - v(txp))/(-i(vdrv))
let pd127ohm = v(txn)/i(vvss)

* bisection for the code nearest 50 ohm, seven steps
let lopu = 0
let hipu = 127
let lopd = 0
let hipd = 127
let rlopu = pu0ohm
let rhipu = pu127ohm
let rlopd = pd0ohm
let rhipd = pd127ohm
let n = 0
while n < 7
  let mpu = floor((lopu + hipu)/2)
  let mpd = floor((lopd + hipd)/2)
  let b = vddv*(floor(mpu/1) - 2*floor(mpu/2))
  alter vpu0 dc = $&b
  let b = vddv*(floor(mpu/2) - 2*floor(mpu/4))
  alter vpu1 dc = $&b
  let b = vddv*(floor(mpu/4) - 2*floor(mpu/8))
  alter vpu2 dc = $&b
  let b = vddv*(floor(mpu/8) - 2*floor(mpu/16))
  alter vpu3 dc = $&b
  let b = vddv*(floor(mpu/16) - 2*floor(mpu/32))
  alter vpu4 dc = $&b
  let b = vddv*(floor(mpu/32) - 2*floor(mpu/64))
  alter vpu5 dc = $&b
  let b = vddv*(floor(mpu/64) - 2*floor(mpu/128))
  alter vpu6 dc = $&b
  let b = vddv*(floor(mpd/1) - 2*floor(mpd/2))
  alter vpd0 dc = $&b
  let b = vddv*(floor(mpd/2) - 2*floor(mpd/4))
  alter vpd1 dc = $&b
  let b = vddv*(floor(mpd/4) - 2*floor(mpd/8))
  alter vpd2 dc = $&b
  let b = vddv*(floor(mpd/8) - 2*floor(mpd/16))
  alter vpd3 dc = $&b
  let b = vddv*(floor(mpd/16) - 2*floor(mpd/32))
  alter vpd4 dc = $&b
  let b = vddv*(floor(mpd/32) - 2*floor(mpd/64))
  alter vpd5 dc = $&b
  let b = vddv*(floor(mpd/64) - 2*floor(mpd/128))
  alter vpd6 dc = $&b
  op
  let rmu = (v(vdrv) - v(txp))/(-i(vdrv))
  let rmd = v(txn)/i(vvss)
  if rmu > 50
    let lopu = mpu
    let rlopu = rmu
  else
    let hipu = mpu
    let rhipu = rmu
  end
  if rmd > 50
    let lopd = mpd
    let rlopd = rmd
  else
    let hipd = mpd
    let rhipd = rmd
  end
  let n = n + 1
end
let kpu = hipu
let rpu = rhipu
if abs(rlopu - 50) < abs(rhipu - 50)
  let kpu = lopu
  let rpu = rlopu
end
let kpd = hipd
let rpd = rhipd
if abs(rlopd - 50) < abs(rhipd - 50)
  let kpd = lopd
  let rpd = rlopd
end
let steppu = rlopu - rhipu
let steppd = rlopd - rhipd
echo "leg_pu_code0_ohm = $&pu0ohm"
echo "leg_pu_code64_ohm = $&pu64ohm"
echo "leg_pu_code127_ohm = $&pu127ohm"
echo "leg_pd_code0_ohm = $&pd0ohm"
echo "leg_pd_code64_ohm = $&pd64ohm"
echo "leg_pd_code127_ohm = $&pd127ohm"
echo "pu_code = $&kpu"
echo "pd_code = $&kpd"
echo "leg_pu_ohm = $&rpu"
echo "leg_pd_ohm = $&rpd"
echo "leg_pu_step_ohm = $&steppu"
echo "leg_pd_step_ohm = $&steppd"

* trim step at both ends of codes 16 to 111, both legs at once
let n = 0
while n < 4
  let x = ends[n]
  let b = vddv*(floor(x/1) - 2*floor(x/2))
  alter vpu0 dc = $&b
  let b = vddv*(floor(x/2) - 2*floor(x/4))
  alter vpu1 dc = $&b
  let b = vddv*(floor(x/4) - 2*floor(x/8))
  alter vpu2 dc = $&b
  let b = vddv*(floor(x/8) - 2*floor(x/16))
  alter vpu3 dc = $&b
  let b = vddv*(floor(x/16) - 2*floor(x/32))
  alter vpu4 dc = $&b
  let b = vddv*(floor(x/32) - 2*floor(x/64))
  alter vpu5 dc = $&b
  let b = vddv*(floor(x/64) - 2*floor(x/128))
  alter vpu6 dc = $&b
  let b = vddv*(floor(x/1) - 2*floor(x/2))
  alter vpd0 dc = $&b
  let b = vddv*(floor(x/2) - 2*floor(x/4))
  alter vpd1 dc = $&b
  let b = vddv*(floor(x/4) - 2*floor(x/8))
  alter vpd2 dc = $&b
  let b = vddv*(floor(x/8) - 2*floor(x/16))
  alter vpd3 dc = $&b
  let b = vddv*(floor(x/16) - 2*floor(x/32))
  alter vpd4 dc = $&b
  let b = vddv*(floor(x/32) - 2*floor(x/64))
  alter vpd5 dc = $&b
  let b = vddv*(floor(x/64) - 2*floor(x/128))
  alter vpd6 dc = $&b
  op
  let endpu[n] = (v(vdrv) - v(txp))/(-i(vdrv))
  let endpd[n] = v(txn)/i(vvss)
  let n = n + 1
end
let x = endpu[0] - endpu[1]
echo "leg_pu_step16_ohm = $&x"
let b = endpu[2] - endpu[3]
echo "leg_pu_step111_ohm = $&b"
let x = x/b
echo "leg_pu_step_ratio = $&x"
let x = endpd[0] - endpd[1]
echo "leg_pd_step16_ohm = $&x"
let b = endpd[2] - endpd[3]
echo "leg_pd_step111_ohm = $&b"
let x = x/b
echo "leg_pd_step_ratio = $&x"

* trimmed codes from here on
let b = vddv*(floor(kpu/1) - 2*floor(kpu/2))
alter vpu0 dc = $&b
let b = vddv*(floor(kpu/2) - 2*floor(kpu/4))
alter vpu1 dc = $&b
let b = vddv*(floor(kpu/4) - 2*floor(kpu/8))
alter vpu2 dc = $&b
let b = vddv*(floor(kpu/8) - 2*floor(kpu/16))
alter vpu3 dc = $&b
let b = vddv*(floor(kpu/16) - 2*floor(kpu/32))
alter vpu4 dc = $&b
let b = vddv*(floor(kpu/32) - 2*floor(kpu/64))
alter vpu5 dc = $&b
let b = vddv*(floor(kpu/64) - 2*floor(kpu/128))
alter vpu6 dc = $&b
let b = vddv*(floor(kpd/1) - 2*floor(kpd/2))
alter vpd0 dc = $&b
let b = vddv*(floor(kpd/2) - 2*floor(kpd/4))
alter vpd1 dc = $&b
let b = vddv*(floor(kpd/4) - 2*floor(kpd/8))
alter vpd2 dc = $&b
let b = vddv*(floor(kpd/8) - 2*floor(kpd/16))
alter vpd3 dc = $&b
let b = vddv*(floor(kpd/16) - 2*floor(kpd/32))
alter vpd4 dc = $&b
let b = vddv*(floor(kpd/32) - 2*floor(kpd/64))
alter vpd5 dc = $&b
let b = vddv*(floor(kpd/64) - 2*floor(kpd/128))
alter vpd6 dc = $&b
alter rfp = 1e12
alter rfn = 1e12

* settled levels: transition with dp = dm, repeated bit with dp = not dm
let k = 0
while k < 15
  let b = vddv*(k gt 0)
  alter vpost0 dc = $&b
  let b = vddv*(k gt 1)
  alter vpost1 dc = $&b
  let b = vddv*(k gt 2)
  alter vpost2 dc = $&b
  let b = vddv*(k gt 3)
  alter vpost3 dc = $&b
  let b = vddv*(k gt 4)
  alter vpost4 dc = $&b
  let b = vddv*(k gt 5)
  alter vpost5 dc = $&b
  let b = vddv*(k gt 6)
  alter vpost6 dc = $&b
  let b = vddv*(k gt 7)
  alter vpost7 dc = $&b
  let b = vddv*(k gt 8)
  alter vpost8 dc = $&b
  let b = vddv*(k gt 9)
  alter vpost9 dc = $&b
  let b = vddv*(k gt 10)
  alter vpost10 dc = $&b
  let b = vddv*(k gt 11)
  alter vpost11 dc = $&b
  let b = vddv*(k gt 12)
  alter vpost12 dc = $&b
  let b = vddv*(k gt 13)
  alter vpost13 dc = $&b
  alter vdp dc = $&vddv
  alter vdpb dc = 0
  op
  let vtr = v(txp) - v(txn)
  if k = 0
    let x = 2*vtr
    echo "swing_dc_vppd = $&x"
  end
  if k = 12
    let itr12 = -i(vdrv)*1000
  end
  alter vdp dc = 0
  alter vdpb dc = $&vddv
  op
  let vrep = v(txp) - v(txn)
  if k = 12
    let irep12 = -i(vdrv)*1000
  end
  let demph[k] = 20*log10(vtr/vrep)
  let k = k + 1
end
let dmax = demph[0]
let dstep = 0
let k = 1
while k < 15
  if demph[k] > dmax
    let dmax = demph[k]
  end
  if abs(demph[k] - demph[k-1]) > dstep
    let dstep = abs(demph[k] - demph[k-1])
  end
  let k = k + 1
end
let x = demph[0]
echo "deemph_k0_db = $&x"
let x = demph[1]
echo "deemph_k1_db = $&x"
let x = demph[2]
echo "deemph_k2_db = $&x"
let x = demph[3]
echo "deemph_k3_db = $&x"
let x = demph[4]
echo "deemph_k4_db = $&x"
let x = demph[5]
echo "deemph_k5_db = $&x"
let x = demph[6]
echo "deemph_k6_db = $&x"
let x = demph[7]
echo "deemph_k7_db = $&x"
let x = demph[8]
echo "deemph_k8_db = $&x"
let x = demph[9]
echo "deemph_k9_db = $&x"
let x = demph[10]
echo "deemph_k10_db = $&x"
let x = demph[11]
echo "deemph_k11_db = $&x"
let x = demph[12]
echo "deemph_k12_db = $&x"
let x = demph[13]
echo "deemph_k13_db = $&x"
let x = demph[14]
echo "deemph_k14_db = $&x"
let x = demph[0]
echo "deemph_min_db = $&x"
echo "deemph_max_db = $&dmax"
echo "deemph_step_db = $&dstep"
echo "vdrv_transition_k12_ma = $&itr12"
echo "vdrv_repeated_k12_ma = $&irep12"

* launched swing, de-emphasis off
alter vpost0 dc = 0
alter vpost1 dc = 0
alter vpost2 dc = 0
alter vpost3 dc = 0
alter vpost4 dc = 0
alter vpost5 dc = 0
alter vpost6 dc = 0
alter vpost7 dc = 0
alter vpost8 dc = 0
alter vpost9 dc = 0
alter vpost10 dc = 0
alter vpost11 dc = 0
alter vpost12 dc = 0
alter vpost13 dc = 0
alter vdm dc = 0
alter vdmb dc = $&vddv
alter vdp dc = $&vddv
alter vdpb dc = 0
tran 1p 612.5p 0 1p
let vd = v(txp) - v(txn)
meas tran tx0 when vd=0 rise=1
meas tran vhigh0 find vd at={tx0 + 218.75p}
meas tran vlow0 find vd at={tx0 + 468.75p}
let x = vhigh0 - vlow0
echo "swing_vppd = $&x"
let x = (tx0 - 57.5p)*1e12
echo "data_to_pad_ps = $&x"

* post tap at k = 12
alter vpost0 dc = $&vddv
alter vpost1 dc = $&vddv
alter vpost2 dc = $&vddv
alter vpost3 dc = $&vddv
alter vpost4 dc = $&vddv
alter vpost5 dc = $&vddv
alter vpost6 dc = $&vddv
alter vpost7 dc = $&vddv
alter vpost8 dc = $&vddv
alter vpost9 dc = $&vddv
alter vpost10 dc = $&vddv
alter vpost11 dc = $&vddv
tran 1p 612.5p 0 1p
let vd = v(txp) - v(txn)
let idrv = -i(vdrv)
meas tran tx12 when vd=0 rise=1
meas tran vtran12 find vd at={tx12 + 37.5p}
meas tran vrep12 find vd at={tx12 + 218.75p}
meas tran imean12 avg idrv from={tx12} to={tx12 + 500p}
let x = 20*log10(vtran12/vrep12)
echo "deemph_k12_dynamic_db = $&x"
let x = imean12*1000
echo "vdrv_mean_k12_ma = $&x"
let hv = vddv/2
meas tran tdmf when v(dm)=$&hv fall=1
meas tran tgumr when v(xdrv.gupm)=$&hv rise=1
meas tran tdpf when v(dp)=$&hv fall=1
meas tran tgu0r when v(xdrv.gup0)=$&hv rise=1
let x = (tgumr - tdmf)*1e12
echo "predriver_main_ps = $&x"
let x = (tgu0r - tdpf)*1e12
echo "predriver_post_ps = $&x"

* idle: every leg off, pads forced
alter vidle dc = $&vddv
alter rfp = 1m
alter rfn = 1m
op
let x = -i(vdrv)*1e6
echo "idle_vdrv_ua = $&x"
let x = i(vvss)*1e6
echo "idle_vss_ua = $&x"
.endc

.end
