# Replica chain and calibration switches

The replica sets the trim codes of the driver legs. VDRV feeds the leg under trim, a 50-ohm resistor, the tap, a second 50-ohm resistor and a reference leg to vss. An equal-resistor divider from VDRV gives VDRV/2, and the StrongARM compares the tap with it. The chain balances when the leg equals its reference at any resistor corner, and the leg then carries VDRV/4 (about 108 mV at tt), as it does in the driver. The pull-up leg is 24 `sst_slice` instances with `mult=2` and their pull-ups on, the pull-down leg another 24 with their pull-downs on. The pull-up is trimmed against rcal, the bench 50-ohm resistor, and the pull-down against the trimmed pull-up.

Subcircuit lines: `replica vdrv rcal cal_en cal_sel0 cal_sel1 cal_sel2 pu0 .. pu6 pd0 .. pd6 inp inn vdd vss` (parent) and `calswitch cal_en cal_sel0 cal_sel1 cal_sel2 top tap botr botd divh dhi div dlo divl inp inn gu gd vdd vss` (leaf).

| cal_en | cal_sel0 | cal_sel2 | cal_sel1 | Chain | inp | inn |
|---|---|---|---|---|---|---|
| 0 | x | x | x | open, pull-up and pull-down gates off, divider open | | |
| 1 | 0 | 0 | 0 | pull-up against rcal | tap | div |
| 1 | 0 | 0 | 1 | pull-up against rcal | div | tap |
| 1 | 1 | 0 | 0 | pull-down against pull-up | tap | div |
| 1 | 1 | 0 | 1 | pull-down against pull-up | div | tap |
| 1 | x | 1 | 0 | as set by cal_sel0 | dhi | dlo |
| 1 | x | 1 | 1 | as set by cal_sel0 | dlo | dhi |

## Chain

| Instance | Value | Purpose |
|---|---|---|
| Xup0 .. Xup23 | sst_slice, mult=2 | pull-up leg, gate `gu` |
| Xdn0 .. Xdn23 | sst_slice, mult=2 | pull-down leg, gate `gd` |
| Rtop, Rbotr, Rbotd | 50 ohm·res_scale | chain resistors; Rbotr leads to rcal, Rbotd to the pull-down |
| Ctap | 2 pF·cap_scale | holds the tap against kickback |
| Rdivh, Rdivl | 4 kohm·res_scale | VDRV/2 divider, 56 uA |
| Rhi, Rlo | 8 ohm·res_scale | dhi and dlo, 0.9 mV apart, for the offset trim |
| Cdiv, Cdhi, Cdlo | 2 pF·cap_scale each | hold the divider taps against kickback |

The switches that open the chain sit on both sides of the tap (`Mtop`, and `Mbotr` or `Mbotd`), so both carry the chain current at about VDRV/2 and match. Each is an nmos_slvt of 1600 fins, about 4 ohm at tt. Their remaining difference comes from the 9 mV that each drops, which lowers the gate drive of the upper one, and is estimated below 0.2 ohm. The divider switches sit on both sides of its taps in the same way. The leg gates themselves turn the legs off, `gu` being the complement of `cal_en` and `gd` being `cal_en` and `cal_sel0`, so with `cal_en` low no current flows from VDRV.

The comparator inputs are connected through transmission gates of equal size, four on each input, so each input carries the same load in every setting. With `cal_sel2` high both inputs are on the divider, dhi on one and dlo on the other. The 0.9 mV between them is about half a trim step, and `cal_sel1` swaps them, so the two offset searches bracket zero offset and their average is the nearest code.

## Kickback

At the rising clock edge the tail node jumps and the input pair couples some tens of millivolts into the comparator input nodes behind the transmission gates. Those nodes recover through the gates within a few picoseconds, into the tap and the divider. The divider alone would be a 2 kohm source, so each of its taps and the tap of the chain carries 2 pF, and both inputs then see a stiff source at the decision. Chopping does not remove what remains, so it is measured twice: the `comparator` bench prints it as `kickback_mv` with a 50-ohm source against the divider, and the `cal` bench records the codes at which `cal_out` flips for both legs and both input orders on the joined chain, from which the error common to both orders follows (see the trim search note).
