clkbuf bench: six matched clock paths on their retimer and mux loads, idle hold of the 4 GHz phases

.include ../cells/mux4to1.sp
.include ../cells/retimer8to4.sp

.param tck0=300p tidle=2331.25p

* supplies, clock buffer on its own
vdd vdd 0 {vdd}
vclk vdd_clk 0 {vdd}
vload vdd_load 0 {vdd}

* 4 GHz phases and the 2 GHz pair, 15 ps edges through 50 ohm
* complementary phases start complementary, so that the operating point is a clocked state
vck0 ck0_s 0 pulse(0 {vdd} {tck0-7.5p} 15p 15p 110p 250p)
vck90 ck90_s 0 pulse(0 {vdd} {tck0+55p} 15p 15p 110p 250p)
vck180 ck180_s 0 pulse({vdd} 0 {tck0-7.5p} 15p 15p 110p 250p)
vck270 ck270_s 0 pulse({vdd} 0 {tck0+55p} 15p 15p 110p 250p)
vck2 ck2_s 0 pulse(0 {vdd} {tck0-7.5p} 15p 15p 235p 500p)
vck2b ck2b_s 0 pulse({vdd} 0 {tck0-7.5p} 15p 15p 235p 500p)
rck_ck0 ck0_s ck0_i 50
rck_ck90 ck90_s ck90_i 50
rck_ck180 ck180_s ck180_i 50
rck_ck270 ck270_s ck270_i 50
rck_ck2 ck2_s ck2_i 50
rck_ck2b ck2b_s ck2b_i 50

* idle asserted for the last 1 ns, midway between ck0 and ck90 rising
vidle idle_s 0 pwl(0 0 {tidle-7.5p} 0 {tidle+7.5p} {vdd})
ridle idle_s idle 50

xclk ck2_i ck2b_i ck0_i ck90_i ck180_i ck270_i idle ck2 ck2b ck0 ck90 ck180 ck270 vdd_clk 0 clkbuf

* real loads: retimer on ck2 and ck2b, mux on the phases, data held
xret 0 vdd_load 0 vdd_load 0 vdd_load 0 vdd_load ck2 ck2b s0 s1 s2 s3 vdd_load 0 retimer8to4
xmux s0 s1 s2 s3 ck0 ck90 ck180 ck270 dm dmb dp dpb vdd_load 0 mux4to1
cdm dm 0 {5f*cap_scale}
cdmb dmb 0 {5f*cap_scale}
cdp dp 0 {5f*cap_scale}
cdpb dpb 0 {5f*cap_scale}

.tran 0.5p 3300p

.control
set noaskquit
save time v(vdd) v(ck0_s) v(ck90_s) v(ck180_s) v(ck270_s) v(ck2_s) v(ck2b_s)
+ v(ck0) v(ck90) v(ck180) v(ck270) v(ck2) v(ck2b) i(vclk)
run
linearize
let vh = v(vdd)[0]/2
let tidle_s = 2331.25e-12
let dt = time[1] - time[0]
let n = length(time)
let ta = time[0,n-2]

* rise and fall delays over periods 2 to 7, source to buffer output
let t1 = 300e-12 + 500e-12 - 40e-12
let t2 = t1 + 1500e-12
let i1 = floor(t1/dt)
let i2 = floor(t2/dt)
let names = vector(6)
let dly_rise = vector(6)
let dly_fall = vector(6)
let k = 0
while k < 6
  if k = 0
    let xs = v(ck2_s)
    let xo = v(ck2)
  end
  if k = 1
    let xs = v(ck2b_s)
    let xo = v(ck2b)
  end
  if k = 2
    let xs = v(ck0_s)
    let xo = v(ck0)
  end
  if k = 3
    let xs = v(ck90_s)
    let xo = v(ck90)
  end
  if k = 4
    let xs = v(ck180_s)
    let xo = v(ck180)
  end
  if k = 5
    let xs = v(ck270_s)
    let xo = v(ck270)
  end
  let xa = xs[0,n-2]
  let xb = xs[1,n-1]
  let up = (xa lt vh)*(xb ge vh)
  let dn = (xa ge vh)*(xb lt vh)
  let tc = ta + dt*(vh - xa)/(xb - xa + 1 - up - dn)
  let su = up[i1,i2]
  let sd = dn[i1,i2]
  let src_rise = mean(su*tc[i1,i2])/mean(su)
  let src_fall = mean(sd*tc[i1,i2])/mean(sd)
  let xa = xo[0,n-2]
  let xb = xo[1,n-1]
  let up = (xa lt vh)*(xb ge vh)
  let dn = (xa ge vh)*(xb lt vh)
  let tc = ta + dt*(vh - xa)/(xb - xa + 1 - up - dn)
  let su = up[i1,i2+40]
  let sd = dn[i1,i2+40]
  let out_rise = mean(su*tc[i1,i2+40])/mean(su)
  let out_fall = mean(sd*tc[i1,i2+40])/mean(sd)
  let dly_rise[k] = (out_rise - src_rise)*1e12
  let dly_fall[k] = (out_fall - src_fall)*1e12
  if k = 2
    let high = out_fall - out_rise - 250e-12*floor((out_fall - out_rise)/250e-12)
  end
  let k = k + 1
end

* phase skew over both edges of the four phases, and the ck2 pair against them
let ph = vector(8)
let ph[0] = dly_rise[2]
let ph[1] = dly_rise[3]
let ph[2] = dly_rise[4]
let ph[3] = dly_rise[5]
let ph[4] = dly_fall[2]
let ph[5] = dly_fall[3]
let ph[6] = dly_fall[4]
let ph[7] = dly_fall[5]
let phase_skew = vecmax(ph) - vecmin(ph)
let ck4_mean = mean(ph)
let ck2_mean = (dly_rise[0] + dly_fall[0] + dly_rise[1] + dly_fall[1])/4
let ck2_offset = ck2_mean - ck4_mean
let duty = high/250e-12*100

* idle: phases held, ck2 running
let i3 = floor((tidle_s + 100e-12)/dt)
let max_held = vecmax(v(ck0)[i3,n-1])
let max_held = max_held + (vecmax(v(ck90)[i3,n-1]) - max_held)*(vecmax(v(ck90)[i3,n-1]) gt max_held)
let max_held = max_held + (vecmax(v(ck180)[i3,n-1]) - max_held)*(vecmax(v(ck180)[i3,n-1]) gt max_held)
let max_held = max_held + (vecmax(v(ck270)[i3,n-1]) - max_held)*(vecmax(v(ck270)[i3,n-1]) gt max_held)
let held_mv = max_held*1000
let ck2_swing_mv = (vecmax(v(ck2)[i3,n-1]) - vecmin(v(ck2)[i3,n-1]))*1000

* power while running
let power = -mean(i(vclk)[i1,i2])*v(vdd)[0]*1e6

let r = dly_rise[0]
echo "ck2_rise_delay_ps = $&r"
let r = dly_fall[0]
echo "ck2_fall_delay_ps = $&r"
let r = dly_rise[1]
echo "ck2b_rise_delay_ps = $&r"
let r = dly_fall[1]
echo "ck2b_fall_delay_ps = $&r"
let r = dly_rise[2]
echo "ck0_rise_delay_ps = $&r"
let r = dly_fall[2]
echo "ck0_fall_delay_ps = $&r"
let r = dly_rise[3]
echo "ck90_rise_delay_ps = $&r"
let r = dly_fall[3]
echo "ck90_fall_delay_ps = $&r"
let r = dly_rise[4]
echo "ck180_rise_delay_ps = $&r"
let r = dly_fall[4]
echo "ck180_fall_delay_ps = $&r"
let r = dly_rise[5]
echo "ck270_rise_delay_ps = $&r"
let r = dly_fall[5]
echo "ck270_fall_delay_ps = $&r"
echo "phase_skew_ps = $&phase_skew"
echo "ck2_to_phase_offset_ps = $&ck2_offset"
echo "ck0_duty_pct = $&duty"
echo "idle_phase_max_mv = $&held_mv"
echo "idle_ck2_swing_mv = $&ck2_swing_mv"
echo "clock_power_uw = $&power"
.endc

.end
