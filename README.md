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

RESULTS_TABLE

## Use

Two commands set up a fresh machine and run the design. The first runs the whole lane at the typical corner, the second runs the tests.

```
make lane
make test
```

Both create a Python environment in `build/venv` from `requirements.txt` on first use. `make lane` runs `signoff sim signoff/mimet.toml lane --corner tt` and prints the lane's figures; it takes about LANE_MINUTES minutes. A block bench runs at one corner with `make bench BENCH=mux CORNER=ss`. `make channel` regenerates the channel netlist and its loss plot.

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
