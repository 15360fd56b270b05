# Channel network of the link model

The package `mimet.link.network` gives the link model the channel that the lane simulates. It measures the ladder's 12-port S-parameters and the pads' small-signal admittance in ngspice, terminates the 12-port with the lane's own sources and loads, and turns each transfer into a far-end response to an edge. It imports no bench.

## 12-port network

`ladder_network(channel_netlist, folder, step_hz=20e6, stop_hz=64e9)` writes one deck that includes the channel subcircuit once and drives its 12 ports in turn, each with a 1 A ac current source while every other port is open. Each drive is one `ac lin` sweep from step_hz to stop_hz, and wrdata writes the 12 port voltages with 15 digits. These voltages are the Z matrix, which scikit-rf converts to S-parameters on 50 ohm. The ports keep the subcircuit's order.

| Ports | Lane end |
|---|---|
| 1, 2 (a1_np, a1_nn) | aggressor 1, near end |
| 3, 4 (vi_np, vi_nn) | victim, near end |
| 5, 6 (a2_np, a2_nn) | aggressor 2, near end |
| 7 to 12 | the same lanes at the far end |

Each port has 1 Tohm to ground, because the ladder has no DC path to ground of its own and the operating point needs one. With the ports open, Z has no DC value, so the DC point of S is extrapolated. The real part of S is even in frequency and its imaginary part is odd, so S(0) is taken as the constant term of a polynomial in f² through the first three points, and it is real. The grid then starts at 0 Hz.

The call fails on an ngspice error line or a missing end marker, on a missing table, on a table with a wrong header, row count or frequency grid, and on an entry that is not a finite number.

On the 72-section ladder at 20 MHz steps to 64 GHz (3200 points for each port), ngspice took 112.6 CPU seconds, and the call took 136 s of wall time. This was run once, at commit 18c2fc2, beside a lane transient on a machine shared with other work. The DC transmission of each conductor is 0.963, which is its 3.82 ohm in series between 50-ohm ports.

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

`tests/test_link_network.py` runs without the kit. Only ngspice is needed.

| Test | Known answer | Result |
|---|---|---|
| three uncoupled ideal 50-ohm lines, 200 ps, 50-ohm sources and loads, DC to 19.5 GHz | victim 0.5·e^(-jωT), aggressors 0, input impedance 100 ohm | within 1e-12 |
| ideal lines with 300 ohm between a1_fp and vi_fp | aggressor 1 from the nodal solution by hand | within 1e-9 relative |
| victim far end open, and 100 ohm differential alone | victim e^(-jωT), and magnitude 0.5 | within 1e-9. At DC the open pair is singular and fails |
| resistive 12-port netlist with 1 pF at each near port, through ngspice | S from its Y matrix in numpy | within 1e-9, DC point within 1e-6 and real |
| pad of 150 fF | Y = jωC | within 1e-9 |
| pad of i = 1 mA/V²·v² with 1 kohm to vdd, at 0.2 V and 0.5 V | g = 2 mA/V²·bias + 1 mS | within 1e-6 |
| tables with a non-number, a NaN, a missing row, a short row, a wrong frequency or no text, a missing table, an unknown subcircuit, a missing netlist | failure | fail |
| 30 ps ramp through 230 ps of delay and a 20 ps first-order low pass | analytic step response | within 0.5% of the step (0.17% found), mid-level crossing within one step |
| real ladder at 100 MHz steps to 64 GHz, 50 ohm on every pin | Sdd21 of the generator's ac run, 0.5 to 20 GHz, within 0.1 dB and 1 ps | 1e-8 dB and 1e-7 ps |
| real ladder, a 15 ps ramp of ±0.5 V behind 50 ohm | ngspice transient of the ladder at a 0.5 ps step, to 2.5 ns | within 1% of the step at every point |

The two tests of the real ladder take about a minute together. With the 20 MHz network of the run above, the same edge differs from the transient by 0.79 mV at most on a step of 474.8 mV (0.17%), at 369 ps, and a network at 200 MHz steps to 20 GHz agrees with the generator's Sdd21 as closely as the 100 MHz one. These checks were run at commit 18c2fc2.
