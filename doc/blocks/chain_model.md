# Trim chain model

The calibration logic finds its codes on a model of the trim chain, not on transistors, and the transistor benches then run with those codes. `mimet/chain.py` builds the model at one corner from a few transistor decks of the joined chain: regulator, `replica` with its `calswitch` and divider, the bench rcal on its `esd_pad`, and the `strongarm`, with the levels, sources and clock of the `cal` bench. `ChainModel.decide()` answers one strobe of `cal_clk` for any codes and selects, and the cocotb bench of the logic calls it on every strobe. `mimet/codes.py` characterises the chain, writes the model as JSON and runs `mimet.logic.calibrate` on it. The `cal` bench (`python3 -m mimet.chaincheck`) compares the logic's trip codes on the model with those of the joined transistor chain.

## Decision

`cal_out` is 1 after a strobe when

    v(inp) - v(inn) + e(mode, order) + offset(cmp_trim) + extra_offset_mv > 0

where v(inp) - v(inn) is the operating point for the setting, e is the error common to the chain and the comparator at the decision (kickback on the tap and the divider, and the comparator's own input error), and offset is the comparator's input-referred offset at the trim code. All three are in millivolts at the comparator pins.

| cal_sel2 | cal_sel0 | cal_sel1 | v(inp) - v(inn) |
|---|---|---|---|
| 0 | 0 | 0 | tap - div of the pull-up against rcal, from the table against pu_code |
| 0 | 0 | 1 | div - tap of the same |
| 0 | 1 | 0 | tap - div of the pull-down against the pull-up, from the chain equation |
| 0 | 1 | 1 | div - tap of the same |
| 1 | 0 | 0 | dhi - dlo |
| 1 | 0 | 1 | dlo - dhi |
| 1 | 1 | 0 | div - qlo (VDRV/2 against vdd/4) |
| 1 | 1 | 1 | qhi - div (13·vdd/32 against VDRV/2) |

With the pull-down under trim the tap is found from the chain's own divider,

    tap = VDRV · (R_bottom + R_pd(pd_code)) / (R_pu(pu_code) + R_top + R_bottom + R_pd(pd_code))

where R_top is Rtop with the switch above the tap and R_bottom the switch below it with Rbotd, both measured in the chain. A constant correction makes the equation meet the transistor operating point at the pull-down trip.

With `cal_en` low the model reads 0. The pull-up table, dhi - dlo and the ready-check divider scale with `vdrv_override / vdrv` when a VDRV is forced.

| Attribute | Effect |
|---|---|
| extra_offset_mv | added to the comparator offset |
| stuck | None, or the level `cal_out` keeps for every strobe, with `cal_en` low too |
| vdrv_override | VDRV in volts, for an open vref or a vref at vdd |
| rcal_open | the pull-up search sees the tap at VDRV |

`to_json(path)` writes every attribute with a line naming its generator, and `from_json(path)` refuses a missing or garbled file, a missing or unknown field, a table of the wrong length, a value that is not a finite number, and offset codes that do not rise. `ChainModel.synthetic(corner)` builds an analytic chain from nominal values for unit tests.

## Measurement

| Deck | Setting | Measured |
|---|---|---|
| pull-up legs | pu_code 0, 32, 64, 96, 127 against rcal, then the offset-trim and both ready-check settings | chain current in Rtop, VDRV, pad, the slice's mid node, tap, div, rcal, inp and inn |
| pull-down legs | pd_code 0, 32, 64, 96, 127 against the pull-up at its trip | the same |
| comparator | one StrongARM a job, a 50-ohm and 2 pF source on inp, a 4k/4k divider with 2 pF on inn, and its own 50-ohm clock and 1-kohm enable and trim resistors | window difference, read differential and decision time of the second strobe |
| kickback | each leg at its trip code, both orders, trim at the code of least offset | inp - inn at the operating point and over the decision window of both strobes |

The finger conductance between the pad and the slice's mid node, and the data switch from mid to the rail, are interpolated in code between the five codes measured, and the leg is their series sum. The decks apply no mismatch, so the 24 slices of each leg are folded into one instance with a multiplier of 48, which leaves the operating point within a few microvolts and cuts the CPU time of a deck by about four. A deck that applies mismatch must include the replica as drawn. Newton fails on every operating point of this network, so the decks use dynamic source stepping, and a deck whose operating point still fails is run again with gmin stepping (see the note on DC continuation).

The decision window runs from the `cal_clk` edge at vdd/2 to the time either regeneration node of the comparator passes 0.1·vdd, and its difference is the mean of v(inp) - v(inn) over it. Every deck strobes twice, 600 ps apart, and reads the second strobe, because a strobe from the operating point trips about 0.35 mV away from every later one (see the note on the first strobe).

The comparator offset is measured at codes 0, 64 and 127 by regula falsi on the read differential (xp - xn when their mean reaches vdd/4), to 1 mV within 10 decks. Near the code where the offset crosses zero the comparator's decision time follows t = t0 - τ·ln|d - trip|, so four strobes on both sides of the trip at one code give t0, τ and the trip. At the neighbouring codes one strobe near the trip gives it from t0 and τ, and once a strobe lies on each side their decision times give it from τ alone, because t0 moves from code to code. A code whose strobes all fall on one side is stepped by at least 0.3 mV, doubled at every further strobe, so a code that lies millivolts off the line through its neighbours (a trim step that falls) is still bracketed. The search stops with an error naming the codes left without a trip after 14 decks. The fine codes are widened until their offsets reach past ±1.5 mV, which covers both dhi/dlo inputs. The offset between measured codes is interpolated linearly. A fall of the offset between two measured codes is kept in the model and written to the characterisation log.

The offset-trim mode is taken with no kickback error, because both inputs then sit on equal divider taps. The `cal` bench compares its trip codes on transistors.

For the benches that find their own codes, a comparator deck ends 250 ps after its second clock pulse starts and a kickback deck 140 ps after it. Each runs again to its full span (330 and 250 ps) when a strobe or decision window is still open at the early end, and only the points before the shortened last step are read, which are those of the full deck row for row. On `drv` at ss, nominal and with doubled wires, on commit cecfb78 and on the same tree with this change (schematic), the chain models written were equal in every figure but their CPU time.

## Results

Schematic, `signoff sim signoff/mimet.toml cal --corner CORNER` through `make chain-cases`, on the StrongARM of commit 0b1fffc, whose trim rises from code 63 to 64 at every corner. The model's trip codes are those of the logic on the model, the transistor trip codes come from a local search on the joined chain deck with two strobes a decision. The committed models in tests/cases come from these runs.

### Characterisation

| Figure | tt | ss | ff |
|---|---|---|---|
| CPU time of `characterize` (s), wall time (s) | 45.8, 36.4 | 40.0, 31.3 | 46.3, 34.4 |
| VDRV (mV) | 449.0 | 444.1 | 455.1 |
| pull-up trip code, pull-down trip code (model, no offset) | 58, 57 | 96, 88 | 30, 31 |
| pull-up step at its trip (ohm), tap step (mV a code) | 0.271, 0.292 | 0.203, 0.199 | 0.342, 0.410 |
| trim code of least offset, its offset (mV) | 64, +0.85 | 64, +0.91 | 64, +0.89 |
| offset step from trim 63 to 64 (mV) | 1.75 | 1.83 | 1.80 |
| dhi - dlo (mV) | 0.882 | 0.869 | 0.895 |
| kickback error, pull-up straight / swapped (mV) | -0.009 / -0.009 | -0.015 / +0.000 | -0.003 / -0.018 |
| kickback error, pull-down straight / swapped (mV) | +0.002 / -0.020 | -0.008 / -0.007 | +0.013 / -0.033 |
| kickback error of the first strobe, pull-up straight / swapped (mV) | +0.015 / -0.033 | +0.012 / -0.027 | +0.017 / -0.037 |
| ready-check taps qlo, qhi before the top tap moved to 13·vdd/32 (V) | 0.1765, 0.3061 | 0.1678, 0.2906 | 0.1853, 0.3216 |

The kickback error is that of the second strobe, which the model uses. At every corner it stays within 0.04 mV, under a tenth of a code, because the tap and the divider each hold 2 pF.

Folding the slices and stepping the sources cut the CPU time of `characterize` from 191, 153 and 277 s at tt, ss and ff. On the earlier comparator, whose offset fell from trim 63 to 64 at ff, the folded decks gave every trip code of the unfolded ones, with offsets within 0.006 mV and kickback errors within 0.005 mV. With doubled wires `characterize` took 39, 41 and 49 CPU seconds on that comparator, and the offset at trim 127 reached +177 mV.

### Against transistors

| Search | tt model / transistor | ss model / transistor | ff model / transistor |
|---|---|---|---|
| trim straight | 64 / 63 | 64 / 64 | 64 / 64 |
| trim swapped | 65 / 65 | 64 / 64 | 65 / 64 |
| pull-up straight | 55 / 55 | 91 / 91 | 27 / 27 |
| pull-up swapped | 61 / 61 | 100 / 100 | 32 / 32 |
| pull-down straight | 60 / 60 | 92 / 92 | 32 / 32 |
| pull-down swapped | 54 / 54 | 83 / 83 | 28 / 28 |
| codes found (cmp_trim, pu_code, pd_code) | 64, 58, 57 | 64, 95, 87 | 64, 29, 30 |
| pu_ohm, pd_ohm at the codes found | 49.78, 49.68 | 50.40, 50.81 | 49.54, 49.41 |

Every leg half of the model is that of the transistors. The offset at trim 64 is close to dhi - dlo, which is half a trim step, so one offset-trim half at tt and one at ff is decided by less than 0.03 mV, and there the model lies one code from the transistors. The mean of the halves, and so the trim code, is the same. The check runs two to four decisions a search, each one deck of the joined chain with its own operating point.

The bench took 115, 81 and 134 CPU seconds (89, 55 and 91 s wall) at tt, ss and ff, run as `python3 -m mimet.chaincheck` in the environment signoff gives the `cal` bench, and it found the same trip codes again. On the earlier comparator it took 88, 80 and 91 CPU seconds, against 551, 418 and 576 s before the slices were folded. Mismatch and the crossed corners were not run.
