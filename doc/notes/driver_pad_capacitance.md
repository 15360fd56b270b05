# Driver trim fingers loaded the pad

The first cut of `sst_slice` shunted the pad-side series resistor with the switched trim fingers, so every finger node and code switch sat between the pad and the data switch. In the inactive leg these nodes see the pad through only about 40 ohm per side, so the on code switches' channel capacitance and the finger wire loads counted almost fully at 8 GHz. Even with code switches of only 11 fins a leg, the driver alone added 101 to 119 fF of effective pad capacitance, and with an ideal 210 fF for pad and ESD the return loss was only 8.2 dB at ss with 50-ohm legs, which leaves nothing for a 55-ohm leg. At that size the weak pull-up code switches (gate-source voltage about 0.3 V) took up to 45% of their finger and the pull-up trim went non-monotonic at ss. The trim network now sits between the data switch and its supply, with only an 800-ohm resistor at the pad, so the switches can be wide and the driver adds 35 to 70 fF. Shown by unit-level ac and dc sweeps at tt and ss, run outside signoff before the slice bench existed.
