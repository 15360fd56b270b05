# SST driver

Each side of the driver is 48 identical half slices (`sst_slice`), each driven by its own `predriver`. A half slice is one pull-up leg from VDRV and one pull-down leg to vss, each 2400 ohm at the trimmed operating point, so 48 in parallel give 50 ohm. In `sst_driver` the 34 main-tap half slices of a side are one instance pair with `mult=34` and the select tied to vss, and the 14 post-tap half slices are single instance pairs whose select is `post0` to `post13`. The txn side is the same, fed from dmb and dpb.

| Subcircuit line |
|---|
| `sst_slice pad vdrv gu gd pu0 .. pu6 pd0 .. pd6 vdd vss mult=1` |
| `predriver dm dp sel idle gu gd vdd vss mult=1` |
| `sst_driver dm dmb dp dpb post0 .. post13 idle pu0 .. pu6 pd0 .. pd6 txp txn vdrv vdd vss` |

## Legs

Each leg runs from the pad through an 800-ohm resistor to the data switch and then through a trim network to its supply. The trim network is a fixed resistor in parallel with seven binary-weighted fingers, each a resistor and a static NMOS code switch whose gate is the code bit. Every code step adds the conductance of the lowest finger, so the leg resistance falls monotonically with code.

The network is placed on the supply side of the data switch. In the inactive leg it is cut off from the pad by the off data switch, and in the active leg its nodes sit close to the supply. The code switches' channel capacitance and the finger wire loads therefore stay off the pad. Only the pad resistor's inner node, with the data switch drain, hangs on the pad through 800 ohm per unit.

| Element (per unit) | Pull-up | Pull-down |
|---|---|---|
| pad resistor | 800 ohm | 800 ohm |
| data switch | pmos_slvt, 24 fins, gate gu | nmos_lvt, 12 fins, gate gd |
| fixed network resistor | 2210 ohm | 2030 ohm |
| finger i resistor | 69 kohm / 2^i | 100 kohm / 2^i |
| finger switch fins, bit 0 to 6 | 1, 1, 2, 4, 8, 16, 32 (nmos_slvt) | 1, 1, 1, 2, 4, 8, 16 (nmos_slvt) |

Every resistor carries `res_scale`. A unit holds 16 transistors, 18 resistors and 18 wire loads. At the trimmed code the data switches drop about a fifth of the leg voltage at tt, 15 to 16% at ff and 27 to 29% at ss.

The pull-up code switches sit between the finger resistor and the data switch source, near 0.4 V, so their gate-source voltage is only about 0.3 V with the gate at vdd. They are sized wide for that reason. A PMOS switch would need the code's complement inside every unit and, at a gate-source voltage of 0.42 V, it is no stronger in this kit.

## Trim

The leg resistance is read at its operating point, with 48 units in parallel and the pad forced to 3/4 of VDRV (pull-up) or 1/4 of VDRV (pull-down).

| Corner | Leg | Code 0 | Code 64 | Code 127 | Code nearest 50 ohm | Leg there | Step there |
|---|---|---|---|---|---|---|---|
| tt | pull-up | 73.9 | 45.3 | 38.4 | 43 | 49.90 | 0.32 |
| tt | pull-down | 68.7 | 46.6 | 39.6 | 46 | 50.04 | 0.26 |
| ss | pull-up | 87.8 | 56.4 | 48.2 | 108 | 50.01 | 0.13 |
| ss | pull-down | 81.0 | 56.1 | 48.1 | 107 | 49.95 | 0.12 |
| ff | pull-up | 61.7 | 36.8 | 31.0 | 16 | 50.01 | 0.56 |
| ff | pull-down | 57.7 | 38.9 | 33.0 | 16 | 49.99 | 0.27 |

Values are in ohms. A full sweep of all 128 codes on one unit is monotonic at every corner for both legs, with the smallest step 0.044 ohm (pull-down, ff, near code 123) and the largest 1.39 ohm (pull-up, ss, at code 0). The range leaves 16 codes below the ff setting and 19 above the ss setting. The step grows with the network resistance, so it is largest at ff. There the pull-up's half step is 0.28 ohm, which is above the 0.15 ohm that the leg budget allows for it.

## Predriver

Two tristate inverters form the tap select, one on dm and one on dp. Their static enables sit at the rails and the data transistor at the output, so both select settings drive the same stack and see the same load. Each data input presents one n fin and one p fin. The selected, inverted data then goes through a NOR with idle and an inverter to gu, and through a NAND with the complement of idle and an inverter to gd. Idle high forces gu high and gd low. A predriver holds 26 transistors.

The final inverters are sized for the slice gates (24 p fins on gu, 12 n fins on gd). On one unit the four delays from the data input to gu and gd, rising and falling, lie within 1 ps of each other at tt and ff (25.4 to 26.3 ps at tt) and within 2.7 ps at ss, and both select settings give the same delay.

## Results

All figures come from `benches/slice.sp`, with each pad loaded by `esd_pad` and a 100-ohm resistor across txp and txn. VDRV is an ideal bench source at 0.45·vref_scale V that stands in for the regulator. The codes are those nearest 50 ohm at the corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| swing_vppd (transient) | 0.450 | 0.445 | 0.455 |
| swing_dc_vppd | 0.450 | 0.445 | 0.454 |
| deemph_min_db (k = 0) | 0.000 | 0.000 | 0.000 |
| deemph_k12_db | 5.78 | 5.81 | 5.75 |
| deemph_max_db (k = 14) | 7.34 | 7.38 | 7.30 |
| deemph_step_db (k = 13 to 14) | 0.82 | 0.82 | 0.81 |
| vdrv_transition_k12_ma | 2.25 | 2.23 | 2.27 |
| vdrv_repeated_k12_ma | 3.78 | 3.75 | 3.80 |
| vdrv_mean_k12_ma (pattern) | 3.43 | 3.38 | 3.46 |
| data_to_pad_ps | 34.8 | 43.7 | 29.7 |
| predriver_main_ps | 26.2 | 35.8 | 20.9 |
| predriver_post_ps | 27.4 | 37.2 | 21.9 |
| idle_vdrv_ua | 0.009 | 0.047 | 0.016 |

The settled de-emphasis at k = 12 is 5.8 dB rather than the 6.02 dB of ideal legs. In a repeated bit the legs of one side pull against each other, so each carries more voltage than at its trim point, and the leg resistance rises with voltage. The steps between settings stay between 0.34 and 0.82 dB.

The post-tap predriver is 1.3 ps slower than the main one in the bench. Both cells are identical, so this comes from the different loading of the dm and dp nets (36 enabled inputs on dm and 12 on dp at k = 12) behind the bench's 50-ohm sources.

## Known effects

Every data edge couples through the data switches' gate-drain capacitance into the pad. Because gu and gd move in the same direction, their kicks add. At tt the differential pad voltage moves about 50 mV the wrong way just before each crossing, against 0.225 V settled. The kick is the same for every transition, so it is part of the step response rather than a source of jitter.

A unit-level ac estimate at 8 GHz, with an ideal 210 fF·cap_scale in place of pad and ESD and 50-ohm legs, puts the driver's own effective pad capacitance at 57 fF (tt), 41 fF (ss) and 70 fF (ff) in the worse data state. The differential return loss is then 9.9, 9.7 and 10.1 dB. These figures are estimates only and were not produced by a signoff bench.

## Testbench

`benches/slice.sp` reads both legs with the driver static (data 1 on txp and data 0 on txn) and both pads forced through 1 milliohm. It reads codes 0, 64 and 127, then bisects for 7 steps to find the code nearest 50 ohm for each leg. The settled de-emphasis for k = 0 to 14 is the ratio of two operating points, dp equal to dm (transition) and dp the complement of dm (repeated bit). Two transients of 612 ps give the launched swing at k = 0 and the dynamic levels and mean VDRV current at k = 12. A final operating point with idle high gives the leakage of the off legs.

Run with `signoff sim signoff/mimet.toml slice --corner tt` (and ss, ff). One corner takes about 1.5 to 2 minutes.

## Crossed corners

Outside CI, `make crossed` runs the `slice` bench once at four crossed corners. Each keeps the process of a locked corner and moves supply, temperature or the passives to the other end of the specification's range. The columns below are ss at -5 C, ff at 0.665 V and 105 C, ss with resistors 15% and capacitors 10% low, and ff with both high by the same amounts. VDRV stays 1% low at the ss crossings and 1% high at the ff ones. The slice passes when both codes nearest 50 ohm lie inside the range (1 to 126), both legs read 45 to 55 ohm there, the swing is at least 0.35 Vppd and the de-emphasis meets the specification's 0.1 dB, 6 dB and 1.5 dB. Figures are from the schematic at commit c262730, run in a clean copy of that commit.

| Figure | ss, -5 C | ff, 0.665 V, 105 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| pu_code / pd_code | 89 / 86 | 30 / 31 | 47 / 43 | 71 / 71 |
| leg_pu_ohm / leg_pd_ohm | 49.96 / 49.91 | 49.96 / 50.09 | 49.88 / 50.02 | 50.00 / 50.09 |
| leg_pu_step_ohm / leg_pd_step_ohm | 0.22 / 0.23 | 0.34 / 0.52 | 0.27 / 0.28 | 0.27 / 0.28 |
| legs at code 0 / 127, pull-up | 85.7 / 43.1 | 63.2 / 31.3 | 67.0 / 36.5 | 82.7 / 38.8 |
| swing_vppd | 0.446 | 0.454 | 0.445 | 0.454 |
| deemph_max_db / deemph_step_db | 7.53 / 0.82 | 7.59 / 0.83 | 7.55 / 0.83 | 7.59 / 0.83 |
| data_to_pad_ps | 45.3 | 36.2 | 45.6 | 33.4 |
| predriver_main_ps | 32.9 | 27.6 | 36.0 | 22.8 |
| idle_vss_ua | 0.06 | 11.3 | 5.7 | 0.14 |

The slice passes at all four crossings. The two passive crossings pull the codes towards the middle of the range, because the resistors then work against the spread of the switches. The off legs leak 11 uA to vss in idle with the fast devices at 105 C. Each run took 2.5 to 4 CPU minutes.
