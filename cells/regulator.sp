.subckt regulator vref idle vdrv vdd vss

* open vref pulled to 0 V
Rvref_pd vref vss {1meg*res_scale}

* tail bias, about 30 uA
Rbias vdd nbias {20k*res_scale}
Mbias nbias nbias vss vss nmos_lvt l=20n nfin=2
Mtail tail nbias vss vss nmos_lvt l=20n nfin=4

* input pair, four instances a side for offset
Min1a mir vref tail vss nmos_lvt l=20n nfin=2
Min1b mir vref tail vss nmos_lvt l=20n nfin=2
Min1c mir vref tail vss nmos_lvt l=20n nfin=2
Min1d mir vref tail vss nmos_lvt l=20n nfin=2
Min2a amp vdrv tail vss nmos_lvt l=20n nfin=2
Min2b amp vdrv tail vss nmos_lvt l=20n nfin=2
Min2c amp vdrv tail vss nmos_lvt l=20n nfin=2
Min2d amp vdrv tail vss nmos_lvt l=20n nfin=2

* mirror load, four instances a side for offset
Mld1a mir mir vdd vdd pmos_lvt l=20n nfin=2
Mld1b mir mir vdd vdd pmos_lvt l=20n nfin=2
Mld1c mir mir vdd vdd pmos_lvt l=20n nfin=2
Mld1d mir mir vdd vdd pmos_lvt l=20n nfin=2
Mld2a amp mir vdd vdd pmos_lvt l=20n nfin=2
Mld2b amp mir vdd vdd pmos_lvt l=20n nfin=2
Mld2c amp mir vdd vdd pmos_lvt l=20n nfin=2
Mld2d amp mir vdd vdd pmos_lvt l=20n nfin=2

* gate driver, rvt so amp sits near the mirror node
Mdrv gate amp vss vss nmos_rvt l=20n nfin=20

* pass device as a 1:50 mirror of the gate diode
* Rgate keeps the pass device off for driver currents below about 10 uA, so
* the bleed alone can hold vdrv when the amplifier output sits at its floor
Mdio gate gate vdd vdd pmos_slvt l=20n nfin=16
Rgate vdd gate {20k*res_scale}
Mpass vdrv gate vdd vdd pmos_slvt l=20n nfin=800

* decoupling and bleed
Cdec vdrv vss {200p*cap_scale}
Rbleed vdrv vss {4.5k*res_scale}

* idle dummy load, 2.27 mA at tt
Rdummy vdrv dummy {175*res_scale}
Mdummy dummy idle vss vss nmos_lvt l=20n nfin=240

Cw_nbias nbias vss {0.15f*cap_scale*wire_scale}
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_mir mir vss {0.15f*cap_scale*wire_scale}
Cw_amp amp vss {0.15f*cap_scale*wire_scale}
Cw_gate gate vss {0.15f*cap_scale*wire_scale}
Cw_dummy dummy vss {0.15f*cap_scale*wire_scale}
.ends regulator
