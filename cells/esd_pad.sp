.subckt esd_pad pad vdd vss

* pad plate
Cpad pad vss {150f*cap_scale}

* clamps, 30 fF each at 0.0113 fF a fin
* rvt for low leakage when hot
Mesdn pad vss vss vss nmos_rvt l=20n nfin=2660
Mesdp pad vdd vdd vdd pmos_rvt l=20n nfin=2660
.ends esd_pad
