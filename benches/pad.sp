pad: capacitance at 8 GHz and leakage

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

.control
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
.endc
.end
