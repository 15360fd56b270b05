pad: capacitance at 8 GHz and leakage

.include ../cells/sst_driver.sp

Vdd vdd 0 {vdd}

* low and high pad levels of the driver, each through 50 ohm with the ac drive
Vlow slow 0 dc 0.11 ac 1
Rlow slow padlow 50
X1 padlow vdd 0 esd_pad
Vhigh shigh 0 dc 0.34 ac 1
Rhigh shigh padhigh 50
X2 padhigh vdd 0 esd_pad

* carries cap_scale into the control block, for the plate value
Rscale scale 0 {cap_scale}

* leakage, pad swept over the driver range
* own supplies so that each clamp's current can be read
Vleak pleak 0 dc 0.45
Vddleak vddleak 0 {vdd}
Vssleak vssleak 0 0
X3 pleak vddleak vssleak esd_pad

* whole pad node: driver at data 1 on txp and data 0 on txn, both pads held at their
* levels by the ac sources, so the pull-up side and the pull-down side each read once inactive
Vdrv vdrv 0 {0.45*vref_scale}
Vdm dm 0 {vdd}
Vdmb dmb 0 0
Vidle idle 0 0
Vcode code 0 {vdd}
Vap ap 0 dc {0.75*0.45*vref_scale} ac 1
Van an 0 dc {0.25*0.45*vref_scale} ac 1
Xdrv dm dmb dm dmb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 idle code code code code code code code
+ code code code code code code code ap an vdrv vdd 0 sst_driver
Xpadp ap vdd 0 esd_pad
Xpadn an vdd 0 esd_pad

.control
* pad node with the driver, every finger on and then every finger off
let cpad_p = vector(2)
let cpad_n = vector(2)
ac lin 1 8g 8g
let cpad_p[1] = imag(-i(vap)/v(ap))/(2*pi*8e9)*1e15
let cpad_n[1] = imag(-i(van)/v(an))/(2*pi*8e9)*1e15
alter vcode dc = 0
ac lin 1 8g 8g
let cpad_p[0] = imag(-i(vap)/v(ap))/(2*pi*8e9)*1e15
let cpad_n[0] = imag(-i(van)/v(an))/(2*pi*8e9)*1e15

ac lin 1 8g 8g
let clow = imag(-i(vlow)/v(padlow))/(2*pi*8e9)
let chigh = imag(-i(vhigh)/v(padhigh))/(2*pi*8e9)
let pad_cap_low_ff = clow*1e15
let pad_cap_high_ff = chigh*1e15
let cworst = clow
if chigh gt clow
  let cworst = chigh
end
let pad_cap_ff = cworst*1e15
let esd_cap_ff = (cworst - 150e-15*@rscale[resistance])*1e15
echo "pad_cap_low_ff = $&pad_cap_low_ff"
echo "pad_cap_high_ff = $&pad_cap_high_ff"
echo "pad_cap_ff = $&pad_cap_ff"
echo "esd_cap_ff = $&esd_cap_ff"

dc vleak 0 0.45 0.01
let last = length(i(vleak)) - 1
let inmos = abs(i(vssleak))
let ipmos = abs(i(vddleak))
let iclamp = (inmos gt ipmos)*inmos + (inmos le ipmos)*ipmos
let leak_nmos_na = inmos[last]*1e9
let leak_pmos_na = ipmos[last]*1e9
let pad_leak_na = iclamp[last]*1e9
let pad_leak_net_na = abs(i(vleak))[last]*1e9
let pad_leak_max_na = vecmax(iclamp)*1e9
echo "leak_nmos_na = $&leak_nmos_na"
echo "leak_pmos_na = $&leak_pmos_na"
echo "pad_leak_na = $&pad_leak_na"
echo "pad_leak_net_na = $&pad_leak_net_na"
echo "pad_leak_max_na = $&pad_leak_max_na"
let x = cpad_p[0]
echo "pad_node_pu_code0_ff = $&x"
let x = cpad_p[1]
echo "pad_node_pu_code127_ff = $&x"
let x = cpad_n[0]
echo "pad_node_pd_code0_ff = $&x"
let x = cpad_n[1]
echo "pad_node_pd_code127_ff = $&x"
let x = vecmax(cpad_p)
if vecmax(cpad_n) gt x
  let x = vecmax(cpad_n)
end
echo "pad_node_ff = $&x"
.endc
.end
