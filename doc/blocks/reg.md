# Regulator and driver testbench

The `reg` testbench checks VDRV when the real regulator feeds the real driver. It leaves idle at full de-emphasis (k = 14), which gives the largest load step the driver can make, and reads how VDRV settles, how much it ripples under PRBS7, and how much current the driver draws on repeated bits. It is a command bench, `python3 -m mimet.reg`, and finds its own codes with `mimet.cal.find_codes` before the transient.

## Circuit

The deck includes the corner header, the emitted leaf cells and `cells/sst_driver.sp`. Every bench control enters through a resistor from a bench source.

| Element | Connection |
|---|---|
| `regulator` | vref from 0.45·vref_scale V through 1 kohm, idle shared with the driver |
| `vsense` | 0 V source from the regulator output to the driver's vdrv pin, reads the driver current |
| `sst_driver` | post0 to post13 at vdd (k = 14), pu and pd codes from the trim search |
| `esd_pad` | one on txp and one on txn |
| `rterm` | 100 ohm across txp and txn |
| data and idle | bench PWL sources through 50 ohm, 15 ps edges, 16 Gb/s |
| codes and post bits | static bench levels through 1 kohm |

The transient uses a 2 ps step ceiling and KLU, and the operating point goes straight to source stepping (`gminsteps=0`). Only v(vdrv) and the current in `vsense` are saved.

## Stimulus

The run starts from the operating point with idle high and dm low. Idle is held for 6 ns. With the dummy load on, the loop crosses over near 300 MHz at ss and higher at the other corners, so this is more than ten loop time constants. Idle then falls, and dm carries seven ones followed by PRBS7 (seed 0x7F) up to 12 ns after the exit. dp is the inverted previous bit of dm, so the first bit after the exit is a transition (2.2 mA) and the next six are repeated bits (about 4 mA). dmb and dpb are the complements.

## Figures

The final value is the mean of VDRV over the last 127 bits, one whole PRBS7 period, so it does not depend on where the pattern stops.

| Figure | Definition |
|---|---|
| `pu_code`, `pd_code` | codes found by the trim search |
| `settle_ns` | time from the idle edge until VDRV stays within 2% of the final value, interpolated between samples |
| `vdrv_idle_max_mv`, `vdrv_idle_min_mv` | VDRV extremes during idle |
| `vdrv_final_mv` | final value |
| `vdrv_ripple_mv` | peak to peak over the final window, or from the settling time if that is later |
| `vdrv_exit_dev_mv` | largest distance from the final value after the exit |
| `vdrv_peak_ma` | highest one-UI mean of the driver current over the six repeated bits |
| `vdrv_peak_instant_ma` | highest driver current over the seven equal bits, edges included |
| `vdrv_mean_ma` | mean driver current over the final window |

VDRV must be inside the band at the end of the run and for at least the last nanosecond. A waveform that does not meet this has not settled, and the bench exits non-zero instead of printing a settling time. The bench also exits non-zero when the trim search raises, when ngspice reports an error, and when the waveform file is missing, short or unreadable.

## Results

The figures are from the CI sign-off run of commit 69ecfa1 (`signoff run signoff/mimet.toml`), with the codes found by the trim search. At ss the trim search stops on its 8-code rule, so the bench does not run there.

| Figure | tt | ff | tt, wires doubled | ff, wires doubled |
|---|---|---|---|---|
| pu_code, pd_code | 43, 47 | 17, 18 | 43, 47 | 17, 17 |
| settle_ns | 0 | 0 | 0 | 0 |
| vdrv_idle_max_mv | 451.36 | 457.21 | 451.36 | 457.21 |
| vdrv_final_mv | 450.29 | 456.70 | 450.31 | 456.71 |
| vdrv_ripple_mv | 1.59 | 1.44 | 1.62 | 1.46 |
| vdrv_exit_dev_mv | 1.24 | 0.78 | 1.27 | 0.80 |
| vdrv_peak_ma | 3.95 | 4.03 | 3.95 | 4.02 |
| vdrv_peak_instant_ma | 4.99 | 5.29 | 4.85 | 5.22 |
| vdrv_mean_ma | 3.21 | 3.30 | 3.20 | 3.29 |

VDRV never leaves the 2% band after idle exit, so `settle_ns` reads 0 and `vdrv_exit_dev_mv` gives the margin. The dummy load draws a little less than the driver's mean current, so VDRV sits 1 mV higher in idle than under the pattern.

## Run time

A corner takes about 5 CPU minutes for the transient and about 4.5 minutes for the trim search. The time step is capped at 2 ps. With a 1 ps cap the tt transient did not end within 40 CPU minutes, as the design note on the tt stall records.

## Development option

`--codes PU PD` replaces the trim search by fixed codes and writes a warning to stderr. It is meant only for work on the bench outside signoff, and the signoff entry never passes it.
