# Serializer phase testbench

The quarter-rate mux launches each bit on one of four clock phases, so any skew between the phase paths (the clock buffers, the mux flops and the selects) and any difference between the two sides of the predrivers makes the four UIs unequal. The `serializer` testbench measures the width of each of the four UIs at the driver's gate inputs over 20 fixed seeds of threshold mismatch and once with no draws. It is a command bench, `python3 -m mimet.serializer`, which `make serializer` runs under `signoff sim` at tt. Besides its figures it writes `phase_offsets.json`, the worst seed's phase errors less those of the run with no draws, and the make target copies that file into the link model's package, where bench `model` at ss reads it as fixed offsets of the four phases (row `model_eye_width_mismatch`). The file carries a SHA-256 digest of what the errors depend on (the serializer's cells, `tx_slice`, `sst_driver`, the bench sources and this bench), and the model refuses the file once any of them changes, so a stale file fails that row rather than pass it. The bench costs about 2600 CPU s, so no row names it and a full `signoff run` leaves it out, as the specification lets longer sweeps run as make targets with recorded results.

## Deck

The deck holds the blocks of `tx_slice` from the clock pins to the driver's gates, with the rest of the slice as its load. The instances, nets and wire loads are read from `cells/tx_slice.sp` and `cells/sst_driver.sp` when the deck is written, so the deck follows the cells.

| Part | Instance | Draws |
|---|---|---|
| `clkbuf` | `xclk` | role `clock`, one per transistor |
| `retimer8to4` | `xret` | role `retimer`, one per transistor |
| `mux4to1` (flops and `qsel`) | `xmux` | role `mux`, one per transistor |
| the driver's 96 predrivers (34 main and 14 post a side, each its own copy) | `xpre` (`driver_gates`) | role `predriver`, one per transistor |
| the driver's slices and code buffer, with their multipliers | `xlegs` (`driver_legs`) | none |
| `esd_pad` on txp and txn, 100 ohm across them | `xpadp`, `xpadn` | none |
| `regulator`, `replica` (folded), `strongarm` | `xreg`, `xrep`, `xcmp` | none |

The driver is split at its gate nets into two cells. `driver_gates` holds every predriver line of `sst_driver` and the wire loads of the gate nets, and `driver_legs` holds the slices, the code buffer and the code line loads. The drawn part of the deck goes through the mismatch transformer (`transform` in `mimet/mismatch_netlist.py`) with the roles above, which gives every instance of a `mult` its own copy and every transistor its own draw. The undrawn part is appended after the transform, so the slices keep their multipliers and cost one instance each. The draws use the same generator and sigma (15 mV) as the `mismatch` testbench, keyed by seed and device path. Every clock and serializer net carries the wire loads that `tx_slice` gives it.

Every input is driven as in the lane. The four ck4 phases, ck2 and ck2b come from bench clocks through 50 ohm with 15 ps edges, with ck2 rising 143.5 ps after ck4_0, and d[7:0] from sources through 50 ohm that would change 60 ps after each ck2 rising edge. The codes, post bits and controls are held through 1 kohm, vref is 0.45 V·vref_scale and rcal is 50 ohm·rcal_scale. Idle, cal_en and every post bit are 0, so all 48 predrivers of a side follow dm (or dmb) and the comparator is not clocked. The pull-up and pull-down codes are fixed at 58, the tt trip, because the codes set only the pad swing and no figure of this bench reads it.

The d words are 10101010 in serial order, so the stream toggles every UI. A stream that toggles every UI repeats every two bits, so every word is the same, each of the four retimer outputs is constant, and the mux flops hold their outputs. The UI edges are therefore set by the clock paths, the selects and the predrivers, and the retimer and flop draws reach them only through the loads those blocks put on the clocks.

The transient runs to 2.74 ns. One ck2 cycle from the first gate edge of phase 0 lets the circuit leave the operating point, four ck2 cycles are measured, and 60 ps follow the last measured gate edge for the pads. The time step ceiling is 4 ps. Seed 1 and the deck with no draws were run at 4, 2 and 1 ps on the deck of commit d4e109e, which differs only in running 120 ps longer, and read over the present window. Against 1 ps, the 4 ps ceiling moved a UI by 0.11 ps at most (0.05 ps at 2 ps), the seed's phase errors less nominal by 0.03 ps, and a pad UI by 0.04 ps, at 41% of the CPU time. The options are those of the lane (KLU, no gmin stepping, 1 Tohm node shunts).

## Measurement

The gate signal is v(gupm) - v(gunm), the pull-up gates of the main slices of txp and txn, and its edges are its zero crossings (where the two sides pass each other, near vdd/2), found by linear interpolation. Each edge is numbered by the UI slot n of the grid t = 100 ps + 80 ps + n·62.5 ps that it lies nearest, where 100 ps is the start of the first ck4_0 edge at the bench pins and 80 ps the delay from a bench phase to the gate edge it launches (79.7 ps at tt with no draws). Slot n belongs to mux phase n mod 4. This was checked on the deck with no draws at a 2 ps ceiling, with the buffered ck0 and the mux output dm probed: ck0 rises at the mux 20.7 ps after its bench edge starts, dm follows 37.4 ps later and the gates 21.6 ps after dm.

The UI of phase k runs from the edge of phase k to the edge of phase k+1, averaged over eight ck4 periods (four ck2 cycles) from the gate edge that the third ck4_0 edge launches, at about 680 ps. The timing error of phase k is its edge's offset from the grid, averaged over the same periods, less the mean of the four, so the four errors sum to zero and the UI of phase k is 62.5 ps plus the error of phase k+1 less that of phase k.

The pad signal is v(txp) - v(txn), crossed at zero in the same way. Each pad edge is paired with the gate edge it follows, which it must follow within half a UI, and the pad UIs are taken between the paired edges.

A run whose operating point fails is run again with node shunts of 10 Gohm and then 1 Gohm, as the lane is. A run fails, and the bench exits non-zero with the reason on stderr, when ngspice reports an error or ends without its end marker, when its table is missing, short or holds a word that is not a number, when an edge lies more than a quarter UI off the grid, when a slot between two edges has no edge (a missing crossing, or a pattern that does not toggle every UI), when two successive edges run the same way, when fewer edges than the eight periods need follow the settling cycle, or when a pad edge does not follow its gate edge within half a UI. Every seed must give its figures. None is dropped.

## Figures

| Figure | Definition |
|---|---|
| `nominal_ui0_ps` .. `nominal_ui3_ps` | UI of each phase at the gates, no draws |
| `nominal_pad_ui0_ps` .. `nominal_pad_ui3_ps` | the same at the pads |
| `seedN_ui0_ps` .. `seedN_ui3_ps` | UI of each phase at the gates, seed N (1 to 20) |
| `seedN_pad_ui0_ps` .. `seedN_pad_ui3_ps` | the same at the pads |
| `ui_min_ps`, `ui_min_seed` | shortest UI over every seed and phase, and its seed (the lower seed on a tie) |
| `ui_max_ps`, `ui_max_seed` | longest UI over every seed and phase, and its seed |
| `worst_seed` | seed whose largest deviation of a UI from 62.5 ps is largest (the lower seed on a tie) |
| `worst_offset0_ps` .. `worst_offset3_ps` | timing error of each phase of the worst seed less that of the nominal run, positive late |
| `spread_ps` | sample standard deviation of the 80 UIs of the seeds |
| `pad_gate_difference_max_ps` | largest difference between a pad UI and its gate UI over the nominal run and every seed |
| `devices_drawn` | transistors in the drawn blocks |
| `cpu_run_max_s` | CPU time of the slowest ngspice run |
| `cpu_s`, `wall_s` | CPU time of the bench and every simulator it ran, and its wall time |

## Results

`make serializer` at commit 631d65c, on the selector with its hold stage (bench `serializer`, corner tt, schematic, eight runs at a time), wrote the file that the link model reads: worst seed 8, with phase errors less those of the run with no draws of -0.370, +1.353, -1.358 and +0.376 ps. Its shortest UI was 59.79 ps (seed 8) and its longest 64.47 ps (seed 1), the spread of the 80 UIs 1.077 ps, the largest gap between a pad UI and its gate UI 0.61 ps, and the bench took 2862 CPU s and 463 s of wall time.

The table below is from the earlier selector of commit 33c7105 and shows each seed.

The figures below were printed by `signoff sim signoff/mimet.toml serializer --corner tt` at commit 33c7105 (bench `serializer`, corner tt, schematic), with the bench's command given `--workers 2`, which changes how many runs go at a time and nothing else. Every run passed. Seed 5 needed the 10 Gohm node shunts for its operating point. UIs are in ps at the gates, with the pad UIs beside them.

| Run | UI 0 | UI 1 | UI 2 | UI 3 | pad UI 0 | pad UI 1 | pad UI 2 | pad UI 3 |
|---|---|---|---|---|---|---|---|---|
| no draws | 62.55 | 62.51 | 62.47 | 62.49 | 62.53 | 62.48 | 62.51 | 62.51 |
| seed 1 | 60.77 | 64.46 | 60.77 | 63.99 | 61.30 | 64.12 | 60.98 | 63.59 |
| seed 2 | 61.61 | 64.13 | 60.39 | 63.87 | 61.47 | 64.28 | 60.22 | 64.06 |
| seed 3 | 61.68 | 62.31 | 62.73 | 63.27 | 61.75 | 62.47 | 62.47 | 63.32 |
| seed 4 | 62.86 | 60.89 | 63.79 | 62.45 | 62.93 | 60.98 | 63.70 | 62.38 |
| seed 5 | 62.18 | 63.43 | 61.49 | 62.92 | 62.48 | 63.27 | 61.88 | 62.38 |
| seed 6 | 63.14 | 61.78 | 63.86 | 61.22 | 63.25 | 61.53 | 63.80 | 61.41 |
| seed 7 | 64.13 | 61.08 | 62.66 | 62.12 | 64.10 | 61.06 | 62.61 | 62.22 |
| seed 8 | 64.27 | 59.79 | 64.23 | 61.72 | 64.24 | 59.88 | 64.15 | 61.74 |
| seed 9 | 61.20 | 62.98 | 61.62 | 64.17 | 61.18 | 63.09 | 61.67 | 64.05 |
| seed 10 | 60.95 | 63.85 | 61.53 | 63.67 | 60.90 | 63.97 | 61.33 | 63.81 |
| seed 11 | 61.81 | 61.91 | 64.21 | 62.09 | 62.09 | 61.89 | 64.37 | 61.67 |
| seed 12 | 62.93 | 62.75 | 62.73 | 61.57 | 62.77 | 62.90 | 62.84 | 61.49 |
| seed 13 | 62.68 | 62.48 | 63.03 | 61.79 | 62.71 | 62.32 | 63.28 | 61.69 |
| seed 14 | 62.96 | 61.60 | 64.19 | 61.26 | 62.89 | 61.75 | 64.03 | 61.35 |
| seed 15 | 62.96 | 62.42 | 62.11 | 62.54 | 62.74 | 62.62 | 62.13 | 62.54 |
| seed 16 | 62.57 | 62.56 | 63.19 | 61.68 | 62.63 | 62.45 | 63.28 | 61.63 |
| seed 17 | 62.39 | 63.27 | 62.23 | 62.13 | 61.88 | 63.68 | 61.78 | 62.67 |
| seed 18 | 61.16 | 62.24 | 62.17 | 64.42 | 61.22 | 62.24 | 62.16 | 64.36 |
| seed 19 | 64.27 | 62.01 | 62.96 | 60.77 | 63.73 | 62.18 | 62.77 | 61.34 |
| seed 20 | 62.94 | 61.70 | 63.25 | 62.13 | 62.98 | 61.51 | 63.57 | 61.96 |

| Figure | Value |
|---|---|
| `ui_min_ps`, `ui_min_seed` | 59.79 ps, seed 8 |
| `ui_max_ps`, `ui_max_seed` | 64.46 ps, seed 1 |
| `worst_seed` | 8 |
| `worst_offset0_ps` .. `worst_offset3_ps` | -0.372, 1.349, -1.369, 0.392 ps |
| `spread_ps` | 1.082 ps |
| `pad_gate_difference_max_ps` | 0.570 ps |
| `devices_drawn` | 2726 |

With no draws the four UIs lie within 0.05 ps of 62.5 ps, which is the 4 ps step's own error (0.005 ps at a 1 ps ceiling). Most of the spread over the seeds is a difference between the rising and falling edges of the gate signal. Phases 0 and 2 launch edges of one direction and phases 1 and 3 the other, and the part of each seed's errors that lengthens UIs 0 and 2 and shortens 1 and 3 (or the reverse) has an rms of 0.95 ps over the 80 UIs, against 1.08 ps for the whole and 0.50 ps for the rest. The pad UIs follow the gate UIs within 0.57 ps (0.22 ps rms). The driver's legs carry no draws, so this difference is the driver's response to unequal gate edges, not its own mismatch.

The UIs of single periods scatter by up to 0.34 ps about their eight-period mean (seed 11). The mean of the first four periods differs from that of the last four by 0.07 ps rms over every run and UI and by 0.003 ps on average, so the circuit has settled after the first ck2 cycle and the scatter is the 4 ps step's, which the eight-period mean brings to the 0.11 ps found against the 1 ps ceiling.

## Cost

In the run above the bench took 2561 CPU s, of which the 21 transients took 2535 s (96 to 151 s each) and the two failed operating points of seed 5 19 s. With two runs at a time it took 1344 s of wall time on a machine shared with other work. The bench runs eight at a time (`WORKERS`), which was not timed. Its time-out in the configuration is 60 minutes, more than twice the wall time with two workers.

| Item | Cost |
|---|---|
| devices | 2726 drawn transistors (96 predrivers of 24, the mux, retimer and clock buffers), and the legs, regulator, folded replica and comparator undrawn |
| one transient | 2.74 ns at a 4 ps ceiling, 121 CPU s on average |
| one transient of the 2.86 ns deck of commit d4e109e, seed 1 | 136, 211 and 329 CPU s at a 4, 2 and 1 ps ceiling |
