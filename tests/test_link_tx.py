import numpy as np
import pytest

from mimet.corner import Corner
from mimet.link import tx

UI = tx.UI
LATENCY = 8.3 * UI


def synthetic_wave(shift_ps=(0.0, 3.0, -2.0, 1.0), step_mv=400.0, tau=8e-12, latency=LATENCY, tail=0.0,
                   tail_tau=200e-12):
    """A launched wave with one exponential edge for each planned edge, each phase shifted,
    and a slow tail of `tail` of each step."""
    bits, edges = tx.edge_plan()
    t0 = tx.t_first_bit()
    t = np.arange(0.0, t0 + (edges[-1].bit + tx.LATENCY_ALLOWANCE_BITS + tx.SETTLE_BITS) * UI, 0.5e-12)
    v = np.full(t.size, -0.2)
    for edge in edges:
        start = t0 + edge.bit * UI + latency + shift_ps[edge.phase] * 1e-12
        step = (step_mv if edge.rising else -step_mv) * 1e-3
        v += np.where(t > start, step * (1 - np.exp(-(t - start) / tau)), 0.0)
        v += np.where(t > start, -tail * step * np.exp(-(t - start) / tail_tau), 0.0)
    return t, v, bits, edges, t0


def test_every_phase_rises_and_falls_once():
    bits, edges = tx.edge_plan()
    assert bits.size % 8 == 0
    assert sorted((edge.phase, edge.rising) for edge in edges) == sorted(
        (phase, rising) for phase in range(4) for rising in (False, True))
    assert [edge.rising for edge in edges] == [True, False] * 4
    for edge in edges:
        assert bits[edge.bit] == edge.rising and bits[edge.bit - 1] != edge.rising


def test_edges_are_cut_per_phase_with_their_latency():
    t, v, bits, edges, t0 = synthetic_wave()
    low, high, rise, fall, vdrv, latency = tx.launched_edges(t, v, np.full(t.size, 0.45), bits, edges, t0)
    assert latency == pytest.approx(LATENCY + 8e-12 * np.log(2), abs=0.3e-12)
    assert low == pytest.approx(-0.2, abs=1e-6)
    assert high == pytest.approx(0.2, abs=1e-5)
    assert rise.shape == fall.shape == (4, rise.shape[1])
    for phase in range(4):
        assert rise[phase, -1] == pytest.approx(0.4, abs=1e-5)
        assert fall[phase, -1] == pytest.approx(-0.4, abs=1e-5)
        assert rise[phase, 0] == pytest.approx(0.0, abs=1e-9)

    # phase 1 leaves 3 ps late and phase 2 2 ps early: the half-way points show it
    def half(response):
        return np.argmax(np.abs(response) > 0.2) * tx.DT

    assert half(rise[1]) - half(rise[0]) == pytest.approx(3e-12, abs=1.1 * tx.DT)
    assert half(fall[2]) - half(fall[0]) == pytest.approx(-2e-12, abs=1.1 * tx.DT)


def test_an_edge_that_does_not_settle_fails():
    t, v, bits, edges, t0 = synthetic_wave(tau=300e-12)
    with pytest.raises(tx.TxError, match="not settled|moves"):
        tx.launched_edges(t, v, np.full(t.size, 0.45), bits, edges, t0)


def test_a_slow_tail_is_measured_rather_than_refused():
    # 15% of each step comes in with 200 ps, 1.5% of the step or more over the last UI of a cut
    t, v, bits, edges, t0 = synthetic_wave(tail=0.15)
    low, high, rise, fall, _, _ = tx.launched_edges(t, v, np.full(t.size, 0.45), bits, edges, t0)
    # the tail is still coming in at the cut's end, so the step is short of 400 mV
    assert 0.35 < rise[0, -1] < 0.39
    assert -0.39 < fall[0, -1] < -0.35


def test_an_inverted_wave_is_measured_with_its_sign():
    t, v, bits, edges, t0 = synthetic_wave()
    low, high, rise, fall, _, _ = tx.launched_edges(t, -v, np.full(t.size, 0.45), bits, edges, t0)
    assert rise[0, -1] == pytest.approx(-0.4, abs=1e-5)
    assert fall[0, -1] == pytest.approx(0.4, abs=1e-5)


def test_a_dead_wave_fails():
    t, v, bits, edges, t0 = synthetic_wave()
    with pytest.raises(tx.TxError, match="steps"):
        tx.launched_edges(t, 1e-3 * v, np.full(t.size, 0.45), bits, edges, t0)


def test_a_garbled_wave_fails():
    t, v, bits, edges, t0 = synthetic_wave()
    v[100] = np.nan
    with pytest.raises(tx.TxError, match="non-finite"):
        tx.launched_edges(t, v, np.full(t.size, 0.45), bits, edges, t0)
    with pytest.raises(tx.TxError, match="one length"):
        tx.launched_edges(t, v[:-1], np.full(t.size, 0.45), bits, edges, t0)
    with pytest.raises(tx.TxError, match="edges"):
        tx.launched_edges(t, np.nan_to_num(v), np.full(t.size, 0.45), bits, edges[:-1], t0)


def test_deck_loads_each_pad_to_the_held_level(tmp_path):
    corner = Corner("ss", 0.665, 105, {"vref_scale": 0.99})
    codes = {"pu_code": 91, "pd_code": 87, "cmp_trim": 64}
    bits, edges, t_stop = tx.write_edge_deck(tmp_path / "tx_edges_k14.sp", corner, tmp_path / "h.sp", tmp_path / "n.sp",
                                             codes, 14, parents=[tmp_path / "p.sp"])
    text = (tmp_path / "tx_edges_k14.sp").read_text()
    assert "vcm cm 0 0.22275" in text
    assert "rrefp txp cm 50" in text and "rrefn txn cm 50" in text
    assert "channel" not in text
    assert t_stop == pytest.approx(tx.t_first_bit() + (edges[-1].bit + tx.LATENCY_ALLOWANCE_BITS + tx.SETTLE_BITS) * UI)
    # post code 14 ties every post pin high
    assert all(f"vpost{i} post{i}_src 0 0.665" in text for i in range(14))


def write_sweep(path, freq, columns, complex_values=True):
    names = [name for name in columns for _ in range(2 if complex_values else 1)]
    rows = [" frequency " + " ".join(names)]
    for i, f in enumerate(freq):
        values = []
        for column in columns.values():
            values += [column[i].real, column[i].imag] if complex_values else [column[i]]
        rows.append(" ".join(f"{x:.10e}" for x in [f] + values))
    path.write_text("\n".join(rows) + "\n")


def test_driver_impedance_takes_the_reference_load_out(tmp_path):
    freq = tx.AC_STEP_HZ * np.arange(1, tx.ac_points() + 1)
    # a 100-ohm differential driver with 0.3 pF across its pads, and 25 ohm common mode
    driver = 1 / (1 / 100.0 + 1j * 2 * np.pi * freq * 0.3e-12)
    total = 1 / (1 / driver + 1 / 100.0)
    write_sweep(tmp_path / "differential.txt", freq, {"v(txp)": total / 2, "v(txn)": -total / 2})
    common = 1 / (1 / 25.0 + 1 / 25.0)
    write_sweep(tmp_path / "common.txt", freq, {"v(txp)": np.full(freq.size, common, complex),
                                                  "v(txn)": np.full(freq.size, common, complex)})
    found = tx.read_impedance(tmp_path)
    assert np.allclose(found.differential, driver, rtol=1e-8)
    assert np.allclose(found.common, 25.0, rtol=1e-8)


def test_a_sweep_with_other_columns_or_rows_fails(tmp_path):
    freq = tx.AC_STEP_HZ * np.arange(1, tx.ac_points() + 1)
    write_sweep(tmp_path / "a.txt", freq, {"v(txp)": np.ones(freq.size, complex)})
    with pytest.raises(tx.TxError, match="columns"):
        tx.read_sweep(tmp_path / "a.txt", ["v(txp)", "v(txn)"])
    write_sweep(tmp_path / "b.txt", freq[:-1], {"v(txp)": np.ones(freq.size - 1, complex)})
    with pytest.raises(tx.TxError, match="rows"):
        tx.read_sweep(tmp_path / "b.txt", ["v(txp)"])
    (tmp_path / "c.txt").write_text(" frequency v(txp) v(txp)\n1e9 nan 0\n")
    with pytest.raises(tx.TxError):
        tx.read_sweep(tmp_path / "c.txt", ["v(txp)"])
    with pytest.raises(tx.TxError, match="not found"):
        tx.read_sweep(tmp_path / "missing.txt", ["v(txp)"])


def test_noise_density_is_the_square_of_the_spectrum(tmp_path):
    freq = tx.AC_STEP_HZ * np.arange(1, tx.ac_points() + 1)
    write_sweep(tmp_path / "noise.txt", freq, {"onoise_spectrum": np.full(freq.size, 2e-9)}, complex_values=False)
    found_freq, density = tx.read_noise(tmp_path)
    assert np.allclose(found_freq, freq)
    assert np.allclose(density, 4e-18)


def held_log(dm, dmb, dp, dpb, txp, txn):
    return "\n".join(f"{name}_v = {value}" for name, value in
                     (("dm", dm), ("dmb", dmb), ("dp", dp), ("dpb", dpb), ("txp", txp), ("txn", txn)))


def test_a_held_deck_must_hold_its_bit_at_the_rails():
    assert tx.check_held(held_log(0.7, 0.0, 0.0, 0.7, 0.3385, 0.1122), 1, 0.7, 0.2263) == pytest.approx(0.2263)
    with pytest.raises(tx.TxError, match="not at its rail"):
        tx.check_held(held_log(0.35, 0.35, 0.0, 0.7, 0.3385, 0.1122), 1, 0.7, 0.2263)
    # the bit the deck holds decides which rail each input must sit at
    with pytest.raises(tx.TxError, match="not at its rail"):
        tx.check_held(held_log(0.7, 0.0, 0.0, 0.7, 0.3385, 0.1122), 0, 0.7, 0.2263)
    # a slow driver's edge deck may still be 6% short of its DC level, not 13% either way
    assert tx.check_held(held_log(0.7, 0.0, 0.0, 0.7, 0.3385, 0.1122), 1, 0.7, 0.2400) == pytest.approx(0.2263)
    for launched in (0.26, 0.20):
        with pytest.raises(tx.TxError, match="launched against"):
            tx.check_held(held_log(0.7, 0.0, 0.0, 0.7, 0.3385, 0.1122), 1, 0.7, launched)
    with pytest.raises(tx.TxError, match="held deck"):
        tx.check_held("dm_v = 0.7", 1, 0.7, 0.2263)


@pytest.mark.parametrize("kind, analysis", [("levels", "op"), ("differential", "ac lin"), ("common", "ac lin"),
                                            ("noise", "noise v(txp, txn) idiff")])
def test_each_held_deck_runs_one_analysis(tmp_path, kind, analysis):
    corner = Corner("ff", 0.735, -5, {"vref_scale": 1.01})
    codes = {"pu_code": 30, "pd_code": 31, "cmp_trim": 64}
    path = tmp_path / f"{kind}.sp"
    tx.write_held_deck(path, corner, tmp_path / "h.sp", tmp_path / "n.sp", codes, 0, 1, kind, parents=[tmp_path / "p.sp"])
    control = path.read_text().split(".control")[1].splitlines()
    analyses = [line for line in control if line.split()[:1] in (["op"], ["ac"], ["noise"])]
    assert len(analyses) == 1 and analyses[0].startswith(analysis)
    text = path.read_text()
    assert ("klu" in text) == (kind != "noise")
    if kind == "common":
        assert "icmp 0 txp dc 0 ac 0.5" in text and "idiff txn txp dc 0 ac 0" in text
    with pytest.raises(tx.TxError, match="no held deck"):
        tx.write_held_deck(path, corner, tmp_path / "h.sp", tmp_path / "n.sp", codes, 0, 1, "transient")

