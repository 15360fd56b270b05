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

The capacitance is the same at both bias points, because the kit's device capacitance does not depend on bias. The worst leakage is 1.4 uA at ss and 105 C (pad at 0 V, PMOS clamp), which moves a 50-ohm leg by 70 uV.
