retimer 8:4 bench, 2 GHz ck2, streams into the mux flops

.include ../cells/retimer8to4.sp

.param tlaunch=40p
.param tck_tt=13p
.param tbuf_tt=11p
.csparam vsup={vdd}
.csparam tck_fixed={tck_tt+tbuf_tt}

* supplies, retimer apart from its loads
Vret vret 0 {vdd}
Vload vload 0 {vdd}
Vclk vclk 0 {vdd}

* 2 GHz clock, rising at 200p + 500p*k
Vck2 ck2src 0 PULSE(0 {vdd} 192.5p 15p 15p 235p 500p)
Vck2b ck2bsrc 0 PULSE({vdd} 0 192.5p 15p 15p 235p 500p)
Rck2 ck2src ck2 50
Rck2b ck2bsrc ck2b 50

* clock buffers between the pins and the retimer and flops, with the slice's wire loads
Xclk ck2 ck2b ck0 ck90 ck180 ck270 0 c2 c2b c0 c90 c180 c270 vclk 0 clkbuf
Vmc2 c2 c2r 0
Cw_c2 c2 0 {8*0.15f*cap_scale*wire_scale}
Cw_c2b c2b 0 {8*0.15f*cap_scale*wire_scale}
Cw_c0 c0 0 {12*0.15f*cap_scale*wire_scale}
Cw_c90 c90 0 {12*0.15f*cap_scale*wire_scale}
Cw_c180 c180 0 {12*0.15f*cap_scale*wire_scale}
Cw_c270 c270 0 {12*0.15f*cap_scale*wire_scale}

* seven words and the one before them, each launched tlaunch after a ck2 rising edge
Vd0 dsrc0 0 PWL(0 0 {200p+tlaunch-7.5p} 0 {200p+tlaunch+7.5p} {vdd} {700p+tlaunch-7.5p} {vdd} {700p+tlaunch+7.5p} 0 {1700p+tlaunch-7.5p} 0 {1700p+tlaunch+7.5p} {vdd} {2200p+tlaunch-7.5p} {vdd} {2200p+tlaunch+7.5p} 0 {3200p+tlaunch-7.5p} 0 {3200p+tlaunch+7.5p} {vdd})
Vd1 dsrc1 0 PWL(0 {vdd} {200p+tlaunch-7.5p} {vdd} {200p+tlaunch+7.5p} 0 {700p+tlaunch-7.5p} 0 {700p+tlaunch+7.5p} {vdd} {2700p+tlaunch-7.5p} {vdd} {2700p+tlaunch+7.5p} 0 {3200p+tlaunch-7.5p} 0 {3200p+tlaunch+7.5p} {vdd})
Vd2 dsrc2 0 PWL(0 0 {700p+tlaunch-7.5p} 0 {700p+tlaunch+7.5p} {vdd} {1200p+tlaunch-7.5p} {vdd} {1200p+tlaunch+7.5p} 0 {1700p+tlaunch-7.5p} 0 {1700p+tlaunch+7.5p} {vdd} {3200p+tlaunch-7.5p} {vdd} {3200p+tlaunch+7.5p} 0)
Vd3 dsrc3 0 PWL(0 0 {200p+tlaunch-7.5p} 0 {200p+tlaunch+7.5p} {vdd} {700p+tlaunch-7.5p} {vdd} {700p+tlaunch+7.5p} 0 {1200p+tlaunch-7.5p} 0 {1200p+tlaunch+7.5p} {vdd} {1700p+tlaunch-7.5p} {vdd} {1700p+tlaunch+7.5p} 0 {2200p+tlaunch-7.5p} 0 {2200p+tlaunch+7.5p} {vdd} {2700p+tlaunch-7.5p} {vdd} {2700p+tlaunch+7.5p} 0 {3200p+tlaunch-7.5p} 0 {3200p+tlaunch+7.5p} {vdd})
Vd4 dsrc4 0 PWL(0 0 {1700p+tlaunch-7.5p} 0 {1700p+tlaunch+7.5p} {vdd} {2200p+tlaunch-7.5p} {vdd} {2200p+tlaunch+7.5p} 0)
Vd5 dsrc5 0 PWL(0 {vdd} {200p+tlaunch-7.5p} {vdd} {200p+tlaunch+7.5p} 0 {700p+tlaunch-7.5p} 0 {700p+tlaunch+7.5p} {vdd} {1200p+tlaunch-7.5p} {vdd} {1200p+tlaunch+7.5p} 0 {2700p+tlaunch-7.5p} 0 {2700p+tlaunch+7.5p} {vdd})
Vd6 dsrc6 0 PWL(0 {vdd} {200p+tlaunch-7.5p} {vdd} {200p+tlaunch+7.5p} 0 {700p+tlaunch-7.5p} 0 {700p+tlaunch+7.5p} {vdd} {1700p+tlaunch-7.5p} {vdd} {1700p+tlaunch+7.5p} 0 {2700p+tlaunch-7.5p} 0 {2700p+tlaunch+7.5p} {vdd})
Vd7 dsrc7 0 PWL(0 {vdd} {1700p+tlaunch-7.5p} {vdd} {1700p+tlaunch+7.5p} 0 {2200p+tlaunch-7.5p} 0 {2200p+tlaunch+7.5p} {vdd} {2700p+tlaunch-7.5p} {vdd} {2700p+tlaunch+7.5p} 0)
Rd0 dsrc0 d0 50
Rd1 dsrc1 d1 50
Rd2 dsrc2 d2 50
Rd3 dsrc3 d3 50
Rd4 dsrc4 d4 50
Rd5 dsrc5 d5 50
Rd6 dsrc6 d6 50
Rd7 dsrc7 d7 50

Xret d0 d1 d2 d3 d4 d5 d6 d7 c2r c2b s0 s1 s2 s3 vret 0 retimer8to4

* 4 GHz phases at the pins, fixed from the tt ck2-to-stream delay so that each stream edge
* sits midway between two sampling edges, as in the lane
Vck0 ck0src 0 PULSE(0 {vdd} {36.25p+tck_tt} 15p 15p 110p 250p)
Vck90 ck90src 0 PULSE(0 {vdd} {98.75p+tck_tt} 15p 15p 110p 250p)
Vck180 ck180src 0 PULSE({vdd} 0 {36.25p+tck_tt} 15p 15p 110p 250p)
Vck270 ck270src 0 PULSE({vdd} 0 {98.75p+tck_tt} 15p 15p 110p 250p)
Rck0 ck0src ck0 50
Rck90 ck90src ck90 50
Rck180 ck180src ck180 50
Rck270 ck270src ck270 50

* stream loads, the mux4to1 flops and their wire
Xflop0 s0 c270 c90 q0 vload 0 flop
Xflop1 s1 c0 c180 q1 vload 0 flop
Xflop2 s2 c90 c270 q2 vload 0 flop
Xflop3 s3 c180 c0 q3 vload 0 flop
Cw_s0 s0 0 {0.3f*cap_scale*wire_scale}
Cw_s1 s1 0 {0.3f*cap_scale*wire_scale}
Cw_s2 s2 0 {0.3f*cap_scale*wire_scale}
Cw_s3 s3 0 {0.3f*cap_scale*wire_scale}

* qsel inputs, stand-in
Cq0 q0 0 {1f*cap_scale}
Cq1 q1 0 {1f*cap_scale}
Cq2 q2 0 {1f*cap_scale}
Cq3 q3 0 {1f*cap_scale}

.control
set noaskquit
save v(s0) v(s1) v(s2) v(s3) v(q0) v(q1) v(q2) v(q3) v(ck2) v(c2) vmc2#branch
save v(dsrc0) v(dsrc1) v(dsrc2) v(dsrc3) v(dsrc4) v(dsrc5) v(dsrc6) v(dsrc7) vret#branch

* Slot j (1 to 14) starts at the ck2 edge 200p + 250p*j and carries d[i] of word (j-1)/2
* for odd j, d[i+4] of word j/2-1 for even j. A launch passes when every stream sits
* beyond 30 or 70% of vdd on the right side at the four flop sampling instants of every slot,
* crosses vdd/2 only where its bit changes, and every flop captures its bit.

* run state, kept in the const plot across runs
let dt = 1p
let vs = vsup
let tck = tck_fixed
compose offsets values 31.25e-12 93.75e-12 156.25e-12 218.75e-12
let tl = 40p
let launch_ps = 40
let phase = 0
let probe = 0
let lo_pass = 0
let lo_fail = -40
let hi_pass = 0
let hi_fail = 112
let lo_guess = -19
let hi_guess = 88
let stride = 1
let galloping = 1
let gallop_pass = 0
let nominal_pass = 0
let ckx = vector(15)*0
let stage = 0
let paused = 0
let tstop = 0
let tend = 0
let first = 1
let last = 14
let stalled = 0
let changes = vector(4)*0
let prev = vector(4)*0
let errs_mid = 0
let errs_level = 0
let errs_flop = 0
let extra = 0
let pass = 0
let rise_sum = 0
let rise_n = 0
let rise_max = 0
let fall_sum = 0
let fall_n = 0
let fall_max = 0

* Launches lie on a 2.5 ps grid, 40p + 2.5p*probe, from -60p (probe -40) to 320p (probe 112).
* The early search starts at -7.5 ps and the late one at 260 ps, about where the edges lay at
* tt, ss and ff, nominal and with doubled wires, in the CI run of commit 882dd82 (early -10 to
* -2.5 ps, late 257.5 to 265 ps), so that most corners need two launches an edge.
* While the launch fails the search steps one grid point towards the nominal launch, and while
* it passes it steps 1, 2, 4 ... grid points outward, until the result changes, and then bisects
* that bracket; the start sets only how many launches the search takes, not the edge it finds.
* The end of the range is taken to fail and is simulated only if the search reaches it.

* phase 0 nominal launch, 1 early edge, 2 late edge, 3 done
while phase lt 3
  alterparam tlaunch = $&tl
  reset

  * A search launch pauses after every slot and resumes only while it passes, because a
  * failure in the slots so far fails the whole pattern. Each pause checks only the new slots.
  let errs_mid = 0
  let errs_level = 0
  let errs_flop = 0
  let changes = vector(4)*0
  let prev = vector(4)*0
  let stage = 0
  let last = 0
  while last lt 14
    let stage = stage + 1
    let paused = (phase gt 0) and (stage lt 14)
    let tstop = 4099p
    if paused
      let tstop = 200p + 250p*stage + tck + 350p
      stop when time > $&tstop
    end
    if stage eq 1
      tran 1p 4100p 0 1p
    else
      setplot $simplot
      destroy $linplot
      resume
    end
    if paused
      delete all
    end
    set simplot = $curplot
    let tend = time[length(time) - 1]
    if tend lt tstop
      let stalled = 1
      break
    end
    let first = last + 1
    let last = 14
    if paused
      let last = floor((tend - 200p - tck - 345.75p)/250p)
    end
    linearize
    set linplot = $curplot

    * ck2 edges at the pin
    if phase eq 0
      let j = 1
      while j le 14
        let ia = floor((200p + 250p*j - 20p)/dt)
        let ib = ia + 50
        let seg = v(c2)[$&ia,$&ib] gt (vs/2)
        let ns = length(seg)
        let nlast = ns - 1
        let nprev = ns - 2
        let change = abs(seg[1,$&nlast] - seg[0,$&nprev])
        let cand = change*vector(ns - 1) + (1 - change)*1e9
        let at = ia + vecmin(cand)
        let at1 = at + 1
        let v0 = v(c2)[$&at]
        let v1 = v(c2)[$&at1]
        let ckx[$&j] = (at + (vs/2 - v0)/(v1 - v0))*dt
        let j = j + 1
      end
    end

    * expected bits against stream levels, flop outputs and crossings, slots first to last
    let extra = 0
    foreach i 0 1 2 3
      let second = $i + 4
      let j = first
      while j le last
        if j - 2*floor(j/2) eq 1
          let at = floor((200p + 500p*(j - 1)/2 + tl + 100p)/dt + 0.5)
          let level = v(dsrc$i)[$&at]
        else
          let at = floor((200p + 500p*(j/2 - 1) + tl + 100p)/dt + 0.5)
          let level = v(dsrc$&second)[$&at]
        end
        let bit = level gt (vs/2)
        let edge = 200p + 250p*j + tck

        let at = floor((edge + 125p)/dt + 0.5)
        let level = v(s$i)[$&at]
        if (level gt (vs/2)) ne bit
          let errs_mid = errs_mid + 1
        end

        let n = 0
        while n lt 4
          let at = floor((edge + offsets[$&n])/dt + 0.5)
          let level = v(s$i)[$&at]
          if (bit and (level lt 0.7*vs)) or ((not bit) and (level gt 0.3*vs))
            let errs_level = errs_level + 1
          end
          let n = n + 1
        end

        let at = floor((edge + offsets[$i] + 125p)/dt + 0.5)
        let level = v(q$i)[$&at]
        if (level gt (vs/2)) ne bit
          let errs_flop = errs_flop + 1
        end

        if (j gt 1) and (bit ne prev[$i])
          let changes[$i] = changes[$i] + 1
          if phase eq 0
            let ia = floor(ckx[$&j]/dt)
            let ib = ia + 200
            let seg = v(s$i)[$&ia,$&ib] gt (vs/2)
            let ns = length(seg)
            let nlast = ns - 1
            let nprev = ns - 2
            let change = abs(seg[1,$&nlast] - seg[0,$&nprev])
            let cand = change*vector(ns - 1) + (1 - change)*1e9
            let at = ia + vecmin(cand)
            let at1 = at + 1
            let v0 = v(s$i)[$&at]
            let v1 = v(s$i)[$&at1]
            let delay = (at + (vs/2 - v0)/(v1 - v0))*dt - ckx[$&j]
            if bit
              let rise_sum = rise_sum + delay
              let rise_n = rise_n + 1
              if delay gt rise_max
                let rise_max = delay
              end
            else
              let fall_sum = fall_sum + delay
              let fall_n = fall_n + 1
              if delay gt fall_max
                let fall_max = delay
              end
            end
          end
        end
        let prev[$i] = bit
        let j = j + 1
      end

      * Crossings are counted up to the last sampling instant of the last slot checked. With
      * every level right, each stretch between two slots holds at least its own changes, so
      * a surplus or shortfall here cannot vanish over the whole pattern.
      let ia = floor((450p + tck + offsets[0])/dt)
      let ib = floor((200p + 250p*last + tck + offsets[3])/dt)
      let seg = v(s$i)[$&ia,$&ib] gt (vs/2)
      let ns = length(seg)
      let nlast = ns - 1
      let nprev = ns - 2
      let crossings = floor(mean(abs(seg[1,$&nlast] - seg[0,$&nprev]))*(ns - 1) + 0.5)
      let extra = extra + abs(crossings - changes[$i])
    end
    let pass = (errs_level eq 0) and (extra eq 0) and (errs_flop eq 0)
    if pass eq 0
      break
    end
  end

  if stalled
    let tend_ps = tend*1e12
    echo "launch $&launch_ps ps: the transient stopped at $&tend_ps ps, no arrival window"
    let nominal_pass = 0
    break
  end

  if last lt 14
    echo "launch $&launch_ps ps: pass $&pass after slot $&last, mid-slot $&errs_mid, level $&errs_level, extra crossings $&extra, flop $&errs_flop"
  else
    echo "launch $&launch_ps ps: pass $&pass, mid-slot $&errs_mid, level $&errs_level, extra crossings $&extra, flop $&errs_flop"
  end

  if phase eq 0
    * six ck2 periods for the supply current
    let ia = floor(700p/dt)
    let ib = floor(3700p/dt)
    let iret = vret#branch[$&ia,$&ib]
    let power_uw = -mean(iret)*vs*1e6
    let ia = floor(680p/dt)
    let ib = floor(760p/dt)
    let ick = vmc2#branch[$&ia,$&ib]
    let ck2_load_ff = mean(ick)*length(ick)*dt/vs*1e15
    let ck2_to_s_rise_ps = rise_sum/rise_n*1e12
    let ck2_to_s_fall_ps = fall_sum/fall_n*1e12
    let ck2_to_s_rise_max_ps = rise_max*1e12
    let ck2_to_s_fall_max_ps = fall_max*1e12
    echo "ck2_to_s_rise_ps = $&ck2_to_s_rise_ps"
    echo "ck2_to_s_fall_ps = $&ck2_to_s_fall_ps"
    echo "ck2_to_s_rise_max_ps = $&ck2_to_s_rise_max_ps"
    echo "ck2_to_s_fall_max_ps = $&ck2_to_s_fall_max_ps"
    echo "stream_errors = $&errs_mid"
    echo "stream_edge_errors = $&errs_level"
    echo "stream_extra_crossings = $&extra"
    echo "flop_errors = $&errs_flop"
    echo "power_uw = $&power_uw"
    echo "ck2_load_ff = $&ck2_load_ff"
    let nominal_pass = pass
    let phase = 1
    if pass eq 0
      echo "the nominal 40p launch fails, no arrival window"
      let phase = 3
    end
  else
    if phase eq 1
      if pass
        let lo_pass = probe
      else
        let lo_fail = probe
      end
    else
      if pass
        let hi_pass = probe
      else
        let hi_fail = probe
      end
    end
  end

  * next launch: a step away from the last while the result holds, then halfway across the bracket
  if phase eq 1
    if probe eq 0
      let probe = lo_guess
      let stride = 1
      let galloping = 1
    else
      if galloping
        if probe eq lo_guess
          let gallop_pass = pass
        end
        if pass eq gallop_pass
          if pass
            let probe = probe - stride
            let stride = 2*stride
          else
            let probe = probe + stride
          end
          if probe le lo_fail
            let probe = lo_fail
          end
          if probe ge lo_pass
            let galloping = 0
          end
          if lo_pass - lo_fail le 1
            let galloping = 0
          end
        else
          let galloping = 0
        end
      end
      if galloping eq 0
        if lo_pass - lo_fail gt 1
          let probe = floor((lo_pass + lo_fail)/2)
        else
          let phase = 2
          let probe = hi_guess
          let stride = 1
          let galloping = 1
        end
      end
    end
  else
    if phase eq 2
      if galloping
        if probe eq hi_guess
          let gallop_pass = pass
        end
        if pass eq gallop_pass
          if pass
            let probe = probe + stride
            let stride = 2*stride
          else
            let probe = probe - stride
          end
          if probe ge hi_fail
            let probe = hi_fail
          end
          if probe le hi_pass
            let galloping = 0
          end
          if hi_fail - hi_pass le 1
            let galloping = 0
          end
        else
          let galloping = 0
        end
      end
      if galloping eq 0
        if hi_fail - hi_pass gt 1
          let probe = floor((hi_pass + hi_fail)/2)
        else
          let phase = 3
        end
      end
    end
  end
  let launch_ps = 40 + 2.5*probe
  let tl = launch_ps*1e-12
  destroy all
end

if nominal_pass
  if lo_pass eq -40
    echo "pass at the lowest launch of the sweep, the early edge lies beyond it"
  end
  if hi_pass eq 112
    echo "pass at the highest launch of the sweep, the late edge lies beyond it"
  end
  let d_arrival_min_ps = 40 + 2.5*lo_pass
  let d_arrival_max_ps = 40 + 2.5*hi_pass
  echo "d_arrival_min_ps = $&d_arrival_min_ps"
  echo "d_arrival_max_ps = $&d_arrival_max_ps"
end
.endc

.end
