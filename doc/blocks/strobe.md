# Code settling before the comparator strobe

Bench `strobe` (`mimet/strobe.py`) shows that each code line of the replica has settled when the comparator is strobed after a code change, and that the decision then equals the settled one. The chain model, the `cal` bench and the trim search start every deck from an operating point with the codes as static sources, so none of them sees a line that is still moving.

## Deck

Each deck joins the regulator, the replica (slices folded, with its `codebuf` and its wire loads), the `sst_driver` (post slices folded, post legs off and `idle` high as during calibration, pads and 100 ohm on its outputs), rcal on its `esd_pad` and the StrongARM. Both code buffers hang on the same pu and pd pins, as they do on the logic's outputs, and both draw from VDRV. Codes, selects and trim are logic levels through 1 kohm, and `cal_clk` is a bench pulse through 50 ohm with 15 ps edges.

Two decks are run for each line. The stepped deck starts from the operating point at the old code and strobes once, as the previous decision of a search does. The pin of the bit under test then steps with a 15 ps edge, a clock after `cal_clk` falls, and the comparator is strobed again as the logic would strobe it. The static deck does the same from the operating point at the final code with no step, so its second decision is the settled decision at the same codes. Only the second strobe of either deck is read. A strobe straight from an operating point keeps a memory of the inputs there, and at ff it once decided the other way from a settled deck with the same inputs to 1 uV.

| Step | Clocks of the 1 GHz word clock |
|---|---|
| `cal_clk` rises for the previous decision | -5 |
| `cal_clk` falls | -1 |
| code change at the port | 0 |
| `cal_clk` rises at the port | SETTLE_STROBE + 2 |
| comparator must have resolved | 1 more |

The strobe delay comes from SETTLE_STROBE's reset value, read from the register block, and a latency of two clocks. The strobe block raises its clock a cycle after its count runs out, and the sequencer's output register adds one more. The latency was checked in Icarus (`tests/test_strobe.py`). A decision that has not resolved within the following clock stops the bench.

The transient uses gear integration with steps of at most 500 ps. For 400 ps after the rising edge of the strobe under test, the clock's PWL holds a point every 5 ps. ngspice restarts with a short step after each point, so the steps average about 1 ps while the comparator regenerates, and they grow while the lines settle. The first strobe is never read, and its 400 ps after the rising edge and 100 ps after the fall hold a point every 10 ps. A deck that ends in "timestep too small" is run again with a point every 2 ps after both strobes, together with its partner, so that both decks of a pair keep the same points.

A run ends once the latch has split after the second strobe, with one regeneration node above 0.8·vdd and the other below 0.2·vdd. The split is then past the 0.5·vdd at which the decision is read, and nothing later is read. Two ngspice `stop when` conditions end it, one for each way the latch can resolve. Their time condition sits on the strobe's first PWL point, because ngspice adds a breakpoint at that time. With the condition 2.5 ps earlier, between two points, the steps before the stop changed. ngspice logs the stop with "condition met", "Too many iterations without convergence" and "tran simulation interrupted", and the log check passes these. A run that ends before its stop time without a met condition, or stops before the second strobe, fails the bench. A latch that never splits so far runs on to the end of the following clock, as before. Up to the stop every time point of a stopped deck equals that of the same deck run to its end (deck pu0_on of the `strobe` run at tt with doubled wires at commit ae9a3fe, schematic, run alone with and without the stop), so no figure moves.

## Codes and cases

The bench characterises the chain and runs the logic on the model, as the `cal` bench does, and takes cmp_trim, pu_code and the trip code of every half search from it. A pull-up line is stepped with pd at 64 and a pull-down line with pu at pu_code, with the select of the half whose trip it crosses, as the sequencer sets them.

Each of the 14 lines is stepped once, in its worst direction, so that its fingers turn on. The pu line falls (pu bit 0 to 1) and the pdv line rises (pd bit 0 to 1). A finger that turns on reaches its conductance only as its gate nears the end of its swing, because the code switches have little overdrive at VDRV. A finger that turns off stops conducting within the first third of the swing. A rising pdv line is also driven by a PMOS whose gate drive is only VDRV.

At ss with SETTLE_STROBE at 4, the steps that turn fingers on left pub6 8.1e-4 of its swing short, an error of 0.160 mV at the comparator and 2 wrong decisions. The same steps turning fingers off left 6.7e-4, 0.099 mV and none (`python3 -m mimet.strobe --settle 4`, with `--turn-off` for the second, schematic, run while designing).

The step changes that one bit and crosses a trip of its own leg with the least margin. The final code is the code nearest the trip, at or above it, with the bit set, and the old code lies below the trip. A decision near the trip then carries a margin of less than a code. Where no step of the bit crosses either trip, it ends at the code with the bit set nearest a trip. The search itself meets such steps with a carry, for example from 95 to 96 at ss, where the line of bit 5 turns on while the lower lines turn off.

## Figures

| Figure | Meaning |
|---|---|
| `wrong_decisions` | decisions of the stepped decks that differ from the static decks |
| `settle_residue_frac` | the largest share of its swing that a replica line has still to go at the strobe |
| `slowest_line_pd`, `slowest_line_bit` | that line (0 for a pub line, 1 for a pdv line) |
| `residue_LEGBIT_on_frac`, `margin_LEGBIT_on_codes` | each line's share and the codes between its final code and the trip |
| `strobe_error_max_mv` | the largest difference of inp - inn at the strobe between a stepped deck and its static deck |
| `settle_strobe_clocks`, `strobe_after_step_ns` | the strobe delay that was used |

The project's own rows `code_settle` and `code_settle_wire2` hold `wrong_decisions` to 0 at every corner, with nominal and doubled wire loads.

## Results

Results with SETTLE_STROBE at 16 (18 ns from the code to the strobe), printed by `signoff sim signoff/mimet.toml strobe --corner CORNER -j 1` at commit 66df01f on the schematic, run while designing. The CPU time is that of one run alone, with two decks at a time and the chain's characterisation included.

| Corner | wrong_decisions | slowest line, settle_residue_frac | strobe_error_max_mv (line) | bit 6 margin pu, pd (codes) | pu_code, pd_code | CPU s |
|---|---|---|---|---|---|---|
| tt | 0 | pub6, 1.450e-04 | 0.0429 (pu6_on) | 3, 4 | 58, 57 | 407.9 |
| tt, wire_scale 2 | 0 | pub6, 1.177e-04 | 0.0426 (pu6_on) | 3, 5 | 57, 56 | 372.8 |
| ss | 0 | pub6, 1.565e-04 | 0.0564 (pu6_on) | 0, 0 | 95, 87 | 348.4 |
| ss, wire_scale 2 | 0 | pub6, 1.663e-04 | 0.0612 (pu6_on) | 0, 0 | 95, 87 | 379.1 |
| ff | 0 | pub6, 9.752e-05 | 0.0272 (pu6_on) | 32, 31 | 30, 31 | 391.3 |
| ff, wire_scale 2 | 0 | pub6, 7.448e-05 | 0.0258 (pu6_on) | 32, 31 | 29, 30 | 385.8 |

Every decision equals the settled one. The slowest replica line is pub6 at every corner, with a residue below 2e-4 of its swing, and the largest error at the comparator inputs comes from the step of pu bit 6, 0.056 mV at ss. At ss the trips sit at 91 and 100 for pu and 91 and 83 for pd, so the steps of bit 6 end on a trip. At tt and ff no step of bit 6 can end on a trip (the trips lie below 64), so those steps end 3 to 32 codes past one and their decisions carry that margin.

With SETTLE_STROBE at 4 the same bench found wrong decisions at ss. The cause and the change to 16 are described in the note on wrong decisions after a large code step.

## Run time

Nearly all of a run's CPU time goes into its 19 to 22 decks, 5.5 to 12 s each with the stop, and 20 to 32 s into the simulations of the chain's characterisation. More than half the time points of a stopped deck fall in the first strobe's 400 ps window, and its operating point takes under a second. No two decks of a run start from the same codes, so none can take another's operating point.

The stop was measured by `signoff sim signoff/mimet.toml strobe --corner CORNER -j 1` at tt, ss and ff, which runs each corner with nominal and doubled wires, on the schematic. The old code is commit ae9a3fe, run on the same machine just before, which other work shared. The stop was first set at 0.9·vdd and 0.1·vdd and then at 0.8·vdd and 0.2·vdd, and every deck of the six runs stopped. Every printed figure, on stdout and stderr, is the same in all three versions at all six runs, so only the time changed. The CPU time is that of the shell's `times` for the bench and its simulations. The CI sign-off run of commit ccb4532 is given for reference, and it shared the machine with up to seven other runs.

| Run | CI run of ccb4532 (s) | ae9a3fe (s) | stop at 0.9·vdd (s) | stop at 0.8·vdd (s) |
|---|---|---|---|---|
| tt | 390 | 240.7 | 210.1 | 209.9 |
| tt, wire_scale 2 | 396 | 257.1 | 210.7 | 188.9 |
| ss | 370 | 260.1 | 233.3 | 216.6 |
| ss, wire_scale 2 | 403 | 274.0 | 255.3 | 203.5 |
| ff | 416 | 241.9 | 205.1 | 170.8 |
| ff, wire_scale 2 | 418 | 303.5 | 202.2 | 160.8 |
| all six | 2393 | 1577.3 | 1316.7 | 1150.5 |

The last part of the swing is slow. At ss with doubled wires the nodes reach 0.8·vdd and 0.2·vdd 262 to 272 ps after the strobe and 0.9·vdd and 0.1·vdd only 325 to 327 ps after it, while at tt with doubled wires they reach 0.9·vdd and 0.1·vdd 175 to 192 ps after it. At ff with doubled wires a deck took 12.2 s on average before and 7.4 s with the stop at 0.9·vdd. On this shared machine the same deck can differ by 10% or more in CPU time between runs, and the tt run shows no gain from the lower stop within that spread. The first strobe's window was kept. Cut to 250 ps, it moved the residue of pu6_on at tt with doubled wires by 1.3e-9 and its error at the comparator inputs by 1 nV, both inside the printed digits (that pair alone, run while designing), but at ss with doubled wires the first strobe's latch reaches 0.9·vdd and 0.1·vdd as late as 328 ps, and the other corners were not tried.

The first strobe's points were later spaced out, because they held more than half the time points of a deck. Without any points there, 16 of the 19 decks of the run at ss stopped on "timestep too small" in the first strobe's regeneration (ngspice named node vref) and ran again at 2 ps, which cost more than it saved. With a point every 20 ps, 3 decks of the two runs at ss (nominal and doubled wires) still did, and with a point every 10 ps none did. A deck then has about 520 time points where it had 760 (deck pd1_on of the run at ss, rerun outside the bench), and the difference of inp and inn at the strobe under test moved by 10 nV.

| Run | 5 ps at both strobes (s) | 10 ps at the first strobe (s) |
|---|---|---|
| ss | 236.7 | 157.5 |
| ss, wire_scale 2 | 273.3 | 177.5 |

The figures are from `signoff sim signoff/mimet.toml strobe --corner ss -j 2`, which runs both wire scales at once on the schematic. The old code is commit e99d443, run on the same machine just after the new one, while one other simulation shared it. Every figure printed at both runs is the same, apart from the residues of single lines. Those of the pu lines moved by 0.2% of their value at most, and those of the pd lines, which are within 3e-8 of their swing in both versions, moved by up to 7e-9 of it. The slowest line, its residue, the largest error at the comparator inputs and every decision are unchanged. tt and ff were not run with this change before the CI run.

