# Driver sign-off bench

Bench `drv` (`python3 -m mimet.drv`, in `mimet/drv.py`) judges the trimmed driver with its real supply and pads. It first finds the codes as the product does. `mimet.codes.find_codes` characterises the chain model on transistor decks of the joined chain at the bench's own corner and wire scale (`mimet/chain.py`), and the logic then calibrates on that model in Icarus. The bench takes cmp_trim, pu_code and pd_code from that calibration and runs its decks on `sst_driver` with those codes. In every deck VDRV comes from the `regulator` cell with vref at 0.45·vref_scale V through 1 kohm, each pad is an `esd_pad`, and a 100-ohm bench resistor joins txp and txn. Data (dm, dmb, dp, dpb) come from bench sources through 50 ohm, and the codes, post bits and idle are static levels through 1 kohm.

| Deck | Analysis | Gives |
|---|---|---|
| `static_k0` | operating points with data 1 and data 0, each followed by `.ac` from 0.1 to 8 GHz in 100 MHz steps, then the transition level | legs, VDRV, return loss, transition level |
| `static_k1` .. `static_k14` | operating point at post setting k | repeated-bit level |
| `swing` | transient, 2 ps step, 34 bits (2.125 ns) | launched swing |

Each static deck includes the driver with its post slices folded into one instance for the post bits at 1 and one for those at 0 (`mimet/merge.py`), so that deck holds its own setting. The swing deck uses the fold of k = 0. Every deck runs with KLU and a 1 Tohm shunt on every node, because at ff every stepping method otherwise failed on a singular matrix at the predriver select nodes. Direct Newton iteration fails at every operating point of these decks, and the dynamic gmin stepping that follows starts from zero, so the decks skip it (`noopiter`) and give the same solution.

The decks, logs and tables are written to the bench's run folder, and the chain model and calibration to its `codes` subfolder. The bench exits non-zero when the calibration ends in FAIL, when a code lies outside 0 to 127, when a simulation reports an error, or when a figure cannot be read.

## Figures

| Figure | Definition |
|---|---|
| cmp_trim, pu_code, pd_code | codes found by the logic on the chain model |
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

The de-emphasis levels are operating points. At post setting k, half slices post0 to post(k-1) follow dp. The transition level has dp equal to dm, and the repeated-bit level has dp equal to the complement of dm. With dp equal to dm every half slice drives the same data at any setting, so the transition level is solved once, at k = 0, and serves every setting. At k = 0 the repeated-bit level is the data-1 point.

The swing pattern is two lead-in zeros and then four runs of eight equal bits at 16 Gb/s, with dp the inverted previous bit of dm. Each level is the mean differential pad voltage from 3.5 to 6.5 UI after its pad crossing, so it is clear of the edge and of the gate kick ahead of the next crossing. The swing is taken from the last high and the last low run. The transient steps at most 2 ps. On the swing decks of the CI sign-off run of commit ccb4532 (schematic), rerun at 2 ps by hand, the swing moved by 0.7 uV at most against the 1 ps step, at every corner and wire scale.

## Results

The figures are from the CI sign-off run of commit 8823cc7 (schematic), at the three corners, nominal and with every wire load doubled, as the bench printed them in its log. Each run used the codes that the logic found on the chain model of its own corner and wire scale. The CPU time is the one the shell's `times` gives at the end of the bench's log, and it includes the chain characterisation and the calibration.

| Figure | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled |
|---|---|---|---|---|---|---|
| cmp_trim, pu_code, pd_code | 64, 58, 57 | 64, 95, 87 | 64, 30, 31 | 64, 57, 56 | 64, 95, 87 | 64, 29, 30 |
| leg_min_ohm | 49.71 | 50.34 | 49.07 | 49.98 | 50.34 | 49.41 |
| leg_max_ohm | 49.73 | 51.10 | 49.13 | 50.00 | 51.10 | 49.48 |
| leg_pu_error_ohm | -0.27 | 0.34 | -0.87 | 0.00 | 0.34 | -0.52 |
| leg_pd_error_ohm | -0.29 | 1.10 | -0.93 | -0.02 | 1.10 | -0.59 |
| vdrv_v | 0.4514 | 0.4472 | 0.4577 | 0.4514 | 0.4472 | 0.4577 |
| return_loss_db | 10.15 | 10.10 | 10.05 | 9.98 | 9.87 | 9.72 |
| return_loss_freq_ghz | 8.0 | 8.0 | 8.0 | 8.0 | 8.0 | 8.0 |
| deemph_min_db | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| deemph_k12_db | 6.03 | 6.04 | 6.04 | 6.03 | 6.04 | 6.04 |
| deemph_max_db | 7.61 | 7.62 | 7.62 | 7.61 | 7.62 | 7.63 |
| deemph_step_db | 0.83 | 0.83 | 0.83 | 0.83 | 0.83 | 0.83 |
| swing_vppd | 0.4525 | 0.4436 | 0.4617 | 0.4511 | 0.4436 | 0.4601 |
| CPU time of the bench and its simulations | 27 s | 24 s | 30 s | 28 s | 34 s | 47 s |

Every figure lies within the limits of its rows. The return loss is lowest at 8 GHz in every run and the same in both data states to the digits printed. With every wire load doubled it falls by 0.17 dB at tt, 0.23 dB at ss and 0.34 dB at ff. The legs lie farthest from 50 ohm at ss, where the pull-down legs read 51.10 ohm, and at ff, where every leg reads below 49.2 ohm with nominal wires. With doubled wires the logic finds both codes one lower at tt and ff and the same codes at ss. The swing at ff is 2.0% above tt and the swing at ss 2.0% below it. The largest de-emphasis step is the one from k = 13 to k = 14 in every run.

## Running

Run with `signoff sim signoff/mimet.toml drv --corner tt` (and ss, ff). signoff also runs each corner with every wire load doubled, for the row `return_loss_wire2`. In the CI sign-off run of commit 8823cc7 a run took 24 to 47 CPU seconds, calibration included (see the table above), on a machine that ran every bench about twice as fast as that of the earlier CI runs below (README, run time).

In the CI sign-off run of commit ccb4532 the static and port decks solved 36 operating points a run in 16 decks, two of them inside the AC sweeps and each after a failed direct Newton iteration, and the swing was stepped at 1 ps. A run took 109 to 155 CPU seconds there, 735 s for the six. The bench now solves 19 operating points in 15 decks. The table below gives the CPU time of each run before and after that change. The later runs are those of commit d9db524, run one corner at a time with `signoff sim ... -j 1` (schematic) on a machine shared with other jobs, so their times carry about 10% of noise. The six took 396 s, 46% less than in CI. Every figure the bench prints is that of the CI run of ccb4532, except three de-emphasis figures at ff and two at ff with doubled wires, which read 0.0001 dB higher (deemph_k3_db, deemph_k7_db and deemph_k11_db at ff, deemph_k4_db and deemph_k9_db at ff with doubled wires). The transition level's txn there is 0.1133055 V, on the rounding edge of the six digits that the deck prints, and each setting's own solve of it had landed on one side or the other.

| Run | CI run of ccb4532 (s) | after the change (s) |
|---|---|---|
| tt | 121 | 49 |
| ss | 109 | 56 |
| ff | 132 | 68 |
| tt, wires doubled | 115 | 69 |
| ss, wires doubled | 112 | 65 |
| ff, wires doubled | 155 | 88 |

The option `--codes PU PD` skips the calibration and uses the given codes. It is meant for development only, prints a warning, and is never used by the signoff entry.
