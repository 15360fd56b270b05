# Early edge of the d window moved past 0 ps under the slice's clock loads, mended by a hold stage and a faster selector

In `tx_slice`, c2 and c2b carry one wire load for each of the 8 gate lines they reach, and each ck4 phase carries 12. The retimer bench was given the same loads on its clock nets, with the upsized ck2 and ck2b drivers of `clkbuf`. Its early edge then moved from 0 ps to +2.5 ps at tt, ss and ff, so a d that arrives with the ck2 edge at the pins was no longer taken. The late edge stayed at 265 ps at ff and moved out to 270 ps at tt and 275 ps at ss.

The failing launch at 0 ps had every level and flop capture right and failed on two extra vdd/2 crossings in the second slot, which is the runt of the straight path. The next word's d[i] passes the a inverter of `sel2` before the buffered ck2 has shut it, and the stream briefly shows the new bit at the start of the held slot. d[i] went straight from the pin to the gates of the a inverter, and the early edge had no margin beyond one 2.5 ps step of the search, so the changed ck2 edge at the selector (the added wire loads and the upsized drivers) was enough to move it by one step. The latch of d[i+4] was not involved, because its hold stage delays d by 21 ps or more.

A hold stage of two inverters was placed in `sel2` between the a pin and the a inverter. Each inverter has one fin on each side. Stacked devices like those of the latch stage would give about twice the delay, and the late edge at ff, 15 ps beyond the datasheet's 250 ps, could not afford that. From a to the inner node the stage delays d by 9.0 to 9.5 ps at ff, 11.3 to 11.8 ps at tt and 14.8 to 15.3 ps at ss (sel2 alone, a driven through 50 ohm with 15 ps edges). At ff the window was only 12.5 ps wider than the required 0 to 250 ps, so the stage shares that slack between the two edges.

| Corner | d_arrival_min_ps before | after | d_arrival_max_ps before | after |
|---|---|---|---|---|
| tt | 2.5 | -10.0 | 270.0 | 257.5 |
| ss | 2.5 | -15.0 | 275.0 | 260.0 |
| ff | 2.5 | -5.0 | 265.0 | 255.0 |

The figures are from the schematic, printed by `signoff sim signoff/mimet.toml retimer` at each corner, before at commit a6ecaa1 and after at commit 3516171 (runs while designing). The stream delays moved by less than 0.05 ps and the ck2 load by less than 0.02 fF. The retimer's own power rose by 0.9 to 1.2 uW, because the d[i] edges now switch the hold stages from the retimer's supply. Launches one step beyond the early edge still fail on runts of the straight path alone. After the change the lane at ff under `signoff sim` at commit 3516171 (schematic, codes 30/31, trim 64, post code 7), with d launched at 0 ps, got 0 of 127 bits wrong with an eye of 170.1 mV and 0.891 UI at 0.278 pJ/bit. With every wire load doubled it got 0 of 127 wrong with 159.9 mV, 0.891 UI and 0.301 pJ/bit.

## The hold stage closed the window at ss with doubled wires

In the CI sign-off run of commit 9845ac0, stopped before its end, the lane at ss with every wire load doubled got 2 of 127 bits wrong with a closed eye (-31.8 mV), where the same lane without the hold stage had passed with 152.5 mV. The retimer bench at ss with doubled wires then found no window at all: the nominal launch at 40 ps failed with 8 stream-edge errors and 4 wrong flop captures (commit 3516171 under `signoff sim ... retimer --corner ss --at wire_scale=2`, run while designing). The late edge of the window is set against the falling ck2 edge, not against the sampling phases, so it moves with any delay in the straight path, and moving the sampling phases 8 or 14 ps later against ck2 left the window at ff exactly where it was (-5 to 255 ps). Without the hold stage the window at ss with doubled wires is -2.5 to 255 ps and at ff 2.5 to 265 ps, so a delay of the straight path must be at least 2.5 ps at ff and at most 5 ps at ss with doubled wires, which the 2.5 ps grid of the bench cannot show and which leaves no margin at either end. A ck2 driver upsized to the phases' NAND and 11 p and 9 n fins moved ck2 to the streams by 1.4 ps at ff and left the early edge at 2.5 ps.

The hold stage was taken out again, so the lane passes its rows at every corner, and the row `d_window_early` stands on the pending list with 2.5 ps at tt, ss and ff. The window of 0 to 250 ps is narrower than the retimer's own (about 257 ps at ss with doubled wires) by little, and the 2:1 selector needs a wider one before the early edge can be mended without losing the late one. The routed logic delivers d between 89 and 216 ps after the ck2 edge, well inside what the retimer takes at every corner.

## A shorter hold stage and a faster selector

The missing window at ss with doubled wires was not caused by the hold stage. At commit e99d443, with no hold stage in `sel2`, the retimer bench under `signoff sim ... retimer --corner ss --at wire_scale=2` failed its nominal launch at 40 ps in the same way, with 8 stream-edge errors and 4 wrong flop captures (run while designing). The window of -2.5 to 255 ps quoted above for that case is not what the bench gives at that commit. The streams reached 70% of vdd (or 30%) as late as 59.3 ps after the ck2 edge at the pins, while the first sampling instant of the check lies 55.25 ps after it, and the s0 edge came about 10 ps ahead of the c270 edge that clocks flop 0. Of the mean delay to the 50% point of a stream, 21 to 23 ps lay in the clock buffer and its wire, 10 to 14 ps from c2 to the shared node of `sel2` and 13 ps in its output inverter.

`sel2` was therefore changed in two ways. A hold stage of two inverters with two fins on each side was placed between the a pin and the a inverter. From the d pin to the inner node it delays d by 7.1 to 7.9 ps at ff (retimer bench, d through 50 ohm with 15 ps edges), and the d pins keep the load of two-fin gates that they had. Both clocked inverters now have three fins and the output inverter four. With these sizes the slowest stream edge at ss with doubled wires reaches 70% of vdd 50.3 ps after the ck2 edge, 5 ps before the first sampling instant.

| Run | d_arrival_min_ps before | after | d_arrival_max_ps before | after |
|---|---|---|---|---|
| tt | 2.5 | -5.0 | 270.0 | 260.0 |
| ss | 2.5 | -7.5 | 275.0 | 265.0 |
| ff | 2.5 | -2.5 | 265.0 | 257.5 |
| ss, doubled wires | no window | -10.0 | no window | 257.5 |
| ff, doubled wires | 2.5 | -5.0 | 270.0 | 260.0 |

| Run | ck2 to s rise / fall (ps) before | after | Power (uW) before | after | ck2 load (fF) before | after |
|---|---|---|---|---|---|---|
| tt | 12.3 / 12.5 | 10.8 / 11.1 | 5.84 | 8.30 | 0.65 | 0.83 |
| ss | 17.1 / 17.7 | 14.6 / 15.3 | 5.43 | 7.62 | 0.58 | 0.76 |
| ff | 9.5 / 9.4 | 8.5 / 8.5 | 6.64 | 9.67 | 0.74 | 0.96 |
| ss, doubled wires | 25.2 / 26.5 | 19.8 / 21.0 | 8.36 | 10.87 | 0.60 | 0.79 |
| ff, doubled wires | 12.7 / 13.0 | 10.6 / 11.0 | 9.39 | 12.87 | 0.76 | 0.98 |

The figures are from the schematic, printed by `signoff sim signoff/mimet.toml retimer` at each run, before at commit e99d443 and after at commit 07b1c8d (runs while designing). The nominal launch passes every check at all five runs. The early edge is still set by runts of the straight path at the start of the held slot, and the late edge at tt, ss and ff by runts of the old bit when d[i] arrives after ck2 has fallen. At ss with doubled wires the late edge is set by the stream level at the first sampling instant. The window at ff is the narrowest, with one 2.5 ps step of margin at the early edge and three at the late edge. The retimer's own power rose by 2.2 to 3.5 uW and the load on its ck2 pin by about 30%. In the clock bench (`signoff sim ... clock` at tt, ss and ff at commit 07b1c8d, against the selector of commit e99d443 in the same decks) the ck2 delays grew by 0.5 to 0.75 ps, and ck2 now lags the phases by 0.45, 0.60 and 0.34 ps where it led them by 0.12 to 0.14 ps.

The failing lane of the single-fin stage fits the same picture. At ss the lane launches d at 250 ps, and with doubled wires that stage brought d[i] to the a inverter 20.6 ps after the pin, together with the falling c2 edge at 21.1 ps, so the stream edge of the d[i] slot came late. The two-fin stage takes 14.2 ps there, 7.7 ps ahead of c2. In the retimer bench at ss with doubled wires and d at 250 ps, the s0 edge of that slot led the c270 edge of flop 0 by at least 9.5 ps without a hold stage, 4.2 ps with the single-fin stage, inside the flop's aperture of about 7 ps, and 15.7 ps with the selector above (sel2 exchanged in the deck that `signoff sim` emitted at commit e99d443, run while designing). The bench's phases carry no select gates of the mux, unlike the lane's, so these leads are not those of the lane.

The lane at commit 07b1c8d under `signoff sim` (schematic) kept every row. At ss with doubled wires (codes 95/87, trim 64, post code 8, d launched at 250 ps) it got 0 of 127 bits wrong with an eye of 153.05 mV and 0.844 UI at 0.252 pJ/bit, against 153.1 mV and 0.844 UI in the CI run of commit 9863df6. At ff (codes 30/31, trim 64, post code 7, d launched at 0 ps) it got 0 of 127 wrong with 170.83 mV and 0.906 UI at 0.287 pJ/bit, and with doubled wires 0 of 127 with 163.81 mV and 0.922 UI at 0.310 pJ/bit, against 170.85 mV, 0.906 UI, 163.8 mV and 0.922 UI in that CI run. At tt (d launched at 60 ps) it got 0 of 127 wrong with 158.85 mV and 0.906 UI at 0.255 pJ/bit, and with doubled wires 0 of 127 with 159.04 mV and 0.906 UI at 0.274 pJ/bit, as in that CI run. At ss (d launched at 250 ps) it got 0 of 127 wrong with 153.91 mV and 0.891 UI at 0.230 pJ/bit, also as in that run. The link model (`signoff sim ... model`) gave a long-run eye of 133.75 mV and 0.828 UI at ss and an error rate of 10^-962, 10^-877 and 10^-1086 at tt, ss and ff, and the mux bench passed at tt, ss and ff, all at commit 07b1c8d. At the four crossed corners of the retimer reference (`python3 -m mimet.crossed --bench retimer` at commit 657cdc6, schematic) every check passed and the window was -7.5 to 262.5 ps at ss and -5 C, -5 to 260 ps at ff with 0.665 V and 105 C, -7.5 to 265 ps at ss with low passives and -2.5 to 260 ps at ff with high passives. The row `d_window_early` is met at tt, ss and ff and was taken off the pending list.
