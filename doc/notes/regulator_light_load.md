# Regulator lost regulation at bleed-only load

With an lvt gate driver and a 1:100 pass mirror, VDRV rose to 0.61 V at tt and 0.65 V at ss when only the bleed loaded it. The amplifier output cannot fall much below its tail voltage (about 0.19 V), and the lvt driver still conducted a few microamperes there, which the mirror multiplied past the 0.1 mA bleed. The fix was an rvt gate driver, a 20 kohm pull-up from the pass gate to vdd that absorbs the first 10 uA of driver current, and a 1:50 mirror. VDRV is now 458 mV at tt and 469 mV at ss with the bleed alone, with the loop in regulation (27 dB of gain at ss). The case was seen in a broken-loop `.ac` deck of the cell at tt and ss with no load current.
