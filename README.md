# MIMET

MIMET is a 16 Gb/s NRZ transmitter slice for the retimer of a four-lane optical module, designed on the ASAP7 predictive FinFET PDK at 0.70 V (0.665 to 0.735 V, -5 to 105 C). It drives a short differential trace to the modulator driver. The output stage is a source-series-terminated (SST) voltage-mode driver with a main and a post-cursor tap, 24 segments a side. Its supply VDRV comes from a PMOS-pass regulator that follows a bench reference. A replica of the driver legs, trimmed against a bench 50-ohm resistor by an offset-trimmed StrongARM comparator, sets the impedance of every leg, so swing and output impedance hold over corners.

Every block of the data path is transistors in ngspice. The lane bench carries PRBS7 from the 16:8 stage's output word through the retimer, the quarter-rate mux, the predrivers, the driver, the pads and a three-lane coupled channel with both neighbours switching, and compares the received bits with those sent.

## Block diagram

```
 d[7:0] @2 GHz ─► retimer8to4 ─ s[3:0] @4 Gb/s ─► mux4to1 ─ dm, dp ─► predriver ─► sst_driver ─► esd_pad ─► channel ─► esd_pad ─► 100 ohm
 ck2, ck2b ─────► clkbuf ─────────┴── ck4 phases ───┘                               ▲  (3 lanes, 2 aggressors)
 vref ─► regulator ─ VDRV ──────────────────────────────────────────────────────────┤
 rcal ─► replica ─► strongarm ─ cal_out ─► codes ───────────────────────────────────┘
```

## Results

Every figure below comes from the schematic: transistors in ngspice with ideal resistors and capacitors spread over corners and 0.15 fF on every local net, with no layout. All of them were printed by one CI sign-off run (`signoff run signoff/mimet.toml`, commit 69ecfa1), by the bench named in the last column. The lane compares 127 bits of PRBS7 after a lead-in of 16, so its error count proves no low error rate.

| Figure | Specification | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors, both aggressors on | 0 | 0 of 127 | not run | 0 of 127 | `lane` |
| far-end eye height | at least 80 mV at ss | 191 mV | not run | 212 mV | `lane` |
| far-end eye width | at least 0.55 UI at ss | 0.84 UI | not run | 0.81 UI | `lane` |
| energy, regulator, replica and clock buffers included | at most 0.8 pJ/bit at tt | 0.205 pJ/bit | not run | 0.232 pJ/bit | `lane` |
| bit errors, every wire load doubled | 0 | 0 of 127 | not run | 0 of 127 | `lane` |
| eye height and energy, every wire load doubled | 80 mV at ss, 0.8 pJ/bit at tt | 177 mV, 0.217 pJ/bit | not run | 201 mV, 0.244 pJ/bit | `lane` |
| leg after trim, lowest and highest | 45 to 55 ohm | 49.80, 49.87 ohm | not run | 49.19, 49.38 ohm | `drv` |
| differential return loss to 8 GHz | at least 8 dB | 10.16 dB | not run | 10.13 dB | `drv` |
| the same, every wire load doubled | at least 8 dB | 9.73 dB | not run | 9.65 dB | `drv` |
| de-emphasis range and largest step | 0 to at least 6 dB, steps of at most 1.5 dB | 0 to 7.37 dB, 0.82 dB | not run | 0 to 7.34 dB, 0.82 dB | `drv` |
| launched swing, de-emphasis off | at least 0.35 Vppd, within 10% of tt | 0.452 Vppd | not run | 0.461 Vppd (+1.9%) | `drv` |
| VDRV settling after idle exit at k=14 | within 2% in 10 ns | 0 ns | not run | 0 ns | `reg` |
| legs at the codes found on the joined trim chain | 45 to 55 ohm (the project's own rows) | 49.85, 49.76 ohm | search fails | 49.52, 49.21 ohm | `cal` |
| arrival window of d after ck2 rises | 0 to 250 ps (datasheet, the project's own rows) | -7.5 to 257.5 ps | -7.5 to 260 ps | -5 to 257.5 ps | `retimer` |

VDRV never leaves the 2% band after idle exit, so the settling time reads 0 ns. "Not run" at ss: the trim search stops there on the rule that the straight and swapped halves of a leg search may differ by at most 8 codes (they end 14 apart), so every bench that needs codes stops before its deck. This stands first in the pending list, with its cause in the design notes.

The far-end eye at tt, drawn by the lane bench in the same run, and the channel's loss and crosstalk from its generator:

![far-end eye at tt](doc/img/eye_tt.png)

![channel loss and crosstalk](doc/img/channel_loss.png)


## Status

The data path, the regulator, the replica chain and the comparator are first-cut transistor designs, and the lane, driver and regulator benches run on them at every corner. The SystemVerilog logic, the link model, the mismatch bench, the logic's OpenROAD flow, the planted faults and the xschem drawings of the leaf cells are not built yet. Until the logic and the model exist, the benches find their trim codes by a transistor search of the replica chain (`mimet/cal.py`), and the post code is fixed at 8. At ss that search stops on its own 8-code rule, so the ss rows are open. Every open row is in `signoff/pending` with its reason.

## Use

Two commands set up a fresh machine and run the design. The first runs the whole lane at the typical corner, the second runs the tests.

```
make lane
make test
```

Both create a Python environment in `build/venv` from `requirements.txt` on first use. `make lane` runs `signoff sim signoff/mimet.toml lane --corner tt` and prints the lane's figures; it takes about 17 minutes on one core, most of it the transient of about 2500 transistors and the channel, and 5 minutes of it the trim search. A block bench runs at one corner with `make bench BENCH=mux CORNER=ss`. `signoff run` runs only the benches that a row names (lane, drv, reg, cal and retimer), so the block benches mux, clock, slice, pad, regulator and comparator are run this way, by hand, and their figures are recorded in the block references. `make channel` regenerates the channel netlist and its loss plot.

The project needs these tools on the machine: ngspice 45 with OSDI support, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11, GNU make, and `signoff`, the sign-off command of this design flow. `signoff run signoff/mimet.toml` runs every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints with the reason for each entry.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits |
| `benches/` | block benches (ngspice decks) and the generated channel netlist |
| `mimet/` | lane, trim search, channel generator, measurement code |
| `tests/` | pytest suites, with inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block reference, datasheet, design review table and design notes |
