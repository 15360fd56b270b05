# StrongARM trim faded at ss

At ss the comparator bench measured a trim step of 0.48 mV a code and a range of +35 to -52 mV, against 1.56 mV and +90 to -127 mV at tt. Each trim capacitor was switched by an nmos_lvt device with its gate at vdd. At 0.665 V and 105 C that switch has little gate drive left once p or q has risen by 0.3 V, which is when the comparator decides, so the trim capacitors were cut off from the integration nodes. Each unit cell is now a transmission gate of one nmos_slvt and one pmos_slvt fin, and the step measured 1.9 mV a code at both tt and ss in a 5 mV staircase. The integration load was raised to 40 fF to bring the step back towards 1.5 mV. It was seen in the `comparator` bench at ss.
