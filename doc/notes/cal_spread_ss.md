# Trim search failed at ss on the 8-code rule

At ss the `cal` bench stopped in the pull-up search, with the straight and swapped halves at codes 97 and 111 against a rule of 8 codes. The pull-up needed a code near 100 there, where one code moved the tap by only 0.11 mV against 0.30 mV at tt, because the old leg trim was a conductance-binary network behind a fixed 800-ohm resistor and the data switch. Its step in ohms falls with the square of the network's share of the leg, and that share was smallest at ss. The comparator keeps up to about 0.9 mV after its own trim, so 8 codes could not hold at ss. Shown by `cal` and `drv` at ss.

The leg was rebuilt as a single trim network on the pad side, shared by both legs, with no fixed resistor outside it and data switches of about an eighth of the leg (see the driver reference). The step at the code found is now 0.27 ohm at tt, 0.20 ohm at ss and 0.35 ohm at ff, and the codes lie near 57, 97 and 28 inside 16 to 111. The halves rule is now 14 codes, set from the step at ss and the comparator's residual with every wire load doubled. The `cal` bench passes at tt, ss and ff with pull-up halves 4, 7 and 3 codes apart and pull-down halves 4, 7 and 2 apart, and legs of 49.4 to 51.1 ohm.
