regulator: idle exit, load step and open reference

Vdd vdd 0 {vdd}

* bench reference through 1 kohm, Rhigh ties it to vdd in the stuck-reference check
Vref vrefsrc 0 {0.45*vref_scale}
Rref vrefsrc vref 1k
Rhigh vdd vref 1e12

* idle: low until 70 ns, high until 130 ns
Vidle idlesrc 0 pwl(0 0 70n 0 70.015n {vdd} 130n {vdd} 130.015n 0)
Ridle idlesrc idle 50

X1 vref idle vdrv vdd 0 regulator

* driver stand-in: Rdrv alone is the 2.2 mA a driver without de-emphasis draws,
* and Rde raises the load to 4.1 mA, the repeated-bit current at full de-emphasis.
* Idle is entered from and left into the 4.1 mA load, the largest swap against the dummy.
Vdrvon drvsrc 0 pwl(0 {vdd} 70n {vdd} 70.015n 0 130n 0 130.015n {vdd})
Rdrvon drvsrc drvon 50
Rdrv vdrv na 200
Vmeasa na nas 0
Ndrv nas drvon 0 0 nmos_lvt l=20n nfin=400
Vdeon desrc 0 pwl(0 0 30n 0 30.015n {vdd} 70n {vdd} 70.015n 0 130n 0 130.015n {vdd})
Rdeon desrc deon 50
Rde vdrv nb 212
Vmeasb nb nbs 0
Nde nbs deon 0 0 nmos_lvt l=20n nfin=400

* open until the dc checks, where it sets the heaviest loads
Rheavy vdrv nc 1e12
Vmeasc nc 0 0

.tran 1p 200n 0 1p

.control
run
let vd = v(vdrv)
let iload = i(vmeasa) + i(vmeasb)
let ibias = -i(vdd) - iload

* driver running
meas tran vdrv_run_v avg vd from=24n to=25n
meas tran ibias_run_a avg ibias from=24n to=25n
meas tran iload_run_a avg iload from=24n to=25n

* 2.2 to 4.1 mA step
meas tran vstep_max_v max vd from=29n to=49n
meas tran vstep_min_v min vd from=29n to=49n
meas tran vdrv_full_v avg vd from=48n to=49n
meas tran iload_full_a avg iload from=48n to=49n
meas tran vgate_full_v avg v(x1.gate) from=48n to=49n

* idle and exit
meas tran vidle_max_v max vd from=70n to=130n
meas tran vdrv_final_v avg vd from=195n to=200n
let tol = 0.02*vdrv_final_v
let outside = (abs(vd - vdrv_final_v) gt tol) & (time gt 130n)
let tlast = vecmax(outside*time)
let settle = tlast - 130n
if settle lt 0
  let settle = 0
end

let vdrv_mv = vdrv_run_v*1000
let bias_ua = ibias_run_a*1e6
let bias_uw = ibias_run_a*v(vdd)[0]*1e6
let load_ma = iload_run_a*1000
let load_full_ma = iload_full_a*1000
let vdrv_full_mv = vdrv_full_v*1000
let vdrv_step_ripple_mv = (vstep_max_v - vstep_min_v)*1000
let pass_headroom_mv = (v(vdd)[0] - vdrv_full_v)*1000
let pass_gate_mv = vgate_full_v*1000
let vdrv_idle_max_mv = vidle_max_v*1000
let settle_ns = settle*1e9
let vdrv_final_mv = vdrv_final_v*1000
let vdrv_exit_dev_mv = vecmax(abs(vd - vdrv_final_v)*(time gt 130n))*1000
echo "vdrv_mv = $&vdrv_mv"
echo "load_ma = $&load_ma"
echo "bias_ua = $&bias_ua"
echo "bias_uw = $&bias_uw"
echo "vdrv_full_mv = $&vdrv_full_mv"
echo "load_full_ma = $&load_full_ma"
echo "vdrv_step_ripple_mv = $&vdrv_step_ripple_mv"
echo "pass_headroom_mv = $&pass_headroom_mv"
echo "pass_gate_mv = $&pass_gate_mv"
echo "vdrv_idle_max_mv = $&vdrv_idle_max_mv"
echo "vdrv_final_mv = $&vdrv_final_mv"
echo "vdrv_exit_dev_mv = $&vdrv_exit_dev_mv"
echo "settle_ns = $&settle_ns"

* heavy loads: 4.6 mA (driver at ff) and 6.6 mA (replica with the dummy)
alter rheavy = 180
op
let load_4m6_ma = (i(vmeasa) + i(vmeasb) + i(vmeasc))*1000
let vdrv_4m6_mv = v(vdrv)*1000
let pass_gate_4m6_mv = v(x1.gate)*1000
echo "load_4m6_ma = $&load_4m6_ma"
echo "vdrv_4m6_mv = $&vdrv_4m6_mv"
echo "pass_gate_4m6_mv = $&pass_gate_4m6_mv"
alter rheavy = 100
op
let load_6m6_ma = (i(vmeasa) + i(vmeasb) + i(vmeasc))*1000
let vdrv_6m6_mv = v(vdrv)*1000
let pass_gate_6m6_mv = v(x1.gate)*1000
echo "load_6m6_ma = $&load_6m6_ma"
echo "vdrv_6m6_mv = $&vdrv_6m6_mv"
echo "pass_gate_6m6_mv = $&pass_gate_6m6_mv"

* reference left open, no load but the bleed
alter rref = 1e12
alter rdrv = 1e12
alter rde = 1e12
alter rheavy = 1e12
op
let vdrv_open_vref_mv = v(vdrv)*1000
let vref_open_mv = v(vref)*1000
echo "vdrv_open_vref_mv = $&vdrv_open_vref_mv"
echo "vref_open_mv = $&vref_open_mv"

* reference stuck at vdd
alter rhigh = 1k
op
let vdrv_vref_vdd_mv = v(vdrv)*1000
echo "vdrv_vref_vdd_mv = $&vdrv_vref_vdd_mv"

* the same under the calibration load, replica chain and idle dummy together
alter rheavy = 100
op
let vdrv_vref_vdd_cal_mv = v(vdrv)*1000
let cal_load_ma = i(vmeasc)*1000
echo "vdrv_vref_vdd_cal_mv = $&vdrv_vref_vdd_cal_mv"
echo "cal_load_ma = $&cal_load_ma"
.endc
.end
