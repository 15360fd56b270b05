* Behavioural stand-in for tx_slice, used only to test the lane harness (deck, channel, bit
* comparison, eye code). It keeps the port order of cells/tx_slice.sp. Every digital model
* has its delay set to a few ps, because XSPICE defaults to 1 ns.

.model mimet_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model mimet_adc_ck2 adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=11e-12 fall_delay=11e-12)
.model mimet_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=15e-12 t_fall=15e-12)
.model mimet_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model mimet_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model mimet_or d_or(rise_delay=1e-12 fall_delay=1e-12)
* the flops start at 1, so that the link model's held decks at a 1 find it at dc as the
* transistor slice's operating point does
.model mimet_dff d_dff(clk_delay=8e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=1)
.model mimet_latch d_dlatch(data_delay=5e-12 enable_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)

.subckt tx_slice d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4_0 ck4_90 ck4_180 ck4_270
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13
+ idle cal_en cal_sel0 cal_sel1 cal_sel2 cal_clk cal_out vref rcal txp txn vdd vss

aadc [d0 d1 d2 d3 d4 d5 d6 d7 ck4_0 ck4_90 ck4_180 ck4_270 vss]
+ [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dc0 dc90 dc180 dc270 dzero] mimet_adc
* the ck2 bridge carries the retimer's clock-to-stream delay
aadc2 [ck2] [dck2] mimet_adc_ck2
ack2n dck2 dck2n mimet_inv

* retimer: negative latch holds d[i+4], the stream passes d[i] while ck2 is low
alat0 dd4 dck2n dzero dzero h0 h0n mimet_latch
alat1 dd5 dck2n dzero dzero h1 h1n mimet_latch
alat2 dd6 dck2n dzero dzero h2 h2n mimet_latch
alat3 dd7 dck2n dzero dzero h3 h3n mimet_latch
alo0 [dd0 dck2n] l0 mimet_and
alo1 [dd1 dck2n] l1 mimet_and
alo2 [dd2 dck2n] l2 mimet_and
alo3 [dd3 dck2n] l3 mimet_and
ahi0 [h0 dck2] k0 mimet_and
ahi1 [h1 dck2] k1 mimet_and
ahi2 [h2 dck2] k2 mimet_and
ahi3 [h3 dck2] k3 mimet_and
as0 [l0 k0] s0 mimet_or
as1 [l1 k1] s1 mimet_or
as2 [l2 k2] s2 mimet_or
as3 [l3 k3] s3 mimet_or

* quarter-rate mux: one flop a stream, windows from adjacent phases
aff0 s0 dc270 dzero dzero q0 q0n mimet_dff
aff1 s1 dc0 dzero dzero q1 q1n mimet_dff
aff2 s2 dc90 dzero dzero q2 q2n mimet_dff
aff3 s3 dc180 dzero dzero q3 q3n mimet_dff
am0 [q0 dc0 dc270] m0 mimet_and
am1 [q1 dc90 dc0] m1 mimet_and
am2 [q2 dc180 dc90] m2 mimet_and
am3 [q3 dc270 dc180] m3 mimet_and
adm [m0 m1 m2 m3] dmd mimet_or
ap0 [q3n dc0 dc270] p0 mimet_and
ap1 [q0n dc90 dc0] p1 mimet_and
ap2 [q1n dc180 dc90] p2 mimet_and
ap3 [q2n dc270 dc180] p3 mimet_and
adp [p0 p1 p2 p3] dpd mimet_or

* driver: 48 half slices, k of them on the post tap, 50 ohm a side
adac [dmd dpd] [am ap] mimet_dac
bpost kpost 0 v=v(post0)+v(post1)+v(post2)+v(post3)+v(post4)+v(post5)+v(post6)+v(post7)+v(post8)+v(post9)+v(post10)+v(post11)+v(post12)+v(post13)
vdrv vdrv vss {0.45*vref_scale}
bp sp 0 v=v(vdrv)*((48-v(kpost)/{vdd})*v(am)+v(kpost)/{vdd}*v(ap))/48
bn sn 0 v=v(vdrv)*((48-v(kpost)/{vdd})*(1-v(am))+v(kpost)/{vdd}*(1-v(ap)))/48
rp sp txp 50
rn sn txn 50
ccal cal_out vss 1f

* the driver's inputs at logic levels, where the link model's held decks read them
bdm dm vss v={vdd}*v(am)
bdmb dmb vss v={vdd}*(1-v(am))
bdp dp vss v={vdd}*v(ap)
bdpb dpb vss v={vdd}*(1-v(ap))
.ends tx_slice
