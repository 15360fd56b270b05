# Trim chain on transistors

Bench `cal` checks the codes that the logic finds on the chain model against the joined chain in ngspice: regulator, replica (both legs, switches and divider, with its slices folded because no mismatch is applied), rcal on its `esd_pad` and the StrongARM in one deck. It is `mimet/chaincheck.py`. The bench characterises the chain at its corner, runs the logic in Icarus on that model, and then, for each half of each search (offset trim, pull-up and pull-down, straight and swapped), searches the transistor deck outwards from the model's trip code, at most 4 codes each way, with two strobes a decision and only the second read. It prints the model's and the transistor's trip codes and their difference, and the legs at the codes found, which the project's own rows `chain_pu_leg_*` and `chain_pd_leg_*` hold to 45 to 55 ohm. A transistor trip further than 4 codes from the model's stops the bench.

A decision deck ends 250 ps after the second clock edge. The comparator resolves within 220 ps of that edge at every corner, and cal_out follows it sooner, so the deck is run again to 330 ps only when either is still open at its end. The decision is then the one the 330 ps deck gives, because the transient is the same up to the earlier stop. The kickback decks of the bench's chain model end 140 ps after the second edge, where the second decision window has long closed, and run again to 250 ps otherwise.

Every deck includes the signoff header and netlist and the replica of `cells/replica.sp` with its slices folded. VDRV comes from the `regulator` with vref from a bench source of 0.45 V·vref_scale through 1 kohm and idle held at 1. rcal is a bench resistor of 50 ohm·rcal_scale with an `esd_pad` on its pin. Codes and `cal_sel` are static levels through 1 kohm, and `cal_clk` is a bench pulse through 50 ohm with 15 ps edges.

The figures are from the CI sign-off run of commit 8823cc7 (schematic), at tt, ss and ff with nominal wires and at ss with vref at 0.8596 of nominal, as the bench printed them in its log. Each trip pair is given as straight / swapped, first for the chain model and then for the transistors. The CPU time of the bench is the one the shell's `times` gives at the end of its log.

| Figure | tt | ss | ff | ss, vref at 0.8596 |
|---|---|---|---|---|
| cmp_trim, pu_code, pd_code from the logic | 64, 58, 57 | 64, 95, 87 | 64, 30, 31 | 64, 111, 92 |
| offset-trim trips straight / swapped, model then transistors | 64 / 65, 63 / 65 | 64 / 64, 64 / 64 | 64 / 65, 64 / 64 | 64 / 64, 64 / 64 |
| pull-up trips straight / swapped, model then transistors | 55 / 61, 55 / 61 | 91 / 100, 91 / 100 | 28 / 32, 27 / 32 | 105 / 117, 104 / 117 |
| pull-down trips straight / swapped, model then transistors | 60 / 54, 60 / 54 | 91 / 83, 92 / 83 | 33 / 29, 33 / 29 | 98 / 87, 98 / 87 |
| largest trip difference (codes) | 1 | 1 | 1 | 1 |
| pu_ohm, pd_ohm | 49.78, 49.68 | 50.40, 50.81 | 49.19, 49.07 | 50.27, 50.62 |
| pu_leg_mv, pd_leg_mv | 107.7, 107.7 | 98.6, 99.4 | 118.1, 118.1 | 86.0, 86.7 |
| vdrv_mv | 449.0 | 444.0 | 455.2 | 387.1 |
| transistor decisions | 13 | 13 | 14 | 13 |
| CPU time of the chain model | 16 s | 14 s | 18 s | 12 s |
| CPU time of the bench and its simulations | 38 s | 27 s | 43 s | 26 s |

Every trip of the chain model lies within one code of the transistor trip, and 19 of the 24 trips are equal. The legs at the codes found lie from 49.07 to 50.81 ohm, within the 45 to 55 ohm of the rows `chain_pu_leg_*` and `chain_pd_leg_*`, and at 50.27 and 50.62 ohm with VDRV near 387 mV (rows `chain_pu_leg_vdrv_low` and `chain_pd_leg_vdrv_low`). The model's own figures are in the chain model's block reference.

In the CI sign-off run of commit ccb4532 the bench took 99, 70, 118 and 63 CPU seconds at tt, ss, ff and ss with vref at 0.8596 of nominal, 310 s in all. About two fifths of a run is the chain model, and most of the rest is the decision decks. At tt and ff four to seven decision and kickback decks a run end in "timestep too small" at 4 ps during the first strobe, with trouble at vref, and each of those decks spends more CPU time in its failed 4 ps run than a clean deck takes in all, before it runs again at 2 ps. The shorter decision and kickback decks leave every printed figure as it was in that run, except model_cpu_s, and cut about a tenth of the points these decks compute. The CPU time of each run, run one corner at a time with `signoff sim ... -j 1` at commit a3ed6b6 (schematic) on a machine shared with other jobs, is given below. The times carry about 10% of noise, and the four took 299 s, 4% less than in CI.

| Run | CI run of ccb4532 (s) | after the change (s) |
|---|---|---|
| tt | 99 | 92 |
| ss | 70 | 58 |
| ff | 118 | 88 |
| ss, vref at 0.8596 | 63 | 61 |

## Full search on transistors

`mimet/cal.py` holds the whole trim search done on the joined chain in transistors, a decision a deck, as the logic does it on the model: offset trim, VDRV ready check, pull-up and pull-down, each straight and then swapped in a 64-code window, with the halves rule of 16 codes. It serves as a reference for the logic and as the bench `search` (`make bench BENCH=search CORNER=ss`). No row uses that bench, so CI does not run it, and no figure of a CI run comes from it.

The table below was printed by bench `search` at commit e2d5c30 (schematic), which took 38 to 41 decisions and 15 to 17 CPU minutes a corner. That design had the trim network shared by both legs, the comparator before its gate-drive fix, the earlier 14-code rule and 32-code window, and neither the wire loads of the replica's code lines nor the VDRV stages of the code buffers, so its figures are a reference for the search rather than results of the present design.

| Corner | cmp_trim | pu code (halves) | pd code (halves) | pu / pd ohm |
|---|---|---|---|---|
| tt | 62 | 58 (60, 56) | 57 (55, 59) | 49.79 / 49.72 |
| ss | 63 | 95 (92, 99) | 87 (91, 84) | 50.41 / 51.07 |
| ff | 61 | 29 (31, 28) | 30 (29, 31) | 49.54 / 49.42 |
| tt, wire_scale 2 | 63 | 58 (58, 58) | 57 (57, 57) | 49.79 / 49.72 |
| ss, wire_scale 2 | 63 | 95 (97, 94) | 87 (86, 89) | 50.41 / 51.07 |
| ff, wire_scale 2 | 62 | 29 (31, 28) | 30 (29, 32) | 49.54 / 49.42 |

## Crossed corners

Outside CI, `make crossed` runs the bench once at four crossed corners. Each keeps the process of a locked corner and moves supply, temperature or the passives to the other end of the specification's range. The columns below are ss at -5 C, ff at 0.665 V and 105 C, ss with resistors 15% and capacitors 10% low, and ff with both high by the same amounts. vref and rcal stay 1% to the worse side as at the locked corner. The chain passes when both legs read 45 to 55 ohm at the codes found, as the project's own rows require. Figures are from the schematic, run by `make crossed BENCHES="cal"` at commit e66e186 on a clean working tree, after the change to the comparator's trim gates. The trips are the transistor chain's own, and the codes are those the logic found on the chain model of the same run. The CPU time of each call includes a second run at the same crossing with vref at 0.8596 of nominal, the setting of the bench's own rows with low VDRV. These figures are not from a CI run, and they predate the wire loads of the replica's code lines and the VDRV stages of the code buffers.

| Figure | ss, -5 C | ff, 0.665 V, 105 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| trim trips straight / swapped, cmp_trim found | 63 / 65, 64 | 63 / 65, 64 | 64 / 64, 64 | 63 / 65, 64 |
| pull-up trips straight / swapped, pu_code found | 84 / 91, 88 | 30 / 34, 32 | 43 / 49, 46 | 70 / 76, 73 |
| pull-down trips straight / swapped, pd_code found | 88 / 81, 84 | 34 / 29, 31 | 44 / 38, 41 | 77 / 71, 74 |
| pu_ohm / pd_ohm | 50.29 / 50.37 | 49.32 / 49.64 | 50.35 / 50.50 | 49.41 / 49.25 |
| pu_leg_mv / pd_leg_mv | 98.4 / 98.7 | 117.4 / 118.3 | 112.7 / 113.2 | 102.7 / 102.5 |
| vdrv_mv | 441.3 | 455.7 | 440.9 | 456.8 |
| largest trip difference, chain model against transistors (codes) | 1 | 1 | 0 | 1 |
| CPU time of the call (s) | 216 | 153 | 159 | 278 |

The chain passes at all four crossings. The widest halves are at ss and -5 C (7 codes on both legs), where a code moves the tap the least, and the offset trim's trips stay within one code of 64. The chain model's trips differ from the transistors' by one code at most.
