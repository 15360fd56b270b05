# Logic

The digital part of MIMET is synthesisable SystemVerilog under `rtl/`, one module a file, with `mimet_logic` on top. Every register runs on the 1 GHz word clock `clk` except the output side of the 16:8 stage, which runs on the 2 GHz clock `ck2`. The two clocks must come from one source with their rising edges aligned, because the 16:8 stage finds the first half of each word from that alignment. Reset is synchronous: `rst_n` is registered once on `clk` and then clears every flop, so the flow sees plain flops.

| Module | Function |
|---|---|
| `mimet_logic` | top level, reset register, error injection and loopback select |
| `mimet_regs` | register block with a synchronous read and write port |
| `mimet_sequencer` | calibration sequence, time-outs, stored codes, registered analog-facing outputs |
| `mimet_search` | successive approximation over a range or window |
| `mimet_strobe` | one comparator decision: settling wait, `cal_clk` pulse, synchronised read of `cal_out` |
| `mimet_serializer` | 16:8 stage |
| `mimet_prbs_gen` | PRBS7, PRBS9, PRBS15 and PRBS31, 16 bits a word |
| `mimet_prbs_step` | next 16 bits and history of each PRBS, shared by generator and checker |
| `mimet_prbs_check` | PRBS checker with a saturating error counter |
| `mimet_post_code` | post code to the 14-bit thermometer `post_code` |

## Ports

The ports of `mimet_logic` are listed in the datasheet. Every analog-facing output except `d` and `post_code` comes from a flop in `mimet_sequencer`, so no code line glitches when the sequencer changes step.

## Data path

A new word is registered on every `clk` edge, and a parity bit toggles with it. The `ck2` flops sample the parity on every edge. At the edge shared with `clk` they still see the old value, so a change of parity marks the edge halfway through the word clock, which sends bits 7:0. The shared edge that follows sends bits 15:8. `d[i]` carries bit i of its half, so bit 0 of the word is sent first. The word comes from the PRBS generator or from `word`, and an injected error flips bit 0 of one word.

The generator keeps the last 31 bits made and produces the next 16 a clock ahead, by the recurrence b[n] = b[n-p] xor b[n-q] with (p, q) = (7, 6), (9, 5), (15, 14) or (31, 28). After reset the history is all ones, which gives the same sequence as `mimet.prbs.prbs(order, n)` with its default seed. A change of order continues from the bits already made, one word after the write. A history that is zero over the new order is replaced by ones.

The checker runs on the sent word (loopback) or on `rx_word`. It loads its history from the line until a whole word matches the prediction made from the two words before it, then locks and runs free. Once locked, every bit that differs from the prediction adds one to the error counter, which holds at 65535. Errors before lock are not counted. The clear bit unlocks the checker and clears the counter.

The timing constraints must declare `clk` with a period of 1000 ps and `ck2` with 500 ps, both rising at time 0. The paths from `clk` flops into the `ck2` flops then get 500 ps for setup, and the shared edge is a hold check. Each bit of `d` leaves a `ck2` flop with no gate after it, so its arrival after the `ck2` edge at the retimer is the clock tree insertion delay plus clock-to-output and wire, which the flow must hold inside the datasheet's window of 0 to 250 ps.

## Physical design

The logic is placed and routed by the stock OpenROAD-flow-scripts flow for asap7, from `flow/config.mk` and the constraints in `flow/mimet_logic.sdc`. `make flow` runs it in `build/flow`, and the command bench `flow` runs the same script in sign-off. Synthesis reads the SystemVerilog through the slang front end and maps it on the slow library, without the AO and OA gates of five inputs or more. Those gates have their input pins side by side on M1 with three M2 tracks to reach them, and the largest share of the violations left after the second routing pass lay on them. Every repair step and the final reports see the slow and fast corners together, with a hold margin of 10 ps. The kit's slow library is at 0.63 V and 100 C and its fast library at 0.77 V and 0 C. No library is given at 105 C or -5 C, so the two ends of the temperature range are not timed.

The die is square, sized for 40% utilisation with a 2 um margin around the core (39.7 um). Each group of ports has its own side, in the middle 80% of the edge, with pins at least 0.6 um apart on M4 (left and right) and M5 (top and bottom).

| Side | Ports |
|---|---|
| left | `clk`, `rst_n`, `word`, `rx_word`, `rx_valid` |
| bottom | `reg_addr`, `reg_write`, `reg_wdata`, `reg_rdata`, `cal_busy`, `cal_valid`, `cal_fail` |
| right | `ck2`, `d`, `post_code`, `idle` |
| top | `pu_code`, `pd_code`, `cmp_trim`, `cal_en`, `cal_sel`, `cal_clk`, `cal_out` |

Cells are placed at a density of 0.55 with one free site on each side of every cell, so they fill the core at 32 to 56% in squares of 4 um and leave room beside every cell to reach its pins.

Global routing keeps 30% of the capacity of M2 and 50% of M3, where the platform keeps 75% of every layer, so the long wires go up to M4 and M5 and the M2 tracks around the cell pins are left to the stubs that reach them. The change applies to global routing only, and placement sees the platform's capacities.

The constraints declare `clk` at 1000 ps and `ck2` at 500 ps, both rising at 0, with 20 ps of setup and 10 ps of hold uncertainty and a derate of 5% on cells and nets, early and late. The word interface has 40% of the word clock on each side. `cal_out` is asynchronous, so its paths into the two-flop synchroniser are false paths. Each bit of `d` carries 4 fF and must arrive between 0 and 250 ps after the `ck2` edge at the logic's pin, with the tree's insertion delay in the path, which is the datasheet's window when the logic and the retimer take the same `ck2` edge. The tree is built first and the constraints are then read again with propagated clocks, before setup and hold are repaired, so every budget counts from the built tree. After routing, the flow writes the worst paths of each corner alone, since its own metrics merge the two.

`mimet.flow` runs the flow and reads its reports: the worst setup and hold slack of each corner and the latest and earliest arrival of `d` from the corner reports, the violations left by detailed routing from the route step's metrics, the passes of the detailed router from the route step's log, and the derate from the SDC that the flow writes last. A report that is missing or can't be read fails the bench. The flow uses every core unless `MIMET_FLOW_THREADS` gives a smaller number of threads, for runs on a shared machine. `flow/layout_png.py` draws the routed layout (`make layout-png`, with `PYTHON_EXE` naming a Python that has the klayout module).

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| worst setup slack | 16.74 ps | 127.58 ps | at least 0 |
| worst hold slack | 42.97 ps | 10.45 ps | at least 0 |
| latest arrival of d after ck2 | 213.26 ps | 102.42 ps | at most 250 ps |
| earliest arrival of d after ck2 | 177.01 ps | 88.25 ps | at least 0 |

The figures are from the routed layout of bench `flow` in the CI sign-off run of commit f167ea7, with parasitics extracted by the flow, 0 routing violations and a derate of 5%. Synthesis leaves out the AND, OR, AO and OA gates whose short inputs sit on neighbouring M1 tracks and keeps the delay cell HB4xp67 for hold repair, so it gives 563.8 um2 of cells on a die of 41.5 um. Detailed routing needs three passes, which leave 360, 4 and 0 violations, so the row of at most two passes is not met (design note on the routing passes, fifth attempt). With 4 threads on this machine, under `signoff sim` at commit cfc0192, the flow took 619 CPU s of user time, of which detailed routing took 451 CPU s and 141 s. With the planted layout fault (hold repair left off) the same flow gave -55.83 ps of hold slack at the fast corner and -94.6 ps at the slow corner, with the other figures within 0.05 ps of the table, in a run while designing at commit cfc0192. The settings before the fifth attempt (commit eea9aed) gave 17.17 and 127.40 ps of setup slack, 54.69 and 11.64 ps of hold slack, and d from 89.79 to 212.83 ps, in four routing passes, with 518 um2 of cells. LVS of the routed logic was not run, because the flow's `make lvs` fails as installed.

![routed logic, metal layers](../img/logic_layout.png)

The picture was drawn by `flow/layout_png.py` from the GDS of the `signoff sim` run of bench `flow` at commit cfc0192, whose figures are those of the table.

## Registers

The registers and their reset values are listed in the datasheet.

## Calibration sequence

Reset leaves the sequencer ready, with `cal_valid` and `cal_fail` low, every code at 64 and the driver idle. No calibration starts on its own, because the sequencer leaves READY only when the start bit (CONTROL[0]) is written with 1. Writing it clears `cal_valid` and `cal_fail` and runs the steps below. The driver is idle throughout, because `idle` rises on the clock edge that clears `cal_valid`.

| Step | cal_sel[2:0] | Codes | Decision taken as 1 |
|---|---|---|---|
| settling | 100 | as stored | |
| offset trim, straight | 100 | cmp_trim searched | cal_out |
| offset trim, swapped | 110 | cmp_trim searched | cal_out |
| VDRV above vdd/2 | 101 | cmp_trim as trimmed | cal_out must be 1 |
| VDRV below 13·vdd/16 | 111 | cmp_trim as trimmed | cal_out must be 1 |
| pull-up, straight | 000 | pu_code searched | cal_out |
| pull-up, swapped | 010 | pu_code searched | not cal_out |
| pull-down, straight | 001 | pd_code searched, pu_code as trimmed | not cal_out |
| pull-down, swapped | 011 | pd_code searched | cal_out |
| chain off | 000 | | cal_en falls as cal_valid rises, and idle falls one clock later |

cal_sel[0] is cal_sel0, the chain select, and cal_sel[2] selects the divider taps. `cal_en` is high from the settling wait to the end of the pull-down search.

Each straight search is a successive approximation over codes 0 to 127 in 7 decisions. It keeps the last code decided 0, and the trip code is the code above it. The swapped search runs in a window of 2^window codes centred on the straight trip code and kept inside the range, in `window` decisions. A search that ends on the first or last code of its range or window fails. So do halves further apart than the halves field. Both trip codes lie just past zero, so the code used is floor((straight + swapped)/2).

A decision takes one strobe. The code and select are set, `SETTLE_STROBE` clocks pass, `cal_clk` rises for 4 clocks, and `cal_out` is read through two flops as `cal_clk` falls. The comparator must therefore have resolved within 1 clock (1 ns) of the `cal_clk` edge at the port, against about 330 ps at ss. The straight and swapped halves of a search are judged over two more clocks, the first for their spread and mean and the second for the rule.

A full calibration takes 41 strobes (13 for each search and 2 for the VDRV check). A strobe takes SETTLE_STROBE + 7 clocks: the settling count, one clock to raise `cal_clk`, four with `cal_clk` high, one for the decision to reach the search and one for the next request to reach the strobe. Each half of a search needs two more clocks to launch, and the halves are judged over two more. At the port `cal_clk` rises SETTLE_STROBE + 2 clocks after the code changes, because the trial and the strobe count each pass one register more than the code. Counted from the `clk` edge that takes the write of the start bit to the edge on which `cal_valid` rises, the steps take the clocks below.

| Interval | Clocks | With the reset values |
|---|---|---|
| start bit registered | 1 | 1 |
| settling | SETTLE_START + 1 | 129 |
| offset trim | 13·(SETTLE_STROBE + 7) + 6 | 305 |
| VDRV check | 2·(SETTLE_STROBE + 7) | 46 |
| pull-up | 13·(SETTLE_STROBE + 7) + 6 | 305 |
| pull-down | 13·(SETTLE_STROBE + 7) + 6 | 305 |
| chain off | 1 | 1 |
| write to `cal_valid` | SETTLE_START + 41·(SETTLE_STROBE + 7) + 21 | 1092 |

On a chain that calibrates the time is exact, because every search makes all 13 of its decisions, so 1092 clocks (1.092 us) is both the time and its bound with the reset values. A calibration that fails raises `cal_fail` no later, because a failure is found at the end of a half, at a VDRV decision or by a time-out, and no time-out at its reset value is reached by a step of normal length.

## Start sequence

After power-up the host does the following.

1. Hold `rst_n` low for at least two rising edges of `clk`, with `clk` and `ck2` running.
2. Release `rst_n` and wait two `clk` cycles. `rst_n` is registered once, so a write on the first edge after it rises is lost.
3. Write SETTLE_START, SETTLE_STROBE, the time-outs and SEARCH where the reset values do not suit.
4. Write CONTROL with bit 0 set and the other fields as wanted. 0x0005 keeps the reset settings (PRBS on, PRBS7, idle bit clear).
5. Wait for `cal_busy` low with `cal_valid` or `cal_fail` high, which takes the time above. The pins change on the first `clk` edge after the one that takes the write, and STATUS on the second, so a read before then still shows the state before the start.
6. Write POST with the trained post code, because POST resets to 0.

The same write of CONTROL[0] starts a new calibration from DONE or FAILED, with the same timing. It is ignored while a calibration runs.

## Time-outs and failures

Each step has its own time-out counter in clocks, loaded when the step begins and covering both of its halves, or both VDRV checks. When it runs out, or when a step fails, the sequencer stops, lowers `cal_en`, raises `cal_fail`, keeps `cal_valid` low and the driver idle, and records the cause. Codes of steps that had finished stay in their registers, but none is marked valid, and a step stopped in its judging clocks keeps both trip codes but not their mean. Each time-out must be at least the length of its step in the table above, so they must be raised with SETTLE_START and SETTLE_STROBE. The cause codes are listed in the datasheet.

The sequencer state has 13 legal codes, and only an upset can leave one of 13 to 15 in it. Such a code is handled as a time-out is, on the next clock: the sequencer goes to FAILED with cause 14, stops the search and the strobe, lowers `cal_valid`, raises `cal_fail` and `idle`, and keeps every code. In the clock in which a time-out or an illegal state stops the sequencer, the analog-facing outputs hold their settings and `cal_clk` falls, so no code or select moves while `cal_clk` is high. From the second clock in READY, DONE or FAILED the time-out counts as run out, so a step entered there by an upset fails on the next clock with that step's time-out cause, with `cal_en` and `cal_clk` kept low. Yosys keeps the binary encoding of the sequencer state, because STATUS reads it, so the illegal codes and their exit survive synthesis. It recodes the strobe state and the judging counter one-hot, and an upset there can at most stall the step, which then ends in its time-out.

## Idle

The idle bit sets `idle` and nothing else. Codes, `cal_valid` and the sequencer are untouched, and no strobe is sent, so leaving idle needs no new calibration. `idle` is also high while `cal_valid` is low. It rises on the edge that clears `cal_valid`, at a start or an upset, and falls one clock after `cal_valid` rises.

## Testbench

`mimet/logic.py` runs the cocotb bench in `verif/` on the RTL in Icarus. The chain of each corner is `tests/cases/chain_CORNER.json` where that characterisation is committed, and `ChainModel.synthetic(CORNER)` otherwise. On every rising edge of `cal_clk` the bench reads the codes, selects and `cal_en`, asks the chain model for the decision, and sets `cal_out` 330 ps later. Each case compares codes, trip codes, status and cause with the same sequence run in Python on the same chain, and counts strobes. A monitor fails any strobe that comes sooner than SETTLE_STROBE clocks after a change of code or select, any change while `cal_clk` is high, and any clock with `idle` low while `cal_en` is high or `cal_valid` is low. As the command bench `logic` it prints `failures`, `cases`, `unknown_outputs` and `calibration_clocks` (of the typical case), and it exits non-zero when the simulation cannot run. `calibrate(model_json, workdir)` runs one calibration on `ChainModel.from_json(model_json)` and returns the status, cause, codes and trip codes.

| Case | Checks |
|---|---|
| reset_outputs_known | run first, from power-up: reset held with every input but `clk`, `ck2` and `rst_n` at X for 64 clocks, then a write to every address and random inputs for 128 clocks, with every output known and at its reset value on both edges of `ck2`; then released with known inputs, every output known for 128 clocks, every net and flop of the hierarchy known and every address read back known |
| calibrate_tt, calibrate_ss, calibrate_ff | full calibration on the chain of each corner |
| offset_plus_65, offset_minus_65 | calibration with the comparator offset moved by ±65 mV |
| offset_plus_200 | +200 mV of offset fails with cause 3 |
| vref_open, vref_at_vdd | VDRV at 35 mV and at 0.70 V fail with causes 6 and 7 |
| vref_at_vdd_loaded_ss | VDRV at 0.56 V on the ss chain, as the regulator gives with vref tied to vdd under the calibration load, fails with cause 7 |
| rcal_open | cause 9 |
| cal_out_stuck_0, cal_out_stuck_1 | cause 3 |
| halves_rule | halves field 0, cause 4 |
| recalibrate_after_failure | a calibration with vref open (cause 6), then a full calibration once VDRV is restored |
| illegal_state_after_done | states 13, 14 and 15 each set after a full calibration: FAILED and cause 14 on the next clock, `cal_valid` low, `idle` high, `cal_en` and `cal_clk` low, codes kept, no strobe |
| illegal_state_while_busy | state 14 set while `cal_clk` is high in the pull-up search: FAILED and cause 14 on the next clock, no further strobe, then a full calibration |
| upset_outside_calibration | one bit of READY flipped into each of four steps after reset, of DONE into two steps, and of FAILED (vref open) into one: the step's time-out cause on the next clock with `cal_en` and `cal_clk` low, then a full calibration |
| start_after_reset | 4000 clocks after reset with `cal_busy`, `cal_valid`, `cal_fail`, `cal_en` and `cal_clk` low and `idle` high, then a write of 0x0005 to CONTROL: `cal_valid` exactly 1092 clocks after the write, each step's length at the pins as in the table above, and a second start from DONE as long |
| timeout_settle, timeout_trim, timeout_vdrv, timeout_pu, timeout_pd | each time-out set short, its cause, and the failure within 4 clocks of the time-out, in the straight half of each search and in the second VDRV check |
| timeout_trim_swapped, timeout_pu_swapped, timeout_pd_swapped | each search's time-out run out in its swapped half, with the straight trip code stored |
| timeout_trim_judging, timeout_pu_judging, timeout_pd_judging | time-outs run out in the first judging clock of the offset trim (with +65 mV of offset) and the second of the pull-up and pull-down: both trip codes stored, the code left as it was |
| slow_strobe | calibration with SETTLE_STROBE 40, SETTLE_START 1000 and raised time-outs |
| timeouts_at_step_length | full calibration with each time-out equal to the length of its step |
| idle_keeps_codes | idle set and cleared twice with codes, post code and cal_valid kept and no strobe |
| registers | reset values, read-back of every parameter, post code 0 to 15 |
| serializer_order | external words appear on d in order, bit 0 first |
| prbs_generator | PRBS7 from reset, then PRBS9, 15 and 31, against `mimet.prbs` |
| prbs_checker_loopback | lock, no errors, three injected errors counted, clear |
| prbs_checker_external | five bit errors after lock counted, one before lock not |

Every time-out case also finds, in the sequencer, the step and judging clock in which its time-out ran out, and every other calibration case finds that none did. The upset cases set the state register from the bench between two clock edges. 4000 clocks after reset are enough to show that reset alone starts nothing, because they are more than twice the 1920 clocks of the five time-outs added at their reset values, the longest that a calibration could run before `cal_valid` or `cal_fail`, and `cal_busy` is checked on every clock as well.

In the CI sign-off run of commit ccb4532 (`signoff run`, bench `logic` at tt, RTL in Icarus on the chain models characterised at tt, ss and ff and committed in `tests/cases`) every one of the 38 cases passed, with no unknown output and 1092 clocks for the typical calibration, in 33 CPU seconds. One call of `calibrate()` takes about 3 CPU seconds. With the planted fault of the mean's width applied, the same bench failed 23 of the 38 cases in a run while designing at commit 7dc527e.
