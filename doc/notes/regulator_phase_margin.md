# Regulator phase margin at full load

The first sizing (100 pF, lvt gate driver, 1:100 pass mirror) had a unity-gain frequency above 1 GHz at 4.4 to 6.6 mA, and the phase margin fell to 39 degrees at tt and 37 degrees at ff with the dummy and the replica load. The pole at the pass gate, set by the diode's transconductance over 800 fins of gate, was too close to the crossover. The decoupling was raised to 200 pF, which halves the crossover, and the diode was doubled to 16 fins (1:50), which doubles that pole. The lowest phase margin is now 53 degrees (ff, 6.6 mA). The case was seen in a broken-loop `.ac` deck of the cell at tt and ff.
