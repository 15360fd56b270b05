from pathlib import Path

import numpy as np
import pytest
import skrf

from mimet import channel, spice
from mimet.link import farend, network

ROOT = Path(__file__).resolve().parents[1]
PORTS = channel.NEAR_PORTS + channel.FAR_PORTS
DT = 62.5e-12 / 64


def ideal_lines(freq, delay):
    s = np.zeros((len(freq), 12, 12), dtype=complex)
    for k in range(6):
        s[:, k, k + 6] = s[:, k + 6, k] = np.exp(-2j * np.pi * freq * delay)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50.0)


def matched(far=None):
    loads = {name: network.Source(100.0, 25.0) for name in ("a1_n", "vi_n", "a2_n")}
    loads.update({name: network.Load(shunt=1 / 50) for name in ("a1_f", "vi_f", "a2_f")})
    loads.update(far or {})
    return loads


# terminations

def test_ideal_lines_halve_and_delay():
    freq = np.arange(0, 40) * 0.5e9
    delay = 200e-12
    result = network.terminate(ideal_lines(freq, delay), matched())
    assert np.allclose(result.victim, 0.5 * np.exp(-2j * np.pi * freq * delay), atol=1e-12)
    assert np.allclose(result.a1, 0, atol=1e-12)
    assert np.allclose(result.a2, 0, atol=1e-12)
    assert np.allclose(result.input_impedance, 100.0, atol=1e-9)


def test_open_far_end_doubles_the_victim():
    freq = np.arange(1, 40) * 0.5e9
    delay = 200e-12
    loads = matched({"vi_f": network.Load()})
    result = network.terminate(ideal_lines(freq, delay), loads)
    assert np.allclose(result.victim, np.exp(-2j * np.pi * freq * delay), atol=1e-9)

    # at dc the open pair has no differential path at all
    with pytest.raises(ValueError, match="singular"):
        network.terminate(ideal_lines(np.array([0.0, 1e9]), delay), loads)


def test_differential_load_and_shunt():
    # far end of 100 ohm differential alone, common mode open: matched for the differential wave
    freq = np.arange(1, 20) * 0.5e9
    loads = matched({"vi_f": network.Load(differential=100.0)})
    result = network.terminate(ideal_lines(freq, 100e-12), loads)
    assert np.allclose(np.abs(result.victim), 0.5, atol=1e-9)


def coupled_lines(freq, delay, coupling_ohm):
    # ideal 50-ohm lines with a resistor from a1_fp to vi_fp
    theta = 2 * np.pi * freq * delay
    y = np.zeros((len(freq), 12, 12), dtype=complex)
    for k in range(6):
        near, far = k, k + 6
        y[:, near, near] = y[:, far, far] = -1j / (50 * np.tan(theta))
        y[:, near, far] = y[:, far, near] = 1j / (50 * np.sin(theta))
    a, b = PORTS.index("a1_fp"), PORTS.index("vi_fp")
    g = 1 / coupling_ohm
    y[:, a, a] += g
    y[:, b, b] += g
    y[:, a, b] -= g
    y[:, b, a] -= g
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=skrf.network.y2s(y, 50.0), z0=50.0)


def test_known_far_end_coupling():
    freq = np.array([0.3e9, 1.1e9, 2.3e9, 7.7e9])
    delay, r = 170e-12, 300.0
    result = network.terminate(coupled_lines(freq, delay, r), matched())

    # a1_fp sees +0.5 V delayed behind 50 ohm and its 50-ohm load, vi_fp sees 25 ohm
    e = np.exp(-2j * np.pi * freq * delay)
    va = 0.01 * e / (1 / 25 + 1 / r - 25 / (r * (25 + r)))
    vb = va * 25 / (25 + r)
    assert np.allclose(result.a1, vb, rtol=1e-9)
    assert np.allclose(result.a2, 0, atol=1e-12)
    assert np.abs(result.a1).min() > 0.015


def test_bad_terminations_fail():
    freq = np.arange(0, 10) * 1e9
    lines = ideal_lines(freq, 100e-12)
    loads = matched()
    del loads["a2_f"]
    with pytest.raises(ValueError, match="a2_f"):
        network.terminate(lines, loads)
    with pytest.raises(ValueError, match="Source"):
        network.terminate(lines, matched({"a1_n": network.Load(shunt=0.02)}))
    with pytest.raises(ValueError, match="frequencies"):
        network.terminate(lines, matched({"vi_f": network.Load(shunt=np.ones(3))}))


# ngspice tables and decks

def write_table(path, freq, columns, garble=None):
    header = "frequency" + "".join(f" v{k} v{k}" for k in range(columns))
    rows = [" ".join(f"{x:.6e}" for x in [f] + [1.0, 0.5] * columns) for f in freq]
    text = "\n".join([header] + rows) + "\n"
    path.write_text(garble(text) if garble else text)


def test_table_reads(tmp_path):
    freq = np.array([1e9, 2e9, 3e9])
    write_table(tmp_path / "t.txt", freq, 2)
    assert np.allclose(network.read_ac_table(tmp_path / "t.txt", 2, freq), 1.0 + 0.5j)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("5.000000e-01", "5.0e-0x1", 1),
    lambda text: text.replace("5.000000e-01", "nan", 1),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.rsplit(" ", 2)[0] + "\n",
    lambda text: text.replace("2.000000e+09", "2.100000e+09"),
    lambda text: "",
])
def test_garbled_tables_fail(tmp_path, garble):
    freq = np.array([1e9, 2e9, 3e9])
    write_table(tmp_path / "t.txt", freq, 2, garble)
    with pytest.raises(network.NetworkError):
        network.read_ac_table(tmp_path / "t.txt", 2, freq)


def test_missing_table_fails(tmp_path):
    with pytest.raises(network.NetworkError, match="not found"):
        network.read_ac_table(tmp_path / "none.txt", 2, np.array([1e9, 2e9]))


# pads

def fake_pad(tmp_path, body):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt esd_pad pad vdd vss\n" + body + "\n.ends\n")
    return header, netlist


def test_capacitor_pad(tmp_path):
    header, netlist = fake_pad(tmp_path, "cpad pad vss 150f")
    freq = np.arange(0, 65) * 1e9
    y = network.pad_admittance(header, netlist, tmp_path / "run", freq, 0.35)
    assert np.allclose(y, 2j * np.pi * freq * 150e-15, rtol=1e-9, atol=1e-15)


def test_pad_bias(tmp_path):
    # i = 1 mA/V^2 * v^2 to vss and a resistor to vdd: g = 2 mA/V^2 * bias + 1/1k
    header, netlist = fake_pad(tmp_path, "bpad pad vss i=1m*v(pad,vss)*v(pad,vss)\nrtop pad vdd 1k")
    freq = np.array([0.0, 1e9, 2e9])
    for bias in (0.2, 0.5):
        y = network.pad_admittance(header, netlist, tmp_path / f"run{bias}", freq, bias)
        assert np.allclose(y, 2e-3 * bias + 1e-3, rtol=1e-6)


def test_pad_failures(tmp_path):
    header, netlist = fake_pad(tmp_path, "cpad pad vss 150f")
    with pytest.raises(network.NetworkError, match="not found"):
        network.pad_admittance(tmp_path / "none", netlist, tmp_path / "run", np.array([0.0, 1e9]), 0.3)
    with pytest.raises(ValueError):
        network.pad_admittance(header, netlist, tmp_path / "run", np.array([0.0, 1e9, 3e9]), 0.3)
    header, netlist = fake_pad(tmp_path, "xbad pad vss nosuchcell")
    with pytest.raises(network.NetworkError):
        network.pad_admittance(header, netlist, tmp_path / "run", np.array([0.0, 1e9]), 0.3)


# time domain

def ramp_through_delayed_low_pass(t, start, rise, delay, tau):
    def integral(x):
        x = np.maximum(x, 0.0)
        return x - tau * (1 - np.exp(-x / tau))
    return (integral(t - start - delay) - integral(t - start - rise - delay)) / rise


def test_edge_through_delayed_low_pass():
    freq = np.arange(0, 3201) * 20e6
    delay, tau, start, rise = 230e-12, 20e-12, 50e-12, 30e-12
    transfer = np.exp(-2j * np.pi * freq * delay) / (1 + 2j * np.pi * freq * tau)
    count = 4096
    edge = network.ramp(DT, count, start, rise)
    wave = network.edge_response(freq, transfer, edge, DT, count)
    t = DT * np.arange(count)
    expected = ramp_through_delayed_low_pass(t, start, rise, delay, tau)
    assert np.abs(wave - expected).max() < 0.005
    assert abs(t[np.argmax(wave > 0.5)] - t[np.argmax(expected > 0.5)]) <= DT


def test_edge_delay_given_or_found_is_the_same():
    freq = np.arange(0, 3201) * 20e6
    transfer = 0.8 * np.exp(-2j * np.pi * freq * 251.3e-12) / (1 + 2j * np.pi * freq * 15e-12)
    edge = network.ramp(DT, 2048, 20e-12, 15e-12)
    found = network.edge_response(freq, transfer, edge, DT, 2048)
    given = network.edge_response(freq, transfer, edge, DT, 2048, delay=100e-12)
    assert abs(network.bulk_delay(freq, transfer) - 266.3e-12) < 0.2e-12
    assert np.abs(found - given).max() < 1e-4
    assert abs(found[-1] - 0.8) < 1e-6


def test_edge_input_failures():
    freq = np.arange(0, 3201) * 20e6
    transfer = np.exp(-2j * np.pi * freq * 100e-12)
    edge = network.ramp(DT, 1024, 20e-12, 15e-12)
    with pytest.raises(ValueError, match="dc"):
        network.edge_response(freq[1:], transfer[1:], edge, DT, 1024)
    with pytest.raises(ValueError, match="reach"):
        network.edge_response(freq[:2000], transfer[:2000], edge, DT, 1024)
    with pytest.raises(ValueError, match="finite"):
        network.edge_response(freq, np.where(freq == 1e9, np.nan, transfer), edge, DT, 1024)
    with pytest.raises(ValueError, match="count"):
        network.edge_response(freq, transfer, edge, DT, 512)
    with pytest.raises(ValueError, match="carry"):
        network.edge_response(freq, transfer, edge[::10], 10e-12, 200)


# the real ladder

def nearest(grid, points):
    index = np.abs(grid[:, None] - points[None, :]).argmin(axis=0)
    assert np.allclose(grid[index], points, rtol=1e-9)
    return index


@pytest.fixture(scope="module")
def ladder():
    return farend.channel_network(100e6 * np.arange(641))


def test_real_ladder_matches_the_generator(ladder, tmp_path):
    (tmp_path / "ac").mkdir()
    tables, _ = channel.ngspice(channel.ac_deck(ROOT / "benches" / "channel.sp"), ["ac.txt"], tmp_path / "ac")
    freq, responses = channel.ladder_responses(tables["ac.txt"])
    common = np.arange(1, 41) * 0.5e9
    ours = 2 * network.terminate(ladder, matched()).victim[nearest(ladder.f, common)]
    theirs = responses["sdd21"][nearest(freq, common)]
    assert np.abs(channel.db(ours) - channel.db(theirs)).max() < 0.1
    phase = np.angle(ours / theirs)
    assert np.abs(phase / (2 * np.pi * common)).max() < 1e-12


def test_real_ladder_edge_matches_a_transient(ladder, tmp_path):
    start, rise, stop = 100e-12, 15e-12, 2.5e-9
    sources = {}
    for conductor, sign in zip(channel.LANES["vi"], (1, -1)):
        sources[conductor] = f"pwl(0 0 {start * 1e12:g}p 0 {(start + rise) * 1e12:g}p {0.5 * sign:g})"
    deck = channel.deck("ladder edge", ROOT / "benches" / "channel.sp", channel.instance("x", sources),
                        f"tran 1p {stop * 1e9:g}n 0 1p", {"vd": "v(x_vi_fp) - v(x_vi_fn)"}, "edge.txt")
    tables, _ = channel.ngspice(deck, ["edge.txt"], tmp_path)
    transient = tables["edge.txt"]

    count = 10240
    wave = network.edge_response(ladder.f, network.terminate(ladder, matched()).victim,
                                 network.ramp(DT, count, start, rise), DT, count)
    t = DT * np.arange(count)
    keep = t <= stop
    simulated = np.interp(t[keep], transient[:, 0], transient[:, 1])
    step = simulated[-1]
    assert 0.45 < step < 0.5
    assert np.abs(wave[keep] - simulated).max() < 0.01 * step


def test_real_ladder_crosstalk_matches_a_transient(ladder, tmp_path):
    """An aggressor's far-end crosstalk through the terminated ladder against a transient of the
    ladder with the same terminations: a bench driver behind 45-ohm legs, 0.2 pF pads, 100 ohm at
    every far end and the victim's near end on 50 ohm a pin."""
    start, rise, stop, swing, pad = 100e-12, 20e-12, 2.5e-9, 0.45, 0.2e-12
    names = channel.NEAR_PORTS + channel.FAR_PORTS
    lines = ["X " + " ".join(names) + " channel"]
    for conductor, sign in zip(channel.LANES["a1"], (1, -1)):
        level = swing if sign > 0 else 0.0
        other = 0.0 if sign > 0 else swing
        lines.append(f"V{conductor} s{conductor} 0 pwl(0 {other:g} {start * 1e12:g}p {other:g} "
                     f"{(start + rise) * 1e12:g}p {level:g})")
        lines.append(f"R{conductor} s{conductor} {names[conductor]} 45")
    for conductor in channel.LANES["a2"]:
        lines.append(f"Ra2{conductor} {names[conductor]} 0 45")
    for conductor in channel.LANES["vi"]:
        lines.append(f"Rvi{conductor} {names[conductor]} 0 50")
    for index, node in enumerate(names):
        lines.append(f"Cpad{index} {node} 0 {pad:g}")
    for lane, (p, n) in channel.LANES.items():
        lines.append(f"Rfar_{lane} {names[p + 6]} {names[n + 6]} 100")
    deck = channel.deck("ladder crosstalk", ROOT / "benches" / "channel.sp", lines, f"tran 1p {stop * 1e9:g}n 0 1p",
                        {"vx": "v(vi_fp) - v(vi_fn)"}, "crosstalk.txt")
    tables, _ = channel.ngspice(deck, ["crosstalk.txt"], tmp_path)
    transient = tables["crosstalk.txt"]

    shunt = 2j * np.pi * ladder.f * pad
    aggressor = network.Source(differential=90.0, common=22.5, shunt=shunt)
    loads = {"vi_n": network.Source(differential=100.0, common=25.0, shunt=shunt), "a1_n": aggressor,
             "a2_n": aggressor, "a1_f": network.Load(shunt=shunt, differential=100.0),
             "vi_f": network.Load(shunt=shunt, differential=100.0), "a2_f": network.Load(shunt=shunt, differential=100.0)}
    count = 10240
    wave = network.edge_response(ladder.f, network.terminate(ladder, loads).a1,
                                 network.ramp(DT, count, start, rise, 2 * swing), DT, count)
    t = DT * np.arange(count)
    keep = t <= stop
    simulated = np.interp(t[keep], transient[:, 0], transient[:, 1])
    assert 5e-3 < np.max(np.abs(simulated)) < 0.1
    assert farend.crosstalk_error_pct(wave[keep], simulated) < 10.0

    # a crosstalk term half again too large is caught
    assert farend.crosstalk_error_pct(1.5 * wave[keep], simulated) > 10.0


def test_crosstalk_error_of_known_waves():
    transient = np.sin(np.linspace(0, np.pi, 100)) * 0.02
    assert farend.crosstalk_error_pct(transient, transient) == 0.0
    assert farend.crosstalk_error_pct(2 * transient, transient) == pytest.approx(100.0)
    assert farend.crosstalk_error_pct(-transient, transient) == pytest.approx(200.0)
    with pytest.raises(farend.FarEndError):
        farend.crosstalk_error_pct(transient[:-1], transient)
    with pytest.raises(farend.FarEndError):
        farend.crosstalk_error_pct(transient, np.zeros(100))
    with pytest.raises(farend.FarEndError):
        farend.crosstalk_error_pct(np.full(100, np.nan), transient)

