# Mismatch testbench

The `mismatch` testbench runs the calibration of the product on 20 fixed samples of threshold mismatch and measures the driver that each sample's codes trim. It is a command bench, `python3 -m mimet.mismatch`, that signoff runs at tt. The kit has no statistical models, so the bench draws a threshold offset for every transistor itself and passes it through the BSIM-CMG instance parameter `delvtrand` (a positive value lowers an NMOS threshold).

For each seed the bench does what the product does. The chain model is characterised by `chain.characterize` on that seed's decks of the joined chain (regulator, replica with its switches and divider, rcal on its pad, StrongARM), over the part of the code range that the logic reads at tt (see Chain model below). The SystemVerilog logic then calibrates on that model in Icarus. If the calibration ends in DONE, the seed's own main driver (`sst_driver` with its own draws, its regulator and both pads, not the replica) is measured at the pu and pd codes the logic found.

## Draws

| Item | Value |
|---|---|
| threshold sigma | 15 mV on every transistor, whatever its size |
| seeds | 1 to 20 (`SEEDS` in `mimet/mismatch.py`) |
| generator | numpy `default_rng([seed, crc32(path)])`, one standard normal draw a transistor instance |
| corner | tt only |

A draw is keyed by the seed and the device's path inside its block, with the block named by its role in the product. The same physical device therefore has the same draw in every deck of a seed, whatever the deck calls its instance and in whatever order the deck lists it. Each path is drawn once a seed and its value reused by the later decks of that seed.

| Role | Instance in the chain decks | Instance in the driver deck |
|---|---|---|
| `regulator` | `xreg` | `xreg` |
| `replica` | `xrep` | |
| `comparator` | `xcmp`, and `xcmp0`, `xcmp1`, ... in the offset decks | |
| `rcal_pad` | `xpad` | |
| `driver` | | `xdrv` |
| `txp_pad`, `txn_pad` | | `xpadp`, `xpadn` |

Every copy of the StrongARM in an offset deck carries the comparator's draws, the same as `xcmp` in the chain decks, because the offset decks stand for the one comparator of the product.

## Netlist transformer

`mimet/mismatch_netlist.py` rewrites a deck in place before it runs. It reads the deck and the included files that define subcircuits (the emitted leaf cells and `cells/replica.sp` or `cells/sst_driver.sp`), and it leaves other includes, such as the corner header, as they are. Below each block instance it writes a unique copy of every subcircuit, named after the cell and the instance path (for example `sst_slice__replica_xup0_1`).

| Element | Rewritten as |
|---|---|
| instance with `mult=N` (slices, predrivers) | N instances with `mult=1`, the first under the original name and the others with `_1` to `_N-1` appended |
| transistor with `m=N` (calswitch switches, trim inverters and switches of the StrongARM) | one transistor, `m=N` kept |
| every transistor | `delvtrand` added, one draw a transistor line |
| resistors and capacitors | unchanged |

No multiplier folding is used (neither `mimet/merge.py`, the folded replica nor the folded driver), so every slice and predriver is its own instance with its own draws. A transistor line that a cell draws with `m=N` is one instance and gets one draw of the full 15 mV sigma, which overstates the spread of its N parallel devices by a factor of sqrt(N) and so errs on the pessimistic side. The first copy of an instance keeps the original name, so probes such as `v(xrep.xup0.mid)` and `v(xcmp.xp)` still work. The transformer refuses a top-level instance that matches no block, a role it does not know, a transistor outside every block, a multiplier it cannot resolve, a device that already carries `delvtrand`, an element that is neither a transistor, a passive nor an instance, and a missing include. A seed of None writes the same decks with every draw at 0 V, which is the nominal circuit.

`chain.Files` and `chain.characterize` take an optional `prepare` callable, and `drv.Bench` takes `driver` and `prepare`. All are None by default, so the chain model and the other benches are unchanged without mismatch.

## Chain model

The bench characterises only what the logic reads at tt. `chain.characterize` and `chain.kickback` take arguments for this, and their defaults keep the full characterisation that the `cal`, `lane`, `drv`, `reg`, `model` and `strobe` benches run.

| Item | Default | Mismatch bench |
|---|---|---|
| codes at which each leg is measured | 0, 32, 64, 96, 127 | 32, 64, 96 (`leg_codes`) |
| offset-trim input (dhi - dlo) and ready-check levels | three operating points of their own, one for each select mode | read at the centre pull-up point (`mode_points=False`) |
| end of a kickback deck | 250 ps after the second clock pulse starts | 110 ps after it (`kick_span`) |
| kickback operating point that fails with source stepping | transient operating point, then the deck again with gmin stepping | the deck again with gmin stepping at once (`transient_op=False`) |
| linear solver of the kickback decks | ngspice's default (Sparse 1.3) | KLU (`kick_klu`) |
| end of a comparator offset deck | 330 ps after the second clock pulse starts | 210 ps after it, and the deck again to 330 ps if a strobe has not resolved by then (`read_span`) |

Outside the codes measured the model holds each leg at its value at the end code. In the CI sign-off run of commit 9845ac0 the pull-up and pull-down codes of the 20 seeds lie between 55 and 61, so a decision that the logic takes below 32 or above 96 keeps the sign it has on the full model, and a seed whose trip fell outside 32 to 96 would fail its characterisation rather than calibrate on a wrong leg. The select gates pass no current, so the select modes route to the comparator nodes that already hold their levels at the centre pull-up point: dhi and dlo of the divider for the offset trim, div and the ready ladder's qlo and qhi (`xrep.xsw.qlo`, `xrep.xsw.qhi`) for the ready check. The clock edge lies 7.5 ps after the pulse starts. In the run of commit 8a8567c (see Results) the second decision window of every kickback deck closed 83.2 to 99.8 ps after its edge, so at 717.4 ps at the latest, and the deck ends at 720 ps. A deck whose window is still open at its end runs again to 250 ps.

The driver deck skips the Newton iteration from the start (`option noopiter`). Newton fails at both operating points of this deck, and the dynamic gmin stepping that follows starts from zero whether Newton ran or not.

The cuts above the row of the linear solver were checked on seed 12 in runs at commit 01ff9f7 (schematic). A kickback deck ended at 750 ps gave the same time points and levels, row for row, as the full deck up to that time, so the kickback is unchanged exactly. The offset-trim input read at the centre point differed from its own operating point by 0.3 nV (of 0.873 mV), the ready divider ratio by 5e-8 of itself, and the ladder levels by 23 nV and 171 nV, against ready margins of 46 and 62 mV. With codes 0 and 127 gone, code 32 became the first point of its deck and its nodes moved by up to 26 nV, except the pull-down pad and its slice node, which float in the pull-up points and moved by 60 uV where no figure reads them. The centre point, which gives the model's VDRV, was unchanged to the 11 digits printed. The driver deck printed the same levels to the 6 digits printed with 463 Newton iterations instead of 569.

An offset deck that ends early is read only up to its last point but one. ngspice shortens only the final step so that it lands on the stop time, so the points before it are those of the full deck, row for row. This was seen on the kickback deck of seed 1, which gave the same first 203 points ended at 700 ps as ended at 750 ps. A strobe has resolved when its regeneration nodes split by half of vdd, and its window and read level are reached before that, so every figure of a resolved strobe is the full deck's. A strobe that has not resolved 210 ps after the second pulse starts makes the deck run again to 330 ps, where a strobe still open is taken to sit on its trip as before. In the CI run of ccb4532 the last strobe resolved 179 ps after its edge. In the run of commit 8a8567c no offset deck ran again, and the last of the 523 strobes of the 20 seeds resolved 179.1 ps after its edge. The fine offset deck of seed 1 from that run, run again to 330 ps, gave the same first 435 rows to every digit written. The first 20-seed run of these decks (at commit 6642f26, whose change of the driver deck was then reverted) gave all 523 strobes the same window, read, decision and resolve time as the CI run of ccb4532, so the offset tables were the same to the last bit. That comparison could not be repeated, because the CI run's deck tables are no longer at hand.

KLU changes the kickback decks by more than rounding, because it changes which operating points converge with source stepping and which transients end in 'timestep too small' at 4 ps. In the run of commit 8a8567c the operating points of three decks (seed 3 pull-up swapped, seed 8 pull-up straight, seed 19 pull-down straight) failed with source stepping and were found with gmin stepping, and ten decks ran again at 2 ps, where the CI run of ccb4532 had eight. In the first run of these decks at commit 6642f26, against that CI run, the static difference of a deck moved by up to 5.4 uV and the second-strobe kickback by up to 6.5 uV (seed 18 pull-up swapped, whose operating point converged with source stepping to another point), and 69 of the 80 kickbacks moved by less than 0.02 uV. Both operating points of a deck pass the same convergence test, which allows steps of this size. By the chain models of that CI run, the decision nearest each trip of the logic's searches lay at least 8 uV from zero. Every trim, pull-up and pull-down code of the run of commit 8a8567c is that of the CI run of commit 9845ac0, seed by seed, and the spread of each code is that of the CI run of ccb4532.

## Measurement

The driver deck is that of bench `drv` (regulator with vref at 0.45·vref_scale V through 1 kohm, `esd_pad` on txp and txn, 100 ohm across them, data through 50 ohm, codes and post bits through 1 kohm), with de-emphasis off. It holds two operating points, data 1 and data 0. The legs are read as `drv.leg_ohms` reads them. The swing is the differential pad level with data 1 less that with data 0.

This static swing replaces the transient of bench `drv`, which reads settled levels 3.5 to 6.5 UI after each crossing. On the nominal circuit at tt with codes 58 and 57, the static deck on the drawn driver with no draws gave 0.45266 Vppd and `drv`'s transient on its folded driver 0.45246 Vppd, so the static swing reads 0.044% high. This was run as `python3 -m mimet.mismatch --swing-check 58 57` at commit 4aee77d on the design of that time (schematic). In the CI sign-off run of commit 9845ac0 the static swing of every sample lies within 0.5% of its driver's VDRV (-0.25% for seed 16 to +0.46% for seed 12), as it must for 50-ohm legs on a 100-ohm load. The transient was not run on a seed with mismatch.

The VDRV error of a seed is its VDRV at the pull-up setting where the chain model takes its VDRV (pu, pd and trim at 64, replica against rcal, idle dummy load on) less VDRV in the same deck with every draw at 0 V. The comparator offset before trim is the chain model's offset at trim code 64, positive towards `cal_out` = 1.

## Figures

A sample counts when its calibration ended in DONE and every driver figure was measured. A seed whose calibration ends in FAIL is a failed sample. It is counted in `failed_samples`, and the log names the seed and the cause, and it is never dropped or run again with other codes. A seed whose decks fail in ngspice, or whose chain characterisation raises, makes the bench exit non-zero after printing what the other seeds gave.

| Figure | Definition |
|---|---|
| `samples`, `failed_samples` | seeds whose calibration ended in DONE with every figure measured, and seeds whose calibration ended in FAIL |
| `leg_min_ohm`, `leg_max_ohm` | lowest and highest of the four legs (pull-up and pull-down of txp and txn) over the samples, with `leg_min_seed` and `leg_max_seed` |
| `leg_mean_ohm`, `leg_sigma_ohm`, `worst_leg_ohm`, `worst_leg_seed` | mean and sample sigma of every leg of every sample, and the leg farthest from 50 ohm |
| `swing_min_vppd` and its `_seed`, `swing_max_vppd`, `swing_mean_vppd`, `swing_sigma_vppd` | static swing with de-emphasis off |
| `cmp_offset_*_mv`, `cmp_offset_worst_mv` and its seed | comparator offset at trim 64 over every seed, the worst being the largest in magnitude |
| `cmp_trim_*`, `pu_code_*`, `pd_code_*` | codes found, with min, max, mean and sigma |
| `*_headroom_min` and its seed, `code_headroom_min` and its seed | distance of a code to the nearer of 0 and 127, lowest over the samples |
| `vdrv_nominal_mv`, `vdrv_error_*_mv`, `vdrv_error_worst_mv` and its seed | VDRV error at the calibration load |
| `seedN_...` | every figure of seed N, and `seedN_cause` for a failed sample |
| `cpu_s`, `wall_s`, `seedN_cpu_s`, `cpu_seed_max_s` | CPU seconds of the bench with every ngspice and Icarus run in it, wall time, and CPU seconds of each seed |

Spreads give min, max, mean and sample sigma, each end with its seed. The rows `mismatch_samples`, `leg_min_mismatch`, `leg_max_mismatch` and `swing_mismatch` judge `samples`, `leg_min_ohm`, `leg_max_ohm` and `swing_min_vppd`, and no other figure is judged.

## Running

Seeds run in four worker processes, each characterising its chain with two ngspice runs at a time, so the bench uses up to eight ngspice processes. The nominal VDRV deck runs in the same pool. Each seed works in its own subfolder of the run folder (`seed1` to `seed20`) and writes `result.json` there, which the bench reads back. A missing or garbled result fails the bench.

The options `--seeds N` (the first N seeds), `--workers N` and `--swing-check PU PD` are for development only. The first prints a warning, and none is used by the signoff entry.

## Results

The figures are from a run of commit 8a8567c (schematic), bench `mismatch` at tt with all 20 seeds, made with `signoff sim` on an 8-core machine shared with other work. It is not a CI run, so it gave no sign-off verdict, but it judged the four rows below as met. Apart from the CPU times, every figure in these tables is the same, to the digits given, as in the CI sign-off run of commit 9845ac0, and the spreads are those that the MIMET datasheet (section Mismatch) gives from the CI sign-off run of commit ccb4532. Every figure that the bench printed, apart from its CPU and wall times, is the same to its last digit as in a run of commit 0206e6a on the same machine.

| Row | Figure | Limit | Result | Seed |
|---|---|---|---|---|
| `mismatch_samples` | samples | at least 20 | 20, failed_samples 0 | |
| `leg_min_mismatch` | leg_min_ohm | at least 45 | 49.27 ohm | 12 |
| `leg_max_mismatch` | leg_max_ohm | at most 55 | 50.35 ohm | 16 |
| `swing_mismatch` | swing_min_vppd | at least 0.35 | 0.4267 Vppd | 13 |

| Figure | Min (seed) | Max (seed) | Mean | Sigma |
|---|---|---|---|---|
| comparator offset at trim 64 (mV) | -46.08 (10) | +25.20 (4) | -5.72 | 19.23 |
| cmp_trim | 49 (4) | 90 (10) | 67.20 | 11.01 |
| pu_code | 55 (2) | 61 (13) | 57.50 | 1.61 |
| pd_code | 55 (4) | 57 (1) | 56.15 | 0.75 |
| VDRV error (mV), nominal 449.00 mV | -25.27 (13) | +36.61 (11) | +1.02 | 15.36 |
| leg (ohm), 80 legs | 49.27 (12) | 50.35 (16) | 49.93 | 0.22 |
| swing (Vppd) | 0.4267 (13) | 0.4891 (11) | 0.4529 | 0.0158 |

The least headroom of any code to 0 or 127 is 37, for the comparator trim of seed 10 (code 90). The pull-up and pull-down codes keep at least 55.

| Seed | Offset (mV) | cmp_trim | pu | pd | VDRV error (mV) | Legs (ohm) | Swing (Vppd) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | -1.94 | 65 | 59 | 57 | -19.91 | 49.89 to 50.17 | 0.4312 | 102 |
| 2 | -22.97 | 77 | 55 | 56 | +15.58 | 49.89 to 50.16 | 0.4673 | 140 |
| 3 | +18.49 | 53 | 57 | 56 | +3.50 | 49.96 to 49.99 | 0.4550 | 128 |
| 4 | +25.20 | 49 | 58 | 55 | -5.22 | 49.91 to 50.34 | 0.4455 | 125 |
| 5 | -12.63 | 71 | 56 | 56 | +11.47 | 49.92 to 50.00 | 0.4633 | 113 |
| 6 | -35.81 | 85 | 56 | 56 | +2.06 | 49.95 to 50.24 | 0.4532 | 117 |
| 7 | +0.98 | 63 | 58 | 57 | -6.36 | 49.74 to 49.93 | 0.4458 | 114 |
| 8 | -6.69 | 68 | 57 | 56 | -4.26 | 50.03 to 50.15 | 0.4468 | 152 |
| 9 | +3.16 | 62 | 59 | 57 | -9.90 | 49.80 to 49.82 | 0.4420 | 154 |
| 10 | -46.08 | 90 | 56 | 56 | +12.45 | 49.91 to 49.98 | 0.4645 | 107 |
| 11 | +25.17 | 50 | 55 | 55 | +36.61 | 49.69 to 50.08 | 0.4891 | 183 |
| 12 | -2.57 | 65 | 60 | 57 | -4.56 | 49.27 to 49.76 | 0.4491 | 99 |
| 13 | -26.73 | 79 | 61 | 57 | -25.27 | 49.82 to 50.00 | 0.4267 | 96 |
| 14 | -12.39 | 71 | 58 | 56 | -1.77 | 49.83 to 50.02 | 0.4501 | 116 |
| 15 | -9.69 | 70 | 57 | 57 | +19.62 | 49.50 to 49.59 | 0.4735 | 147 |
| 16 | -7.78 | 69 | 58 | 56 | -15.79 | 50.16 to 50.35 | 0.4344 | 105 |
| 17 | +3.26 | 62 | 59 | 56 | -14.55 | 49.95 to 50.16 | 0.4366 | 141 |
| 18 | +19.56 | 53 | 57 | 55 | -0.31 | 49.99 to 50.29 | 0.4505 | 106 |
| 19 | -22.12 | 76 | 56 | 55 | +22.64 | 49.67 to 50.15 | 0.4751 | 117 |
| 20 | -2.84 | 66 | 58 | 57 | +4.39 | 49.61 to 49.71 | 0.4575 | 122 |

Every calibration ended in DONE. The trim takes out offsets from -46.08 to +25.20 mV with at least 37 codes left. After trim every leg of every driver lies within 0.73 ohm of 50 ohm, because each leg sums 48 slices with their own draws and the replica's codes carry over. The swing follows VDRV, so the seed with the lowest VDRV has the lowest swing (seed 13) and the seed with the highest has the highest (seed 11).

### CPU time

The CPU time of a run is that of the bench with every ngspice and Icarus run in it, from `times` at the end of the bench (`cpu_s` agrees with it to a second). The CI sign-off run of commit ccb4532 ran the bench beside the other benches. The runs of commits 0206e6a and 8a8567c ran it alone with `signoff sim`, on an 8-core machine that other work kept loaded beyond its cores, so their CPU times read high by an amount that varies from run to run.

| Run | Cuts in the code | CPU s | Wall s | CPU s of a seed |
|---|---|---|---|---|
| CI sign-off run of commit ccb4532 | those of commit 01ff9f7 | 3889 | 1360 | not at hand |
| run of commit 0206e6a | offset decks end at their last read, kickback decks on KLU and 30 ps shorter (commit 7874fbd) | 2469 | 853 | 89 to 165 |
| run of commit 8a8567c | each device path drawn once a seed | 2487 | 990 | 96 to 183 |

The cuts of commit 7874fbd took about 36% off the CPU time of the CI run. Drawing each path once saves about 0.5 CPU s a seed in the netlist transformer, less than the spread between the two runs on the same machine, and it writes every deck byte for byte as before. All 304 decks of the run of commit 8a8567c and every table that they wrote are the same as in the run of commit 0206e6a.

The decks of the run of commit 8a8567c took the following CPU time over the 20 seeds, by the `ngspice cpu time` at the end of each log.

| Deck | Runs | CPU (s) |
|---|---|---|
| kickback, 4 a seed | 80, of which 10 at 2 ps | 1070 |
| comparator offset, 1 to 7 StrongARMs a deck | 161 | 435 |
| driver, data 1 and data 0 | 20 | 321 |
| pull-up legs, 3 points | 21 | 231 |
| pull-down legs, 3 points | 21 | 175 |
| nominal VDRV | 1 | 2 |
| first attempts that failed, logic in Icarus, netlist transformer, the bench's Python | | 253 |

A seed with no failed attempt spent 3.1 to 3.9 CPU s outside ngspice, so the failed attempts took about 180 s. Most of that is the ten kickback decks that ended in 'timestep too small' at 4 ps. Such a deck stalls where it fails. The pull-down straight deck of seed 2, run again at 4 ps outside the bench, stopped at 179 ps after 3206 transient iterations and 24 CPU s, while the pull-up straight deck of seed 1, which runs to its end at 720 ps, took 615 transient iterations and 12 CPU s.

No further cut was found that leaves the figures as they are. The kickback and offset decks run at their largest step (4 ps and 2 ps) over nearly their whole span, so their cost is the device count times a fixed number of points, and the first strobe, the reset and the second strobe up to its read all set the figures. The operating point took 99 of the 714 iterations of that deck of seed 1. The coarse offset search reads no resolve time, and its last read came 144 ps after the edge, so a coarse deck could end about 50 ps sooner, which by the points left out would save about 1% of the bench. The driver deck cannot leave gmin stepping without moving its levels, as the source stepping of commit 6642f26 did. A failing deck could be made to give up sooner only by a change of ngspice's step or iteration limits, which could also change which decks fail.

The cuts of the chain model and the driver deck (see Chain model) were made at commit 01ff9f7. Seed 12 was profiled before and after them at that commit, with each ngspice run's CPU time taken from the operating system while the machine was shared (schematic).

| Deck | Before | CPU (s) | After | CPU (s) |
|---|---|---|---|---|
| comparator offset, 6 decks of 1 to 7 StrongARMs | 495 time points each | 23.1 | unchanged | 24.7 |
| pull-up legs and select modes | 8 operating points, 723 iterations | 23.5 | 3 points, 279 iterations | 9.2 |
| pull-down legs | 5 operating points, 416 iterations | 12.1 | 3 points, 251 iterations | 8.0 |
| kickback, 4 decks | 244 time points and 814 iterations each | 79.6 | 216 points and 730 iterations each | 80.9 |
| driver, data 1 and data 0 | 569 iterations | 33.1 | 463 iterations | 26.4 |
| logic in Icarus, netlist transformer | | 4.5 | | 4.4 |
| seed | | 175.9 | | 153.6 |

The kickback decks dominate, and their CPU time varied by about 10% from run to run on the shared machine. The DC decks of the chain keep the StrongARM, because leaving it out saved no measurable time when it was tried on seed 1 at commit 46b9326.

The limit of 70 minutes is more than twice the wall time of the CI run of ccb4532. `signoff run` runs the benches side by side, so the wall time depends on what runs beside the bench.
