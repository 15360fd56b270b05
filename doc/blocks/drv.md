# Driver sign-off bench

Bench `drv` (`python3 -m mimet.drv`, in `mimet/drv.py`) judges the trimmed driver with its real supply and pads. It first finds the codes as the calibration does, with `mimet.cal.find_codes` on the replica chain and comparator in transistors, and then runs four decks on `sst_driver` with those codes. In every deck VDRV comes from the `regulator` cell with vref at 0.45·vref_scale V through 1 kohm, each pad is an `esd_pad`, and a 100-ohm bench resistor joins txp and txn. Data (dm, dmb, dp, dpb) come from bench sources through 50 ohm, and the codes, post bits and idle are static levels through 1 kohm.

| Deck | Analysis | Gives |
|---|---|---|
| `settle` | operating point, data 1 | node voltages, used as `.nodeset` by the later decks |
| `static` | 32 operating points | legs, de-emphasis levels |
| `port` | `.ac` from 0.1 to 8 GHz in 100 MHz steps, data 1 and data 0 | return loss |
| `swing` | transient, 1 ps step, 2.1 ns | launched swing |

The decks, logs and tables are written to the run folder (`$SIGNOFF_DIR`), and the trim search to its `cal` subfolder. The bench exits non-zero when the trim search fails, when a simulation reports an error, or when a figure cannot be read.

## Figures

| Figure | Definition |
|---|---|
| pu_code, pd_code, cmp_trim | codes found by the trim search |
| leg_pu_p_ohm, leg_pd_p_ohm, leg_pu_n_ohm, leg_pd_n_ohm | each leg's voltage over the load current, at the data-1 and data-0 operating points |
| leg_min_ohm, leg_max_ohm | lowest and highest of the four legs |
| leg_pu_error_ohm, leg_pd_error_ohm | the pull-up or pull-down leg farther from 50 ohm, less 50 ohm |
| vdrv_v | VDRV at the data-1 operating point |
| return_loss_data1_db, return_loss_data0_db | worst differential return loss over frequency in each data state |
| return_loss_db, return_loss_freq_ghz | worst of both, and the frequency where it occurs |
| deemph_k0_db .. deemph_k14_db | 20·log10 of the transition level over the repeated-bit level at post setting k |
| deemph_min_db, deemph_max_db | k = 0 and k = 14 |
| deemph_step_db | largest step between adjacent settings |
| swing_vppd | settled high less settled low level at the pads, de-emphasis off |

The legs are read with de-emphasis off, where every half slice of a side follows dm. With data 1 the pull-up of txp and the pull-down of txn carry the load current, and with data 0 the other two legs do. The load current stands for the leg current, because the ESD clamps take only about a microamp at 105 C, whereas the driver's vss current also carries the leakage of the off legs and of the predrivers.

The return loss is read with the driver static and a unit ac current driven into txp and out of txn. The bench resistor is the termination of the 100-ohm port, so the impedance behind the pads is the port impedance with that resistor taken out in parallel. The return loss follows from that impedance against 100 ohm. The excitation is purely differential, so mode conversion between the unequal txp and txn states is not included.

The de-emphasis levels are operating points. At post setting k, half slices post0 to post(k-1) follow dp. The transition level has dp equal to dm, and the repeated-bit level has dp equal to the complement of dm.

The swing pattern is two lead-in zeros and then four runs of eight equal bits at 16 Gb/s, with dp the inverted previous bit of dm. Each level is the mean differential pad voltage from 3.5 to 6.5 UI after its pad crossing, so it is clear of the edge and of the gate kick ahead of the next crossing. The swing is taken from the last high and the last low run.

## Results

The tt and ff columns were printed by `signoff sim signoff/mimet.toml drv --corner tt` (and ff) with the codes found by the trim search. At ss the trim search failed (see `drv_trim_search.md`), so the ss column comes from a run outside signoff with the ss header and codes forced to 108 and 107 (the codes nearest 50 ohm from the slice bench), on the cells as they stood about 50 minutes earlier. It is not a sign-off result.

| Figure | tt | ss (forced codes) | ff |
|---|---|---|---|
| pu_code, pd_code | 43, 47 | 108, 107 | 17, 18 |
| leg_min_ohm | 49.80 | 49.99 | 49.19 |
| leg_max_ohm | 49.87 | 50.09 | 49.38 |
| leg_pd_error_ohm | -0.20 | 0.09 | -0.81 |
| vdrv_v | 0.451 | 0.447 | 0.458 |
| return_loss_db (at 8 GHz) | 10.16 | 10.11 | 10.13 |
| return_loss_db, wire_scale 2 | 9.73 | not run | 9.68 |
| deemph_min_db | 0.000 | 0.000 | 0.000 |
| deemph_k12_db | 5.81 | 5.87 | 5.78 |
| deemph_max_db | 7.37 | 7.44 | 7.34 |
| deemph_step_db (k = 13 to 14) | 0.82 | 0.82 | 0.82 |
| swing_vppd | 0.452 | 0.447 | 0.461 |

The return loss is lowest at 8 GHz at every corner and is the same in both data states within 0.001 dB. At 100 MHz the impedance behind the pads is about 104 ohm at tt, because the small-signal resistance of a leg lies above its large-signal value of 50 ohm. With every wire load doubled the return loss falls by about 0.45 dB. The swing at ff is 1.9% above tt.

## Running

Run with `signoff sim signoff/mimet.toml drv --corner tt` (and ss, ff). signoff also runs the corner with every wire load doubled for the return-loss row, in parallel. A corner takes about 11.5 minutes of wall time and 22 minutes of CPU time for both runs. Of one run, the trim search takes about 6 to 7 minutes, the static deck 3 minutes, the ac deck 20 s and the transient 75 s.

The option `--codes PU PD` skips the trim search and uses the given codes. It is meant for development only, prints a warning, and is never used by the signoff entry.
