# Pad with ESD clamps

The pad cell holds the 150 fF pad plate and two transistor clamps. A gate-grounded NMOS clamps the pad to vss and a PMOS with its gate on vdd clamps it to vdd. Both gates are tied to their own source, so neither clamp conducts for a pad between vss and vdd. The cell is placed at both ends of every lane.

Subcircuit line: `esd_pad pad vdd vss`.

| Instance | Device | Purpose |
|---|---|---|
| Cpad | 150 fF·cap_scale | pad plate, ideal |
| Mesdn | nmos_rvt, 2660 fins | clamp to vss |
| Mesdp | pmos_rvt, 2660 fins | clamp to vdd |

In this kit the off-state drain capacitance of a gate-tied device is about 0.0113 fF a fin at tt and does not change with bias or threshold flavour. The two clamps are therefore sized to 2660 fins each, which gives the 60 fF ESD budget at tt. The rvt flavour costs no capacitance and leaks six to eight times less than lvt at 105 C.

## Testbench

`benches/pad.sp` biases one cell at 0.11 V and another at 0.34 V, the low and high pad levels of the driver, each through 50 ohm from a source that also carries the ac drive. The capacitance is Im(Y)/(2·pi·f) at 8 GHz. `esd_cap_ff` is the worst pad capacitance less the plate as simulated (150 fF·cap_scale). Leakage is read from a third cell with its own supplies while the pad is swept from 0 to 0.45 V. `pad_leak_na` is the larger clamp current at 0.45 V, because the two clamp currents partly cancel at the pad (`pad_leak_net_na`), and `pad_leak_max_na` is the larger clamp current over the sweep.

Run with `signoff sim signoff/mimet.toml pad --corner tt` (and ss, ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| pad_cap_ff | 210.0 | 221.2 | 198.8 |
| esd_cap_ff | 60.0 | 56.2 | 63.8 |
| leak_nmos_na (0.45 V) | 26.2 | 391 | 11.8 |
| leak_pmos_na (0.45 V) | 27.1 | 949 | 5.0 |
| pad_leak_na | 27.1 | 949 | 11.8 |
| pad_leak_net_na | 0.9 | 559 | 6.9 |
| pad_leak_max_na | 47.7 | 1415 | 11.8 |

The bench also reads the whole pad node of one side of the driver: the pad cell and the pad ends of the 48 half slices' trim networks, with the pull-up or the pull-down active and its code at 0 and at 127. `pad_node_ff` is the worst of these, 283, 293 and 273 fF at tt, ss and ff (`signoff sim signoff/mimet.toml pad`, schematic, with the trim network shared by both legs), against the budget of 297 fF nominal and 327 fF at ss.

The capacitance is the same at both bias points, because the kit's device capacitance does not depend on bias. The worst leakage is 1.4 uA at ss and 105 C (pad at 0 V, PMOS clamp), which moves a 50-ohm leg by 70 uV.

## Crossed corners

Outside CI, `make crossed` runs the bench once at four crossed corners. Each keeps the process of a locked corner and moves supply, temperature or the passives to the other end of the specification's range. The columns below are ss at -5 C, ff at 0.665 V and 105 C, ss with resistors 15% and capacitors 10% low, and ff with both high by the same amounts. Every other setting is that of the locked corner. The pad passes when the larger clamp current over the sweep stays under 22 uA, which is 1% of the 2.2 mA that a leg carries. Figures are from the schematic at commit 36b9af9 (the first two columns) and 0b4be5e, with the pad node figures of the shared trim network.

| Figure | ss, -5 C | ff, 0.665 V, 105 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| pad_cap_ff | 221.2 | 198.8 | 191.2 | 228.8 |
| esd_cap_ff | 56.2 | 63.8 | 56.2 | 63.8 |
| pad_leak_na | 5.1 | 1507 | 949 | 11.8 |
| pad_leak_max_na | 5.1 | 2516 | 1415 | 11.8 |
| pad_node_ff | 292.9 | 272.6 | 260.5 | 304.5 |

The pad passes at all four crossings. The worst leakage is 2.5 uA, with the fast devices at 105 C and the pad at 0 V, which moves a 50-ohm leg by 0.13 mV. The highest capacitance is at ff with high passives, where the plate is at its largest and the clamps at their ff value. There the pad node with the driver reads 304.5 fF, which the return loss of the `drv` bench has not been run against.
