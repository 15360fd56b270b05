mux4to1 bench: quarter-rate mux on the clock buffers, prbs7 streams, stream edge sweep

.include ../cells/mux4to1.sp
.include ../cells/retimer8to4.sp

* tbuf is the clock buffer delay at tt, so that streams change 156.25 ps after ck0 at the flops;
* it is kept at every corner, as the bench phases of the lane are
.param tck0=300p tbuf=11p shift=0
.param tdat={tck0+tbuf+156.25p}

* supplies, split for power
vdd vdd 0 {vdd}
vmux vdd_mux 0 {vdd}
vclk vdd_clk 0 {vdd}
vret vdd_ret 0 {vdd}
vload vdd_load 0 {vdd}

* 4 GHz phases and the 2 GHz pair, 15 ps edges through 50 ohm
* ck2 edges lead the stream edges by about a sel2 delay
vck0 ck0_s 0 pulse(0 {vdd} {tck0-7.5p} 15p 15p 110p 250p)
vck90 ck90_s 0 pulse(0 {vdd} {tck0+55p} 15p 15p 110p 250p)
vck180 ck180_s 0 pulse(0 {vdd} {tck0+117.5p} 15p 15p 110p 250p)
vck270 ck270_s 0 pulse(0 {vdd} {tck0-70p} 15p 15p 110p 250p)
vck2 ck2_s 0 pulse(0 {vdd} {tck0+132.5p} 15p 15p 235p 500p)
vck2b ck2b_s 0 pulse(0 {vdd} {tck0+382.5p} 15p 15p 235p 500p)
rck_ck0 ck0_s ck0_i 50
rck_ck90 ck90_s ck90_i 50
rck_ck180 ck180_s ck180_i 50
rck_ck270 ck270_s ck270_i 50
rck_ck2 ck2_s ck2_i 50
rck_ck2b ck2b_s ck2b_i 50
vidle idle 0 0

xclk ck2_i ck2b_i ck0_i ck90_i ck180_i ck270_i idle ck2 ck2b ck0 ck90 ck180 ck270 vdd_clk 0 clkbuf

* retimer clock load on ck2 and ck2b, data held low
xret 0 0 0 0 0 0 0 0 ck2 ck2b ret0 ret1 ret2 ret3 vdd_ret 0 retimer8to4

* streams, prbs7 in serial order, word m valid from tdat+250p*(m-1)+shift
vs0 s0_s 0 pwl(
+ 0 0 742.5p 0 757.5p {vdd} 992.5p {vdd} 1007.5p 0 1242.5p 0
+ 1257.5p {vdd} 1742.5p {vdd} 1757.5p 0 2242.5p 0 2257.5p {vdd} 2992.5p {vdd}
+ 3007.5p 0 3242.5p 0 3257.5p {vdd} 3492.5p {vdd} 3507.5p 0 3742.5p 0
+ 3757.5p {vdd} 3992.5p {vdd} 4007.5p 0 4492.5p 0 4507.5p {vdd} 5742.5p {vdd}
+ 5757.5p 0 5992.5p 0 6007.5p {vdd} 6242.5p {vdd} 6257.5p 0 7242.5p 0
+ 7257.5p {vdd} 7992.5p {vdd} 8007.5p 0
+ ) td={tdat-250p+shift}
vs1 s1_s 0 pwl(
+ 0 0 742.5p 0 757.5p {vdd} 992.5p {vdd} 1007.5p 0 1492.5p 0
+ 1507.5p {vdd} 1742.5p {vdd} 1757.5p 0 2242.5p 0 2257.5p {vdd} 2742.5p {vdd}
+ 2757.5p 0 2992.5p 0 3007.5p {vdd} 3492.5p {vdd} 3507.5p 0 3742.5p 0
+ 3757.5p {vdd} 3992.5p {vdd} 4007.5p 0 4242.5p 0 4257.5p {vdd} 4742.5p {vdd}
+ 4757.5p 0 4992.5p 0 5007.5p {vdd} 5992.5p {vdd} 6007.5p 0 6242.5p 0
+ 6257.5p {vdd} 6742.5p {vdd} 6757.5p 0 7492.5p 0 7507.5p {vdd} 7992.5p {vdd}
+ 8007.5p 0 8242.5p 0 8257.5p {vdd}
+ ) td={tdat-250p+shift}
vs2 s2_s 0 pwl(
+ 0 0 242.5p 0 257.5p {vdd} 492.5p {vdd} 507.5p 0 992.5p 0
+ 1007.5p {vdd} 1242.5p {vdd} 1257.5p 0 1492.5p 0 1507.5p {vdd} 2242.5p {vdd}
+ 2257.5p 0 2492.5p 0 2507.5p {vdd} 3242.5p {vdd} 3257.5p 0 3742.5p 0
+ 3757.5p {vdd} 4242.5p {vdd} 4257.5p 0 4742.5p 0 4757.5p {vdd} 4992.5p {vdd}
+ 5007.5p 0 5242.5p 0 5257.5p {vdd} 5492.5p {vdd} 5507.5p 0 5742.5p 0
+ 5757.5p {vdd} 5992.5p {vdd} 6007.5p 0 6242.5p 0 6257.5p {vdd} 7992.5p {vdd}
+ 8007.5p 0
+ ) td={tdat-250p+shift}
vs3 s3_s 0 pwl(
+ 0 0 1492.5p 0 1507.5p {vdd} 1742.5p {vdd} 1757.5p 0 2992.5p 0
+ 3007.5p {vdd} 3492.5p {vdd} 3507.5p 0 4492.5p 0 4507.5p {vdd} 4742.5p {vdd}
+ 4757.5p 0 4992.5p 0 5007.5p {vdd} 5242.5p {vdd} 5257.5p 0 5992.5p 0
+ 6007.5p {vdd} 6992.5p {vdd} 7007.5p 0 7492.5p 0 7507.5p {vdd} 7742.5p {vdd}
+ 7757.5p 0
+ ) td={tdat-250p+shift}
rs0 s0_s s0 50
rs1 s1_s s1 50
rs2 s2_s s2 50
rs3 s3_s s3 50

xmux s0 s1 s2 s3 ck0 ck90 ck180 ck270 dm dmb dp dpb vdd_mux 0 mux4to1

* next stage per side: 34 main-tap predrivers and 14 on the post tap (post code 14)
* gate loads of the slices stand in on gu and gd
xpre_pmain dm dp 0 0 gu_pmain gd_pmain vdd_load 0 predriver mult=34
cgu_pmain gu_pmain 0 {34*1f*cap_scale}
cgd_pmain gd_pmain 0 {34*0.3f*cap_scale}
xpre_ppost dm dp vdd_load 0 gu_ppost gd_ppost vdd_load 0 predriver mult=14
cgu_ppost gu_ppost 0 {14*1f*cap_scale}
cgd_ppost gd_ppost 0 {14*0.3f*cap_scale}
xpre_nmain dmb dpb 0 0 gu_nmain gd_nmain vdd_load 0 predriver mult=34
cgu_nmain gu_nmain 0 {34*1f*cap_scale}
cgd_nmain gd_nmain 0 {34*0.3f*cap_scale}
xpre_npost dmb dpb vdd_load 0 gu_npost gd_npost vdd_load 0 predriver mult=14
cgu_npost gu_npost 0 {14*1f*cap_scale}
cgd_npost gd_npost 0 {14*0.3f*cap_scale}
cwire_dm dm 0 {5f*cap_scale}
cwire_dmb dmb 0 {5f*cap_scale}
cwire_dp dp 0 {5f*cap_scale}
cwire_dpb dpb 0 {5f*cap_scale}

.tran 1p 8920p

.control
set noaskquit
save time v(vdd) v(ck0) v(ck90) v(ck180) v(ck270) v(ck0_s) v(xmux.q0) v(dm) v(dmb) v(dp) v(dpb) i(vmux) i(vclk)


* pass 0 at the nominal stream edge, then 20 ps early and 20 ps late
let shifts = vector(3)
let shifts[0] = 0
let shifts[1] = -20e-12
let shifts[2] = 20e-12
let tbuf_ps = 11.0
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
let nbits = length(bits)
let worst_sweep = 0
let pass = 0
while pass < 3
  let sh = shifts[pass]
  alterparam shift = $&sh
  reset
  run
  linearize
  let vh = v(vdd)[0]/2
  let dt = time[1] - time[0]
  let n = length(time)
  let ta = time[0,n-2]

  * threshold crossings, interpolated
  let xa = v(ck0)[0,n-2]
  let xb = v(ck0)[1,n-1]
  let rise_ck0 = (xa lt vh)*(xb ge vh)
  let tc_ck0 = ta + dt*(vh - xa)/(xb - xa + 1 - rise_ck0)
  let xa = v(ck270)[0,n-2]
  let xb = v(ck270)[1,n-1]
  let rise_ck270 = (xa lt vh)*(xb ge vh)
  let tc_ck270 = ta + dt*(vh - xa)/(xb - xa + 1 - rise_ck270)
  let xa = v(ck180)[0,n-2]
  let xb = v(ck180)[1,n-1]
  let rise_ck180 = (xa lt vh)*(xb ge vh)
  let tc_ck180 = ta + dt*(vh - xa)/(xb - xa + 1 - rise_ck180)
  let xa = v(dm)[0,n-2]
  let xb = v(dm)[1,n-1]
  let cr_dm = abs((xa lt vh) - (xb lt vh))
  let tc_dm = (ta + dt*(vh - xa)/(xb - xa + 1 - cr_dm))*cr_dm
  let xa = v(dmb)[0,n-2]
  let xb = v(dmb)[1,n-1]
  let cr_dmb = abs((xa lt vh) - (xb lt vh))
  let tc_dmb = (ta + dt*(vh - xa)/(xb - xa + 1 - cr_dmb))*cr_dmb
  let xa = v(dp)[0,n-2]
  let xb = v(dp)[1,n-1]
  let cr_dp = abs((xa lt vh) - (xb lt vh))
  let tc_dp = (ta + dt*(vh - xa)/(xb - xa + 1 - cr_dp))*cr_dp
  let xa = v(dpb)[0,n-2]
  let xb = v(dpb)[1,n-1]
  let cr_dpb = abs((xa lt vh) - (xb lt vh))
  let tc_dpb = (ta + dt*(vh - xa)/(xb - xa + 1 - cr_dpb))*cr_dpb

  * phase edges at the mux in period 2
  let tsrc = 300e-12 + 500e-12
  let i0 = floor(tsrc/dt)
  let i1 = floor((tsrc + 150e-12)/dt)
  let r = rise_ck0[i0,i1]*tc_ck0[i0,i1]
  let t0c = mean(r)*length(r) - 500e-12
  let buffer_delay = t0c + 500e-12 - tsrc
  let i0 = floor((tsrc - 62.5e-12)/dt)
  let i1 = floor((tsrc + 87.5e-12)/dt)
  let r = rise_ck270[i0,i1]*tc_ck270[i0,i1]
  let t270 = mean(r)*length(r)
  let i0 = floor((tsrc - 125e-12)/dt)
  let i1 = floor((tsrc + 25e-12)/dt)
  let r = rise_ck180[i0,i1]*tc_ck180[i0,i1]
  let t180 = mean(r)*length(r)

  * flop 0 clock to output, from its ck270 edge
  let xa = v(xmux.q0)[0,n-2]
  let xb = v(xmux.q0)[1,n-1]
  let cr_q = abs((xa lt vh) - (xb lt vh))
  let i0 = floor(t270/dt)
  let cr_q = cr_q[i0,n-2]
  let tq = ta[i0,n-2] + dt*(vh - xa[i0,n-2])/(xb[i0,n-2] - xa[i0,n-2] + 1 - cr_q)
  let phq = (tq - t270 - 250e-12*floor((tq - t270)/250e-12))*cr_q
  let tcq_max = vecmax(phq)*1e12
  let tcq_mean = mean(phq)/mean(cr_q)*1e12

  * stream edges against the sampling phases of flops 0 and 3
  let tedge = 300e-12 + tbuf_ps*1e-12 + 156.25e-12 + sh + 250e-12
  let setup = t270 - tedge
  let hold = tedge - t180

  * output delay from a lone transition
  let tw = t0c + 250e-12*floor(14/4) + 62.5e-12*(14 - 4*floor(14/4))
  let i0 = floor((tw - 10e-12)/dt)
  let i1 = floor((tw + 140e-12)/dt)
  let r = tc_dm[i0,i1]
  let dref_m = mean(r)*length(r)/(mean(cr_dm[i0,i1])*length(r)) - tw
  let tw = t0c + 250e-12*floor(15/4) + 62.5e-12*(15 - 4*floor(15/4))
  let i0 = floor((tw - 10e-12)/dt)
  let i1 = floor((tw + 140e-12)/dt)
  let r = tc_dp[i0,i1]
  let dref_p = mean(r)*length(r)/(mean(cr_dp[i0,i1])*length(r)) - tw

  * bit by bit from bit 8
  let main_err = 0
  let post_err = 0
  let main_runt = 0
  let post_runt = 0
  let skew_m = 0
  let skew_p = 0
  let dmin_m = 1
  let dmax_m = 0
  let dsum_m = 0
  let dmin_p = 1
  let dmax_p = 0
  let dsum_p = 0
  let nedge_m = 0
  let rsum_m = 0
  let nrise_m = 0
  let nedge_p = 0
  let checked = 0
  let j = 8
  while j < nbits
    let tw = t0c + 250e-12*floor(j/4) + 62.5e-12*(j - 4*floor(j/4))
    let im = floor((tw + dref_m + 31.25e-12)/dt + 0.5)
    let ip = floor((tw + dref_p + 31.25e-12)/dt + 0.5)
    let want = bits[j]
    let wantp = 1 - bits[j-1]
    let got = v(dm)[im] gt vh
    let gotb = v(dmb)[im] gt vh
    let main_err = main_err + abs(got - want) + abs(gotb - 1 + want)
    let got = v(dp)[ip] gt vh
    let gotb = v(dpb)[ip] gt vh
    let post_err = post_err + abs(got - wantp) + abs(gotb - 1 + wantp)
    let checked = checked + 1
    if j > 8
      let im0 = floor((tw + dref_m - 31.25e-12)/dt + 0.5)
      let ip0 = floor((tw + dref_p - 31.25e-12)/dt + 0.5)
      let flip = abs(bits[j] - bits[j-1])
      let flipp = abs(bits[j-1] - bits[j-2])
      let r = cr_dm[im0,im-1]
      let c1 = mean(r)*length(r)
      let r = cr_dmb[im0,im-1]
      let c2 = mean(r)*length(r)
      let main_runt = main_runt + (c1 - flip)*(c1 gt flip) + (c2 - flip)*(c2 gt flip)
      if (flip = 1) & (c1 = 1) & (c2 = 1)
        let r = tc_dm[im0,im-1]
        let t1 = mean(r)*length(r)
        let r = tc_dmb[im0,im-1]
        let t2 = mean(r)*length(r)
        let skew_m = skew_m + (abs(t1 - t2) - skew_m)*(abs(t1 - t2) gt skew_m)
        let dly = t1 - tw
        let dmin_m = dmin_m + (dly - dmin_m)*(dly lt dmin_m)
        let dmax_m = dmax_m + (dly - dmax_m)*(dly gt dmax_m)
        let dsum_m = dsum_m + dly
        let rsum_m = rsum_m + dly*((bits[j] - bits[j-1]) gt 0)
        let nrise_m = nrise_m + ((bits[j] - bits[j-1]) gt 0)
        let nedge_m = nedge_m + 1
      end
      let r = cr_dp[ip0,ip-1]
      let c1 = mean(r)*length(r)
      let r = cr_dpb[ip0,ip-1]
      let c2 = mean(r)*length(r)
      let post_runt = post_runt + (c1 - flipp)*(c1 gt flipp) + (c2 - flipp)*(c2 gt flipp)
      if (flipp = 1) & (c1 = 1) & (c2 = 1)
        let r = tc_dp[ip0,ip-1]
        let t1 = mean(r)*length(r)
        let r = tc_dpb[ip0,ip-1]
        let t2 = mean(r)*length(r)
        let skew_p = skew_p + (abs(t1 - t2) - skew_p)*(abs(t1 - t2) gt skew_p)
        let dly = t1 - tw
        let dmin_p = dmin_p + (dly - dmin_p)*(dly lt dmin_p)
        let dmax_p = dmax_p + (dly - dmax_p)*(dly gt dmax_p)
        let dsum_p = dsum_p + dly
        let nedge_p = nedge_p + 1
      end
    end
    let j = j + 1
  end

  * supply power over whole periods
  let tw = t0c + 250e-12*2
  let i0 = floor(tw/dt)
  let i1 = floor((tw + 250e-12*30)/dt)
  let r = i(vmux)[i0,i1]
  let p_mux = -mean(r)*v(vdd)[0]*1e6
  let r = i(vclk)[i0,i1]
  let p_clk = -mean(r)*v(vdd)[0]*1e6

  let total = main_err + post_err + main_runt + post_runt
  let worst_sweep = worst_sweep + (total - worst_sweep)*(total gt worst_sweep)
  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  if pass = 0
    let buffer_ps = buffer_delay*1e12
    let d_m = dsum_m/nedge_m*1e12
    let d_p = dsum_p/nedge_p*1e12
    let spread_m = (dmax_m - dmin_m)*1e12
    let d_rise = rsum_m/nrise_m*1e12
    let d_fall = (dsum_m - rsum_m)/(nedge_m - nrise_m)*1e12
    let spread_p = (dmax_p - dmin_p)*1e12
    let skew_m_ps = skew_m*1e12
    let skew_p_ps = skew_p*1e12
    echo "bits_checked = $&checked"
    echo "mux_errors = $&main_err"
    echo "post_errors = $&post_err"
    echo "dp_runt_count = $&post_runt"
    echo "dm_runt_count = $&main_runt"
    echo "clkbuf_delay_ps = $&buffer_ps"
    echo "clk_to_dm_ps = $&d_m"
    echo "clk_to_dp_ps = $&d_p"
    echo "clk_to_dm_rise_ps = $&d_rise"
    echo "clk_to_dm_fall_ps = $&d_fall"
    echo "dm_edge_spread_ps = $&spread_m"
    echo "dp_edge_spread_ps = $&spread_p"
    echo "dm_dmb_skew_ps = $&skew_m_ps"
    echo "dp_dpb_skew_ps = $&skew_p_ps"
    echo "flop_clk_to_q_ps = $&tcq_mean"
    echo "flop_clk_to_q_max_ps = $&tcq_max"
    echo "stream_setup_ps = $&setup_ps"
    echo "stream_hold_ps = $&hold_ps"
    echo "mux_power_uw = $&p_mux"
    echo "clkbuf_power_uw = $&p_clk"
  end
  if pass = 1
    echo "errors_early20_total = $&total"
    echo "stream_setup_early20_ps = $&setup_ps"
    echo "flop_clk_to_q_max_early20_ps = $&tcq_max"
    echo "stream_hold_early20_ps = $&hold_ps"
  end
  if pass = 2
    echo "errors_late20_total = $&total"
    echo "stream_setup_late20_ps = $&setup_ps"
    echo "flop_clk_to_q_max_late20_ps = $&tcq_max"
    echo "stream_hold_late20_ps = $&hold_ps"
  end
  destroy all
  let pass = pass + 1
end
echo "worst_errors_sweep = $&worst_sweep"
.endc

.end

