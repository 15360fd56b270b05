strongarm offset, mid-scale trim step, decision time and kickback

* one comparator, set by parameters to each trim code and input order in turn, sees a 50-ohm
* source on one input and the replica's vdrv/2 divider on the other, both with the wire load of
* the comparator inputs; the 50-ohm side climbs one step a strobe, and each pass narrows the step
* the first strobe of a pass starts from the operating point and is not read, because the
* tail node then starts settled and the decision is not that of a repeated strobe
.param period=0.6n first=0.3n cm=0.225
.param lo=-0.112 st=0.032 swap=0
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0 t6=1

Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} {first} 15p 15p {0.35n-15p} {period})
Rclk clk_src clk 50
Ven en 0 {vdd}

* trim code
Vt0 trim0 0 {vdd*t0}
Vt1 trim1 0 {vdd*t1}
Vt2 trim2 0 {vdd*t2}
Vt3 trim3 0 {vdd*t3}
Vt4 trim4 0 {vdd*t4}
Vt5 trim5 0 {vdd*t5}
Vt6 trim6 0 {vdd*t6}

* input staircase
Vstep step 0 pwl(0 {cm+lo}
+ {first+1*period-0.25n} {cm+lo+0*st} {first+1*period-0.25n+10p} {cm+lo+0*st}
+ {first+2*period-0.25n} {cm+lo+0*st} {first+2*period-0.25n+10p} {cm+lo+1*st}
+ {first+3*period-0.25n} {cm+lo+1*st} {first+3*period-0.25n+10p} {cm+lo+2*st}
+ {first+4*period-0.25n} {cm+lo+2*st} {first+4*period-0.25n+10p} {cm+lo+3*st}
+ {first+5*period-0.25n} {cm+lo+3*st} {first+5*period-0.25n+10p} {cm+lo+4*st}
+ {first+6*period-0.25n} {cm+lo+4*st} {first+6*period-0.25n+10p} {cm+lo+5*st}
+ {first+7*period-0.25n} {cm+lo+5*st} {first+7*period-0.25n+10p} {cm+lo+6*st}
+ {first+8*period-0.25n} {cm+lo+6*st} {first+8*period-0.25n+10p} {cm+lo+7*st}
+ {first+9*period-0.25n} {cm+lo+7*st} {first+9*period-0.25n+10p} {cm+lo+8*st}
+ {first+10*period-0.25n} {cm+lo+8*st} {first+10*period-0.25n+10p} {cm+lo+9*st}
+ {first+11*period-0.25n} {cm+lo+9*st} {first+11*period-0.25n+10p} {cm+lo+10*st}
+ {first+12*period-0.25n} {cm+lo+10*st} {first+12*period-0.25n+10p} {cm+lo+11*st}
+ {first+13*period-0.25n} {cm+lo+11*st} {first+13*period-0.25n+10p} {cm+lo+12*st}
+ {first+14*period-0.25n} {cm+lo+12*st} {first+14*period-0.25n+10p} {cm+lo+13*st}
+ )
Vdrv drv 0 {2*cm}

* swap 0 puts the staircase on inp and the divider on inn, and swap 1 the reverse
* the branch that an input does not use is left open through 1 Tohm
Rstep_p step inp {50 + 1T*swap}
Rdh_p drv inp {4k*res_scale*swap + 1T*(1-swap)}
Rdl_p inp 0 {4k*res_scale*swap + 1T*(1-swap)}
Cdiv_p inp 0 {2p*cap_scale*swap + 1e-21}
Rstep_n step inn {50 + 1T*(1-swap)}
Rdh_n drv inn {4k*res_scale*(1-swap) + 1T*swap}
Rdl_n inn 0 {4k*res_scale*(1-swap) + 1T*swap}
Cdiv_n inn 0 {2p*cap_scale*(1-swap) + 1e-21}
Cw_p inp 0 {0.15f*cap_scale*wire_scale}
Cw_n inn 0 {0.15f*cap_scale*wire_scale}
Xcmp inp inn clk en trim0 trim1 trim2 trim3 trim4 trim5 trim6 out vdd 0 strongarm

.control

* strobes and step of each pass
let vdd_v = 0.7
let strobes = vector(4)
let strobes[0] = 15
let strobes[1] = 10
let strobes[2] = 10
let strobes[3] = 10
let widths = vector(4)
let widths[0] = 0.032
let widths[1] = 0.004
let widths[2] = 0.0005
let widths[3] = 0.0000625

* codes, input order and first-pass start of each comparator
* the first pass starts a whole number of 32 mV steps above -0.24 V (skips), at least 100 mV
* under the trip point at every corner and crossing run so far, so the pass ends sooner on the
* same grid as a start at -0.24 V
let codes = vector(7)
let codes[0] = 64
let codes[1] = 64
let codes[2] = 63
let codes[3] = 48
let codes[4] = 80
let codes[5] = 0
let codes[6] = 127
let swaps = vector(7) * 0
let swaps[1] = 1
let skips = vector(7)
let skips[0] = 4
let skips[1] = 4
let skips[2] = 4
let skips[3] = 4
let skips[4] = 3
let skips[5] = 7
let skips[6] = 0

* a trip point left at 1 V marks a sweep that found no flip
let trips = vector(7) * 0 + 1
let edge = 0
let rise = 0

* run state, kept in the const plot across runs
let c = 0
let code = 0
let weight = 1
let bit = 0
let swapped = 0
let rest = 0
let lo = 0
let skip = 0
let trip = 1
let pass = 0
let n = 0
let step = 0
let start = 0
let tstop = 0
let k = 0
let tread = 0
let last = 0
let decided = 0
let flip = 0
let estimate = 0
let adapted = 0
let retry = 0
let known = 0

* codes 48, 80, 0 and 127 give the trim step and the ends of the trim range, which no row reads;
* they run in the deck that `make comparator-full` generates from this one
foreach name s64 w64 s63
  let code = codes[c]
  let weight = 1
  foreach b 0 1 2 3 4 5 6
    let bit = floor(code / weight) - 2 * floor(code / weight / 2)
    alterparam t$b = $&bit
    let weight = 2 * weight
  end
  let swapped = swaps[c]
  alterparam swap = $&swapped
  let rest = swaps[c]
  let lo = -0.24
  let skip = skips[c]
  let trip = 1

  * the first pass starts one 32 mV step under the trip point expected from the codes done
  * so far, and runs again from the fixed start when that start lies above the trip point
  let adapted = 0
  if (c gt 0) and (c lt 6)
    let known = c - 1
    if vecmax(trips[0,$&known]) lt 1
      let estimate = trips[0]
      if c eq 1
        let estimate = -trips[0]
      end
      if c eq 3
        let estimate = trips[0] + 16 * (trips[2] - trips[0])
      end
      if c eq 4
        let estimate = trips[0] - 16 * (trips[2] - trips[0])
      end
      if c eq 5
        let estimate = trips[0] + 2 * (trips[3] - trips[4])
      end
      let skip = floor((estimate + 0.24) / 0.032) - 1
      if skip lt 0
        let skip = 0
      end
      let adapted = 1
    end
  end

  * sweeps, first flip
  let pass = 0
  while pass lt 4
    let n = strobes[pass]
    let step = widths[pass]
    let start = lo + skip * step
    alterparam lo = $&start
    alterparam st = $&step
    reset
    save v(out) v(vdd)
    let tstop = 0.3n + n * 0.6n

    * steps are held to 2 ps, because above about 3 ps the quiet clock and integration nodes
    * start a growing numerical oscillation and the run stops on a time step too small at ff
    let k = 2
    let tread = 0.3n + k * 0.6n + 0.55n
    stop when time > $&tread
    tran 1p $&tstop 0 2p
    let vdd_v = v(vdd)[0]

    * the run pauses at every read from strobe 2 on, and the pass ends on the first flip,
    * because later strobes are never read
    let last = 0
    while last eq 0
      let level = v(out)
      let decided = level[length(level) - 1] gt vdd_v / 2
      if decided ne rest
        let last = k
      end
      if k eq n - 1
        let last = k
      end
      if last eq 0
        let k = k + 1
        let tread = 0.3n + k * 0.6n + 0.55n
        delete all
        stop when time > $&tread
        resume
      end
    end
    delete all
    linearize v(out)

    let level = v(out)
    let flip = -1
    let k = 1
    let decisions = vector(n)
    while k le last
      let decided = level[floor((0.3n + k * 0.6n + 0.55n) / 1p)] gt vdd_v / 2
      let decisions[k] = decided
      if k eq 1
        if decided ne rest
          let flip = -2
        end
      end
      if flip eq -1
        if decided ne rest
          let flip = k
        end
      end
      let k = k + 1
    end
    let retry = 0
    if flip lt 2
      if adapted
        echo first pass of $name started above its trip point and runs again from the fixed start
        let retry = 1
        let adapted = 0
        let skip = skips[c]
      else
        let trip = 1
        echo sweep of $name found no single flip in pass $&pass, from $&lo by $&step after $&skip steps
        print decisions
      end
    else
      let trip = lo + (flip + skip - 1.5) * step
      let lo = lo + (flip + skip - 2) * step
    end
    if retry eq 0
      let skip = 0
    end

    * decision time of code 64 at the first flip of the last pass
    if c eq 0
      if pass eq 3
        if flip gt 0
          let edge = 0.3n + flip * 0.6n + 7.5p
          let k = floor(edge / 1p)
          let rise = 0
          while k le floor(tread / 1p)
            if level[k] gt vdd_v / 2
              let rise = k * 1p
              let k = floor(tread / 1p)
            end
            let k = k + 1
          end
        end
      end
    end
    if retry eq 0
      let pass = pass + 1
    end
  end
  let trips[c] = trip
  let c = c + 1
end

* figures
let trip_s64 = trips[0]
let trip_w64 = trips[1]
let trip_s63 = trips[2]
let trip_s48 = trips[3]
let trip_s80 = trips[4]
let trip_s0 = trips[5]
let trip_s127 = trips[6]
if vecmax(trips[0,2]) lt 1
  let offset_mv = floor(1e6 * (trip_s64 - trip_w64) / 2 + 0.5) / 1e3
  let kickback_mv = floor(1e6 * (trip_s64 + trip_w64) / 2 + 0.5) / 1e3
  let trim_mid_step_mv = floor(1e6 * (trip_s63 - trip_s64) + 0.5) / 1e3
  let decision_ps = floor(1e12 * (rise - edge) + 0.5)
  print offset_mv trim_mid_step_mv decision_ps kickback_mv
end
if vecmax(trips) lt 1
  let trim_step_mv = floor(1e6 * (trip_s48 - trip_s80) / 32 + 0.5) / 1e3
  let trip_code0_mv = floor(1e4 * trip_s0 + 0.5) / 10
  let trip_code127_mv = floor(1e4 * trip_s127 + 0.5) / 10
  print trim_step_mv trip_code0_mv trip_code127_mv
end
.endc

.end
