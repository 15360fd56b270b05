# Regulator and driver testbench

The `reg` testbench checks VDRV when the real regulator feeds the real driver. It leaves idle at full de-emphasis (k = 14), which gives the largest load step the driver can make, and reads how VDRV settles, how much it ripples under PRBS7, and how much current the driver draws on repeated bits. It is a command bench, `python3 -m mimet.reg`. Before the transient it finds its own codes as the product does. `mimet.codes.find_codes` characterises the chain model on transistor decks of the joined chain at the bench's corner and wire scale, and the logic calibrates on that model in Icarus.

## Circuit

The deck includes the corner header, the emitted leaf cells and `cells/sst_driver.sp`. Every bench control enters through a resistor from a bench source.

| Element | Connection |
|---|---|
| `regulator` | vref from 0.45·vref_scale V through 1 kohm, idle shared with the driver |
| `vsense` | 0 V source from the regulator output to the driver's vdrv pin, reads the driver current |
| `sst_driver` | post0 to post13 at vdd (k = 14), so the 14 post slices of a side are folded into one instance, pu and pd codes from the calibration |
| `esd_pad` | one on txp and one on txn |
| `rterm` | 100 ohm across txp and txn |
| data and idle | bench PWL sources through 50 ohm, 15 ps edges, 16 Gb/s |
| codes and post bits | static bench levels through 1 kohm |

The transient uses a 2 ps step ceiling and KLU, and the operating point goes straight to source stepping (`gminsteps=0`). Every node has a 1 Tohm shunt to ground. Without shunts the operating point fails at tt and ff, and at ff with doubled wires it converges 3 uV below VDRV's idle level and the transient takes two and a half times as long (see Run time). If the shunted deck's operating point fails, the deck is run without shunts, then with 10 Gohm and then with 1 Gohm shunts, because a shunt can also lose an operating point that settles without one (design note on the lane, edge and reg decks that lost their operating point again). Only v(vdrv) and the current in `vsense` are saved.

## Stimulus

The run starts from the operating point with idle high and dm low. Idle is held for 3 ns. With the dummy load on, the loop crosses over near 300 MHz at ss and higher at the other corners, so this is more than five loop time constants. With the shunts the operating point starts VDRV within 0.01 uV of its level at the end of idle. The unshunted operating point at ff with doubled wires started 3.0 uV low and was within 0.02 uV of that level 1 ns later and within 0.002 uV 1.5 ns later. Idle then falls, and dm carries seven ones followed by PRBS7 (seed 0x7F) up to 12 ns after the exit. dp is the inverted previous bit of dm, so the first bit after the exit is a transition and the next six are repeated bits, which draw the most current. dmb and dpb are the complements.

## Figures

The final value is the mean of VDRV over the last 127 bits, one whole PRBS7 period, so it does not depend on where the pattern stops.

| Figure | Definition |
|---|---|
| `pu_code`, `pd_code` | codes found by the logic on the chain model |
| `settle_ns` | time from the idle edge until VDRV stays within 2% of the final value, interpolated between samples |
| `vdrv_idle_max_mv`, `vdrv_idle_min_mv` | VDRV extremes during idle |
| `vdrv_final_mv` | final value |
| `vdrv_ripple_mv` | peak to peak over the final window, or from the settling time if that is later |
| `vdrv_exit_dev_mv` | largest distance from the final value after the exit |
| `vdrv_peak_ma` | highest one-UI mean of the driver current over the six repeated bits |
| `vdrv_peak_instant_ma` | highest driver current over the seven equal bits, edges included |
| `vdrv_mean_ma` | mean driver current over the final window |

VDRV must be inside the band at the end of the run and for at least the last nanosecond. A waveform that does not meet this has not settled, and the bench exits non-zero instead of printing a settling time. The bench also exits non-zero when the calibration ends in FAIL, when ngspice reports an error, and when the waveform file is missing, short or unreadable.

## Results

The figures are from the CI sign-off run of commit 8823cc7 (schematic), at the three corners, nominal and with every wire load doubled. Each run used the codes that the logic found on the chain model of its own corner and wire scale. The CPU time is the one the shell's `times` gives for the bench and its simulations.

| Figure | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled |
|---|---|---|---|---|---|---|
| pu_code, pd_code | 58, 57 | 95, 87 | 30, 31 | 57, 56 | 95, 87 | 29, 30 |
| settle_ns | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| vdrv_idle_max_mv | 451.36 | 447.92 | 457.21 | 451.36 | 447.92 | 457.21 |
| vdrv_idle_min_mv | 451.36 | 447.92 | 457.21 | 451.36 | 447.92 | 457.21 |
| vdrv_final_mv | 449.69 | 444.44 | 456.16 | 449.66 | 444.29 | 456.12 |
| vdrv_ripple_mv | 0.76 | 0.76 | 0.80 | 0.69 | 0.65 | 0.70 |
| vdrv_exit_dev_mv | 1.81 | 3.63 | 1.19 | 1.88 | 3.82 | 1.26 |
| vdrv_peak_ma | 4.09 | 3.99 | 4.25 | 4.07 | 3.99 | 4.22 |
| vdrv_peak_instant_ma | 10.99 | 5.86 | 13.91 | 10.97 | 5.28 | 14.14 |
| vdrv_mean_ma | 3.79 | 3.67 | 3.93 | 3.83 | 3.76 | 3.98 |
| CPU time of the bench and its simulations | 39 s | 36 s | 43 s | 49 s | 46 s | 46 s |

In the earlier CI run of commit 9845ac0, stopped before its end, the bench failed at tt and ff with nominal wires, because ngspice found no operating point for the transient ("trouble with node vref"). The deck then gained the fallback of node shunts of falling resistance when its operating point fails (design note on the operating points at ff), and every run above passed.

In the four runs that ended, VDRV never leaves the 2% band after idle exit, so `settle_ns` reads 0 and `vdrv_exit_dev_mv` gives the margin. The dummy load draws less than the driver's mean current, so VDRV sits higher in idle than under the pattern, by 3.5 mV at ss and by 1.7 and 1.1 mV at tt and ff with doubled wires. The instantaneous peak of the driver current at the exit is 11.0 and 14.1 mA at tt and ff with doubled wires, against 5.3 and 5.9 mA at ss, while the one-UI means stay near 4 mA.

## Run time

The time step is capped at 2 ps. With a 1 ps cap the tt transient did not end within 40 CPU minutes, as the design note on the tt stall records. In the CI sign-off run of commit ccb4532 a run took 111 to 250 CPU s, calibration included. The calibration takes 23 to 37 s of each run below.

The node shunts and the shorter idle were measured by `signoff sim signoff/mimet.toml reg --corner CORNER --at wire_scale=SCALE -j 1` at all six runs, on the schematic. The old code is commit ae9a3fe, run on the same machine just before, which other work shared. The CPU time is that of the shell's `times` for the bench and its simulations, and on this shared machine the same deck can differ by 15% or more between runs. The CI run of commit ccb4532 is given for reference.

| Run | CI run of ccb4532 (s) | ae9a3fe (s) | shunts and 3 ns idle (s) | operating point at ae9a3fe |
|---|---|---|---|---|
| tt | 140 | 87.4 | 70.8 | failed, then 1 Tohm |
| ss | 127 | 80.4 | 59.0 | unshunted |
| ff | 150 | 89.1 | 94.8 | failed, then 1 Tohm |
| tt, wire_scale 2 | 133 | 78.8 | 74.2 | unshunted |
| ss, wire_scale 2 | 111 | 95.6 | 79.8 | unshunted |
| ff, wire_scale 2 | 250 | 206.1 | 99.7 | unshunted |
| all six | 911 | 637.4 | 478.3 | |

The shunts save most at ff with doubled wires. Its unshunted operating point converged 3.0 uV below VDRV's idle level, and its transient took 173.6 CPU s for 10621 time points in the bench run and 132.1 s run alone. With 1 Tohm shunts and 6 ns of idle the same deck took 50.3 s for 9798 points, and with the shunts and 3 ns of idle 44.4 s for 8298 points, both run alone. At tt with doubled wires, where the unshunted point converged as well, the shunts cost nothing (55.5 s without and 55.7 s with them, run alone one after the other). At tt and ff the failed unshunted attempt, 3 s, is no longer made. The 3 ns of idle cut from every run took 7 s of the ff deck (16.4 s to 6 ns against 9.3 s to 3 ns, run alone). The ff run with nominal wires read 5.7 s more than before, within the spread of this machine.

Where the operating point already had 1 Tohm shunts (tt and ff), every figure is the same to its printed digits. Where it had none, the shunts move a few figures by one to four units in the fourth decimal at ss, at ss with doubled wires and at tt with doubled wires, and the idle figures at ff with doubled wires, while the shorter idle moves none. The same deck with 6 ns of idle and the shunts, run alone, printed exactly the figures of the new bench in each of these four runs.

| Run | Figure | ae9a3fe | shunts and 3 ns idle |
|---|---|---|---|
| ss | vdrv_idle_min_mv | 447.9152 | 447.9153 |
| ss | vdrv_final_mv | 444.4397 | 444.4396 |
| ss | vdrv_peak_instant_ma | 5.8622 | 5.8624 |
| tt, wire_scale 2 | vdrv_peak_ma | 4.0667 | 4.0668 |
| ss, wire_scale 2 | vdrv_idle_min_mv | 447.9152 | 447.9153 |
| ss, wire_scale 2 | vdrv_exit_dev_mv | 3.8155 | 3.8156 |
| ss, wire_scale 2 | vdrv_peak_instant_ma | 5.2836 | 5.2840 |
| ff, wire_scale 2 | vdrv_idle_max_mv | 457.2115 | 457.2112 |
| ff, wire_scale 2 | vdrv_idle_min_mv | 457.2082 | 457.2112 |

At ff with doubled wires the idle figures now read VDRV's idle level. Before, the minimum was the unshunted starting point, 3.0 uV low, and the maximum an overshoot of 0.3 uV while VDRV settled from it. Every other figure of every run, and the codes, are unchanged.

## Development option

`--codes PU PD` replaces the calibration by fixed codes and writes a warning to stderr. It is meant only for work on the bench outside signoff, and the signoff entry never passes it.
