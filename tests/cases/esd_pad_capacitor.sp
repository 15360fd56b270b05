* pad stand-in for the behavioural lane harness test: plate and ESD as one capacitor
.subckt esd_pad pad vdd vss
cpad pad vss {210f*cap_scale}
.ends esd_pad
