# VDRV regulator

The regulator sets the driver supply VDRV to the bench reference vref (0.45 V·vref_scale). A single-stage error amplifier with an NMOS input pair drives an NMOS gate driver, whose drain is the gate of a PMOS diode. The pass device shares that gate, so it carries 50 times the diode current. The amplifier output node sees only the small gate of the driver, and the large pass gate sits on the low impedance of the diode. Both of these poles lie in the gigahertz range, so the pole at VDRV is dominant at every load and no compensation capacitor is needed.

Subcircuit line: `regulator vref idle vdrv vdd vss`.

| Port | Direction | Description |
|---|---|---|
| vref | in | reference, 0.45 V; pulled to vss by 1 Mohm when left open |
| idle | in | 1 connects the dummy load to VDRV |
| vdrv | out | driver supply |
| vdd, vss | supply | |

## Devices

| Instance | Device | Purpose |
|---|---|---|
| Min1a..d, Min2a..d | nmos_lvt, 2 fins each | input pair, four instances a side |
| Mld1a..d, Mld2a..d | pmos_lvt, 2 fins each | mirror load, four instances a side |
| Mtail, Mbias, Rbias | nmos_lvt 4 and 2 fins, 20 kohm | tail current, about 30 uA at tt (16 uA reference) |
| Mdrv | nmos_rvt, 20 fins | gate driver |
| Mdio, Rgate | pmos_slvt 16 fins, 20 kohm | gate diode and pull-up |
| Mpass | pmos_slvt, 800 fins | pass device |
| Cdec | 200 pF·cap_scale | VDRV decoupling, ideal |
| Rbleed | 4.5 kohm·res_scale | bleed, 0.1 mA |
| Rdummy, Mdummy | 175 ohm·res_scale, nmos_lvt 240 fins | idle dummy load |
| Rvref_pd | 1 Mohm·res_scale | open-reference pull-down |

VDRV drives the input on the output side of the mirror, so a rise in VDRV lowers the amplifier output, the driver current and the pass current. The gate driver is an rvt device so that the amplifier output sits near the mirror node (0.37 to 0.44 V against 0.40 to 0.43 V), which keeps the systematic offset to a few millivolts. Rgate keeps the pass device off until the driver sinks about 10 uA. Without it, the amplifier's lowest output (about the tail voltage) could not turn the pass device off, and the bleed alone could not hold VDRV.

Each transistor of the pair and of the mirror is four instances, so each side averages four threshold draws. Over 40 seeds at tt with a 15 mV sigma `delvtrand` on every instance, VDRV minus vref had a sigma of 14.7 mV (range -29 to +28 mV) at 2.25 mA. The gate driver and the tail add little, because they are divided by the amplifier gain or are common to both sides.

The dummy load draws 2.27 mA at tt (1.98 mA at ss, 2.77 mA at ff, with the resistor spread), which is the driver's mean current with de-emphasis off. It is connected while idle is high and released when idle falls, so VDRV holds through idle. The bleed keeps the loop in regulation when neither the dummy nor the driver draws current. Note that during calibration the dummy and the replica (4.4 mA) load VDRV together, so the pass device is sized for 6.6 mA at ss.

## Loop stability

The loop was broken at the gate of the VDRV side of the pair in a copy of the cell (1 kH from VDRV, 1 F to the ac source) and the loop gain was read with `.ac` at each corner and load. The lowest phase margin is 53 degrees (ff, 6.6 mA), and the gain margin is at least 16 dB.

| Corner | Load | DC gain (dB) | Unity gain (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| tt | bleed only | 46.8 | 57 | 85 |
| tt | 2.25 mA | 51.6 | 586 | 65 |
| tt | 4.6 mA | 47.0 | 761 | 59 |
| tt | dummy + 4.4 mA | 38.6 | 790 | 58 |
| ss | bleed only | 27.2 | 5 | 92 |
| ss | 2.25 mA | 44.1 | 323 | 74 |
| ss | 4.6 mA | 36.7 | 376 | 72 |
| ss | dummy + 4.4 mA | 27.8 | 290 | 80 |
| ff | bleed only | 49.4 | 108 | 82 |
| ff | 2.25 mA | 52.9 | 756 | 64 |
| ff | 4.6 mA | 50.5 | 1034 | 56 |
| ff | dummy + 4.4 mA | 41.8 | 1167 | 53 |

The testbench step response agrees. At ff a 1.9 mA load step settles in about 1 ns with an overshoot of about 0.25 mV on a 1.9 mV move, and at ss the response has no overshoot.

## Testbench

`benches/regulator.sp` drives vref through 1 kohm and idle through 50 ohm with 15 ps edges. The driver is stood in for by 200 ohm switched by a bench NMOS (2.1 mA), and a second switched branch raises the load to 4.1 mA. The load steps from 2.2 to 4.1 mA at 30 ns. Idle is entered at 70 ns from the 4.1 mA load and left at 130 ns into it, so the dummy swap is the largest the driver can make. The idle of 60 ns is more than a hundred closed-loop time constants. Dc checks then apply 4.6 and 6.6 mA, open the reference, and tie it to vdd. `settle_ns` is the time after idle exit until VDRV stays within 2% of its value at 195 to 200 ns. `bias_ua` is the supply current of the regulator less the load current with the driver running, so it contains the bleed, the amplifier, the gate driver and its pull-up.

Run with `signoff sim signoff/mimet.toml regulator --corner tt` (and ss, ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| vdrv_mv (2.1 mA) | 451.6 | 447.6 | 457.8 |
| vref (mV) | 450.0 | 445.5 | 454.5 |
| vdrv_full_mv (4.1 mA) | 449.4 | 443.9 | 455.9 |
| vdrv_step_ripple_mv | 2.43 | 3.72 | 2.13 |
| vdrv_idle_max_mv | 451.5 | 447.9 | 457.4 |
| vdrv_exit_dev_mv | 1.98 | 4.00 | 1.29 |
| settle_ns | 0 | 0 | 0 |
| pass_headroom_mv (4.1 mA) | 250.6 | 221.1 | 279.1 |
| pass_gate_mv (4.1 mA) | 389 | 345 | 435 |
| vdrv_4m6_mv | 448.9 | 443.0 | 455.6 |
| vdrv_6m6_mv | 447.1 | 439.1 | 454.2 |
| pass_gate_6m6_mv | 340 | 269 | 397 |
| vdrv_open_vref_mv | 35.1 | 78.8 | 33.8 |
| vdrv_vref_vdd_mv | 696.3 | 660.9 | 732.2 |
| bias_ua | 203 | 177 | 238 |
| bias_uw | 142 | 118 | 175 |

VDRV never leaves the 2% band after idle exit, so `settle_ns` reads 0 and `vdrv_exit_dev_mv` gives the largest excursion instead. With the reference open, VDRV stays below 80 mV, well under the vdd/2 ready threshold, and with the reference at vdd it is above the 13·vdd/16 top of the ready window. That holds under the calibration load too, where the pass device is in dropout: at ss with 5.6 mA drawn, VDRV reads 560 mV (`vdrv_vref_vdd_cal_mv`) against a top of 540 mV. The top was 7·vdd/8 (582 mV at ss) until this case showed that a vref tied to vdd would pass it, so the top tap of the ready-check divider was moved from 7·vdd/16 to 13·vdd/32. Figures from `signoff sim signoff/mimet.toml regulator --corner ss` (schematic). At 6.6 mA and ss, with 0.23 V across the pass device, its gate still sits 0.27 V above vss, so the pass device has margin left.

## Crossed corners

Outside CI, `make crossed` runs the bench once at four crossed corners. Each keeps the process of a locked corner and moves supply, temperature or the passives to the other end of the specification's range. The columns below are ss at -5 C, ff at 0.665 V and 105 C, ss with resistors 15% and capacitors 10% low, and ff with both high by the same amounts. vref stays 1% low at the ss crossings and 1% high at the ff ones. The regulator passes when `settle_ns` is at most 10 ns, VDRV lies within 2% of vref at 2.1, 4.1, 4.6 and 6.6 mA, and VDRV falls outside the ready window with the reference open or at vdd. Figures are from the schematic at commits cd58b40 (the first two columns) and 0b4be5e, in which the cell is unchanged.

| Figure | ss, -5 C | ff, 0.665 V, 105 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| vref (mV) | 445.5 | 454.5 | 445.5 | 454.5 |
| vdrv_mv (2.1 mA) | 443.2 | 461.8 | 446.3 | 458.7 |
| vdrv_full_mv (4.1 mA) | 441.2 | 457.2 | 442.5 | 456.8 |
| vdrv_6m6_mv | 438.7 | 453.5 | 437.1 | 455.0 |
| vdrv_step_ripple_mv | 2.34 | 4.62 | 3.85 | 2.08 |
| vdrv_exit_dev_mv | 2.15 | 3.07 | 2.92 | 1.98 |
| settle_ns | 0 | 0 | 0 | 0 |
| pass_headroom_mv (4.1 mA) | 223.8 | 207.8 | 222.5 | 278.2 |
| pass_gate_6m6_mv | 269 | 340 | 270 | 397 |
| vdrv_open_vref_mv | 30.4 | 97.6 | 60.3 | 34.4 |
| vdrv_vref_vdd_mv | 656.4 | 661.9 | 658.6 | 733.1 |
| bias_uw | 118 | 155 | 146 | 140 |

The regulator passes at all four crossings. The fast devices at 105 C and 0.665 V are the closest case: VDRV sits 7.3 mV (1.6%) above vref at 2.1 mA, against 3.3 mV at the ff corner, and the load step moves it by 4.6 mV. Its cause was not traced. The lowest pass gate, 0.27 V above vss at 6.6 mA, is the same at ss cold as at the ss corner.
