# Separate pad-side trim networks loaded the pad

The first cut of the new leg gave each leg its own trim network on the pad side (pad, network, data switch, rail), with the code switches behind the finger resistors. At unit level (48 units a side, 210 fF of pad and ESD added as a capacitor) the driver added 166 to 195 fF to the pad at tt, and the return loss was 7.3 dB, 6.8 dB with every wire load doubled. In the inactive leg the data switch is off, so its whole network floats on the pad through about 44 ohm. The channel capacitance of the code switches that are on (about 0.06 fF a fin) and the wire loads of eight nets (7.2 fF a net on a side) then count almost fully. Code switches of a quarter of the size still left 7.8 dB with wires doubled, because the wire loads alone exceed the budget.

Both legs now share one network, and the data switches sit behind it at the node `mid`, which one of them always holds near its rail. Each finger has a PMOS code switch on pu_code and an NMOS one on pd_code, and the state of `mid` decides which of them can conduct. The pad then sees only resistor ends, and the unit-level return loss is 9.7 to 10.3 dB at tt, ss and ff with wires doubled. The `pad` bench reads 283 fF on the whole pad node at tt with every finger off, against the 297 fF budget. Shown by unit-level ac runs outside signoff at tt, ss and ff, and by the `pad` bench at tt.
