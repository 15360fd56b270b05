# Channel network of the link model

The link model's channel is the ladder that the lane simulates. `mimet.link.ladder` gives its 12-port S-parameters, and `mimet.link.network` measures the pads' small-signal admittance in ngspice, terminates the 12-port with the lane's own sources and loads, and turns each transfer into a far-end response to an edge. Neither imports a bench.

## 12-port network

`mimet.link.ladder.read_ladder` reads the generated `benches/channel.sp` element by element: at each node the ground capacitance with its dielectric R-C branches and the coupling capacitances, and in each section the DC resistance, the skin blocks (R in parallel with L) and the coupled inductance (the K elements). Every element must fall in a node or a section, or the read fails, so a netlist that the cascade does not read as written is refused. `mimet.link.ladder.network(freq)` then cascades the chain matrices of the nodes and sections in numpy and converts the result to S-parameters on 50 ohm, ports in the subcircuit's order.

| Ports | Lane end |
|---|---|
| 1, 2 (a1_np, a1_nn) | aggressor 1, near end |
| 3, 4 (vi_np, vi_nn) | victim, near end |
| 5, 6 (a2_np, a2_nn) | aggressor 2, near end |
| 7 to 12 | the same lanes at the far end |

The model takes it from 0 to 64 GHz in 20 MHz steps, with the DC point computed at 1 Hz, in about a second. The cascade gives the same impedances as ngspice's `.ac` of the netlist to a part in 1e6 (`tests/test_link_ladder.py`, victim near-end port driven, six ports read, 1 to 17 GHz). An earlier version drove each of the 12 ports in ngspice, which on the 72-section ladder at 20 MHz steps took 112.6 CPU s a run (commit 18c2fc2, beside a lane transient); twelve such runs in every model and lane run would have cost CI far more than the decks, and the cascade replaced them.

## Pads

`pad_admittance(header, netlist, folder, freq, bias_v)` includes a corner's header and netlist, as a bench run emits them, and places one `esd_pad` with its vdd pin on `{vdd}` and vss on ground. A source at the pad holds bias_v and carries the ac drive, and the admittance is the current that flows into the pad. The frequency grid must rise in equal steps and can start at 0 Hz.

At tt (the header and netlist of the lane run of commit d715cbb, schematic), the pad is 210.0 fF at every bias tried. Its conductance is 74 nS at 0.35 V, and 0.64 µS and 0.96 µS at 0 V and 0.7 V. At 64 GHz the conductance rises to 0.37 µS at 0.35 V. This was run outside the bench, with the kit's BSIM-CMG model loaded at start-up as a bench run loads it.

## Terminations

`terminate(network, loads)` takes one termination for each lane end, keyed `a1_n`, `vi_n`, `a2_n`, `a1_f`, `vi_f` and `a2_f`. Every value is a number or an array over the network's frequencies.

| Termination | Fields | Meaning |
|---|---|---|
| `Source` | differential, common, shunt | differential Thevenin source with impedances Zd and Zc, and each pin's shunt admittance to ground |
| `Load` | shunt, differential | each pin's shunt admittance to ground and an impedance between the pins, common mode open |

A source is the symmetric two-pin network whose pin admittance is [[1, 1], [1, 1]]/(4 Zc) + [[1, -1], [-1, 1]]/Zd. Its open-circuit voltage is +V/2 on p and -V/2 on n. Two 45-ohm legs, as in the aggressors' bench drivers, are therefore Zd = 90 ohm and Zc = 22.5 ohm, with each pad's admittance as the shunt. The three near ends must be sources.

The result holds the transfers from each source's differential voltage to the victim's far-end differential voltage (`victim`, `a1`, `a2`). It also holds the victim's near-end differential input impedance, which is the impedance that the victim source's Zd sees, with its common-mode and shunt terms in place. The network is solved per frequency as (I − S + z0 (I + S) Yt) V = z0 (I + S) J. This is the nodal equation (Y + Yt) V = J multiplied by z0 (I + S), which stays finite at DC, where an ideal line is a short. A termination that leaves the network singular fails the call.

## Edge response

`edge_response(freq, transfer, source_edge, dt, count, delay=None)` gives the far-end response on the grid k·dt to an edge that is sampled on the same grid from t = 0 and held at its last value. The edge is taken as linear between its samples. `ramp(dt, count, start, rise)` gives a ramp on such a grid. The transfer must start at DC, rise in equal steps and reach 64 GHz.

1. The bulk delay is the slope of a straight line through the unwrapped phase up to 1 GHz, unless it is given. It is rounded to a whole number of steps and taken out of the transfer.
2. The transfer is interpolated linearly, in its real and imaginary parts, onto the FFT grid of count points. It is rolled off by a raised cosine from 48 to 64 GHz and is zero above.
3. It is multiplied by the spectrum of the edge's steps between samples and by sinc²(f·dt), which is the linear interpolation between samples.
4. The inverse FFT gives the change in each step. It is rotated back by the bulk delay and summed.

Because the bulk delay is a whole number of steps, putting it back is exact. The delay found for the victim of the 72-section ladder with 50 ohm on every pin is 266.2 ps.

## Tests

`tests/test_link_network.py` runs without the kit. Only ngspice is needed, and the three tests of the real ladder take about a minute together.

| Test | Known answer | Result |
|---|---|---|
| three uncoupled ideal 50-ohm lines, 200 ps, 50-ohm sources and loads, DC to 19.5 GHz | victim 0.5·e^(-jωT), aggressors 0, input impedance 100 ohm | within 1e-12 |
| ideal lines with 300 ohm between a1_fp and vi_fp | aggressor 1 from the nodal solution by hand | within 1e-9 relative |
| victim far end open, and 100 ohm differential alone | victim e^(-jωT), and magnitude 0.5 | within 1e-9. At DC the open pair is singular and fails |
| pad of 150 fF | Y = jωC | within 1e-9 |
| pad of i = 1 mA/V²·v² with 1 kohm to vdd, at 0.2 V and 0.5 V | g = 2 mA/V²·bias + 1 mS | within 1e-6 |
| tables with a non-number, a NaN, a missing row, a short row, a wrong frequency or no text, a missing table | failure | fail |
| 30 ps ramp through 230 ps of delay and a 20 ps first-order low pass | analytic step response | within 0.5% of the step (0.17% found), mid-level crossing within one step |
| real ladder (cascade) at 100 MHz steps to 64 GHz, 50 ohm on every pin | Sdd21 of the generator's ac run, 0.5 to 20 GHz, within 0.1 dB and 1 ps | passes |
| real ladder, a 15 ps ramp of ±0.5 V behind 50 ohm | ngspice transient of the ladder at a 1 ps step, to 2.5 ns | within 1% of the step at every point |
| real ladder, aggressor 1 from a bench driver behind 45-ohm legs, 0.2 pF pads, 100 ohm far ends, victim on 50 ohm a pin | ngspice transient of the same circuit | within 10% of the crosstalk's peak (2.65% found, on 18.1 mV), and a response half again larger fails |

With the network measured in ngspice at 20 MHz steps (commit 18c2fc2), the same edge differed from the transient by 0.79 mV at most on a step of 474.8 mV (0.17%), at 369 ps.
