from pathlib import Path

import numpy as np
import pytest

from mimet import lane, prbs
from mimet.corner import Corner
from mimet.link import farend, model, model_error_pct, tx
from mimet.link.model import DT, PHASES, UI, ModelError, Terms

CASES = Path(__file__).parent / "cases"
TYPICAL = Corner("tt", 0.7, 25.0, {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0,
                                        "vref_scale": 1.0, "rcal_scale": 1.0})
CODES = {"pu_code": 64, "pd_code": 64, "cmp_trim": 64}
LENGTH = 20 * PHASES
T_FIRST = 243.5e-12


def ramp(length, samples, final=1.0):
    return final * np.clip(np.arange(length) / samples, 0.0, 1.0)


def first_order(length, tau_ui, delay_ui=0.0):
    tau = (np.arange(length) / PHASES - delay_ui) / tau_ui
    return np.where(tau > 0, 1.0 - np.exp(-np.maximum(tau, 0.0)), 0.0)


def reference(count, bits, rise, fall):
    """Direct sum, each response held at its last value past its end."""
    out = np.zeros(count)
    for j in range(1, len(bits)):
        if bits[j] == bits[j - 1]:
            continue
        response = rise if bits[j] > bits[j - 1] else fall
        for m in range(j * PHASES, count):
            out[m] += response[min(m - j * PHASES, response.size - 1)]
    return out


def terms_from(rise, fall, crosstalk=None, low=-0.2, swing=0.4, victim_launch=438.7e-12,
               aggressor_launch=15.3e-12):
    quiet = np.zeros(8 * PHASES)
    crosstalk = crosstalk or {"a1": (quiet, quiet), "a2": (quiet, quiet)}
    return Terms("tt", T_FIRST, [low, low], [swing, swing], np.stack([rise, rise]),
                 np.stack([fall, fall]), crosstalk, victim_launch, aggressor_launch)


# superposition

def test_single_pulse():
    rise = ramp(LENGTH, 16)
    bits = np.array([0, 0, 1, 0, 0, 0, 0])
    out = model.superpose(6 * PHASES, bits, 0.0, rise, -rise)
    assert np.allclose(out[:2 * PHASES], 0.0)
    assert out[2 * PHASES + 8] == pytest.approx(0.5)
    assert out[3 * PHASES - 1] == pytest.approx(1.0)
    assert out[3 * PHASES + 8] == pytest.approx(0.5)
    assert np.allclose(out[3 * PHASES + 16:], 0.0)


def test_step_holds_its_last_value_past_the_response():
    rise = ramp(4 * PHASES, 16, final=0.3)
    bits = np.array([0] + [1] * 11)
    out = model.superpose(12 * PHASES, bits, 0.0, rise, -rise)
    assert np.allclose(out[5 * PHASES:], 0.3)
    assert np.allclose(out, reference(12 * PHASES, bits, rise, -rise))


def test_isi_pattern_matches_direct_sum_and_first_order_answer():
    rise = first_order(LENGTH, 1.5)
    bits = prbs.prbs7(40)
    count = 40 * PHASES
    out = model.superpose(count, bits, 0.0, rise, -rise)
    assert np.allclose(out, reference(count, bits, rise, -rise), atol=1e-12)

    # 0 1 0: one UI of a 1.5-UI exponential, then its decay
    out = model.superpose(6 * PHASES, np.array([0, 1, 0, 0, 0, 0]), 0.0, rise, -rise)
    top = 1 - np.exp(-1 / 1.5)
    assert out[2 * PHASES] == pytest.approx(top, rel=1e-3)
    assert out[3 * PHASES] == pytest.approx(top * np.exp(-1 / 1.5), rel=1e-3)


def test_each_mux_phase_launches_its_own_bits():
    bits = prbs.prbs7(48)
    rises = np.stack([first_order(LENGTH, 1.0 + 0.2 * p) for p in range(4)])
    falls = -np.stack([first_order(LENGTH, 0.8 + 0.1 * p) for p in range(4)])
    count = 48 * PHASES
    expected = np.zeros(count)
    for j in range(1, bits.size):
        if bits[j] == bits[j - 1]:
            continue
        response = rises[j % 4] if bits[j] > bits[j - 1] else falls[j % 4]
        for m in range(j * PHASES, count):
            expected[m] += response[min(m - j * PHASES, response.size - 1)]
    assert np.allclose(model.superpose(count, bits, 0.0, rises, falls), expected, atol=1e-12)

    # one phase's responses alone move only the bits of that phase
    moved = rises.copy()
    moved[2] = first_order(LENGTH, 3.0)
    delta = model.superpose(count, bits, 0.0, moved, falls) - model.superpose(count, bits, 0.0, rises, falls)
    changed = [j for j in range(1, bits.size) if bits[j] > bits[j - 1] and j % 4 == 2]
    assert changed and np.all(delta[:changed[0] * PHASES] == 0.0)
    assert np.any(delta[changed[0] * PHASES:] != 0.0)


def test_rising_and_falling_edges_keep_their_own_shapes():
    rise, fall = ramp(LENGTH, 8), -ramp(LENGTH, 40)
    bits = np.array([0, 1, 1, 1, 0, 0, 0, 0])
    out = model.superpose(8 * PHASES, bits, 0.0, rise, fall)
    assert out[PHASES + 4] == pytest.approx(0.5)
    assert out[4 * PHASES + 10] == pytest.approx(0.75)
    swapped = model.superpose(8 * PHASES, bits, 0.0, -fall, -rise)
    assert swapped[PHASES + 4] == pytest.approx(0.1)


def test_fractional_start_shifts_the_response():
    rise = ramp(LENGTH, 16)
    out = model.superpose(4 * PHASES, np.array([0, 1, 1, 1]), 0.5 * DT, rise, -rise)
    assert out[PHASES + 8] == pytest.approx(7.5 / 16)


def test_bits_must_be_binary():
    rise = ramp(LENGTH, 16)
    with pytest.raises(ModelError):
        model.superpose(100, np.array([0, 2, 1]), 0.0, rise, -rise)


def test_victim_level_starts_on_the_first_bit():
    rise = ramp(LENGTH, 16, final=0.4)
    terms = terms_from(rise, -rise, low=-0.2, swing=0.4)
    wave = model.victim_wave(terms, 0, np.array([1, 1, 0, 0]), 4 * PHASES)
    assert wave[0] == pytest.approx(0.2)
    assert wave[-1] == pytest.approx(-0.2)


# far-end helpers

def test_near_end_crossing_is_interpolated():
    wave = np.clip((np.arange(200) - 50) / 20.0, 0.0, 1.0)
    assert farend.crossing(wave, 0.5) == pytest.approx(60 * DT)
    with pytest.raises(farend.FarEndError):
        farend.crossing(np.zeros(10), 0.5)


def test_far_end_noise_of_a_flat_density_through_a_flat_gain():
    freq = np.linspace(0, 10e9, 1001)
    rms = farend.far_end_noise(freq, freq, np.full(freq.size, 1e-18), np.full(freq.size, 0.5 + 0j))
    assert rms == pytest.approx(0.5 * np.sqrt(1e-18 * 10e9), rel=1e-6)


def test_delay_counts_from_the_victim_boundary_at_the_near_end():
    terms = terms_from(ramp(LENGTH, 16), -ramp(LENGTH, 16))
    for delay in (0.25, 0.75):
        start = model.aggressor_start(terms, delay)
        assert UI <= start < 2 * UI
        aggressor_edge = start + terms.aggressor_launch
        victim_edge = T_FIRST + terms.victim_launch
        assert ((aggressor_edge - victim_edge) / UI) % 1.0 == pytest.approx(delay, abs=1e-9)
    assert model.aggressor_start(terms, 0.75) - model.aggressor_start(terms, 0.25) in (
        pytest.approx(0.5 * UI), pytest.approx(-0.5 * UI))
    for delay in (1.0, -0.0625):
        with pytest.raises(ModelError):
            model.aggressor_start(terms, delay)


def test_aggressor_edge_lands_at_its_pwl_start():
    pulse = np.zeros(8 * PHASES)
    pulse[10] = 1.0
    terms = terms_from(ramp(LENGTH, 16), -ramp(LENGTH, 16), {"a1": (pulse, -pulse)})
    start = T_FIRST + 3 * UI
    bits = np.array([0, 0, 1, 1])
    wave = model.crosstalk_wave(terms, {"a1": (bits, start)}, 8 * PHASES)
    assert np.argmax(wave) == 3 * PHASES + 2 * PHASES + 10


# error-rate estimate

# training choice

def test_training_picks_best_worst_delay_pair_in_both_orders():
    # code 2 has the highest worst pair (0.12 at a1 = 1, a2 = 0)
    heights = np.array([[[0.10, 0.12], [0.11, 0.13]],
                        [[0.14, 0.09], [0.15, 0.16]],
                        [[0.13, 0.125], [0.12, 0.14]]])
    assert model.pick(heights) == (2, (1, 0))
    assert model.pick(heights[::-1, ::-1, ::-1]) == (0, (0, 1))


def test_training_never_picks_a_code_without_an_eye():
    heights = np.array([[[0.10, 0.12], [0.11, 0.13]],
                        [[np.nan] * 2] * 2,
                        [[0.13, 0.125], [0.12, 0.14]]])
    assert model.pick(heights) == (2, (1, 0))
    assert model.pick(heights[::-1]) == (0, (1, 0))
    with pytest.raises(ModelError, match="no post code has an eye"):
        model.pick(np.full((3, 2, 2), np.nan))


def test_codes_whose_step_is_inverted_have_no_eye():
    # the post slices pull the other way three times as hard as the main ones: the step is
    # positive at code 0, zero at code 3.5 and negative from code 4 on
    step = first_order(40 * PHASES, 0.6, delay_ui=11.0) * 0.4
    terms = terms_from(step, -step)
    terms.low = [-0.2, 0.6]
    terms.swing = [0.4, -1.2]
    terms.rise = np.stack([[step] * 4, [-3 * step] * 4])
    terms.fall = -terms.rise
    terms.noise_v = 1e-3
    result = model.train(terms, order=7)
    codes = np.arange(model.POST_SLICES + 1)
    heights = np.array(result.heights_by_code)
    assert np.all(np.isnan(heights[codes >= 4]))
    assert np.all(np.isfinite(heights[codes < 4]))
    assert result.post_k == 0


def test_bathtub_is_centred_on_its_opening():
    # a clean first-order step: its rate reaches the floor over most of the UI, and the plot
    # must sit that open stretch around its middle, not start it at the middle
    step = first_order(40 * PHASES, 0.6, delay_ui=11.0) * 0.4
    terms = terms_from(np.stack([step] * 4), np.stack([-step] * 4))
    terms.noise_v = 1e-3
    offset, curve = model.train(terms, order=7).bathtub
    floor = np.flatnonzero(curve <= curve.min() + 1e-9)
    centre = curve.size // 2
    assert floor[0] < centre < floor[-1]
    assert np.all(np.diff(floor) == 1)
    assert abs((centre - floor[0]) - (floor[-1] - centre)) <= 2
    assert offset[centre] == 0.0


# the lane's own stimulus

def lane_terms(a1_gain, a2_gain):
    step = first_order(40 * PHASES, 0.6, delay_ui=11.0) * 0.4
    # a bump several UI long, so that the eye depends on which aggressor bits line up
    pulse = np.zeros(16 * PHASES)
    pulse[4 * PHASES:8 * PHASES] = np.sin(np.linspace(0, np.pi, 4 * PHASES))
    crosstalk = {"a1": (a1_gain * pulse, -a1_gain * pulse), "a2": (a2_gain * pulse, -a2_gain * pulse)}
    return terms_from(step, -step, crosstalk)


def lane_stimulus():
    stimulus = lane.make_stimulus()
    stimulus.t_first_bit = T_FIRST
    return stimulus


def test_model_fed_its_own_waveform_reads_zero():
    terms = lane_terms(0.05, 0.0)
    stimulus = lane_stimulus()
    starts = {"a1": model.aggressor_start(terms, 0.5), "a2": model.aggressor_start(terms, 0.25)}
    streams = {"a1": (stimulus.aggressor1, starts["a1"]), "a2": (stimulus.aggressor2, starts["a2"])}
    own = model.lane_wave(terms, 8, stimulus.victim, streams, stimulus.t_stop)
    result = model_error_pct(terms, stimulus, own, 8, starts, lane.LEAD_IN_BITS, lane.CHECKED_BITS)
    assert result.error_pct == 0.0
    assert result.transistor_mv > 100

    # the aggressor streams swapped between lanes, or one aggressor a bit late
    swapped = lane_stimulus()
    swapped.aggressor1, swapped.aggressor2 = stimulus.aggressor2, stimulus.aggressor1
    assert model_error_pct(terms, swapped, own, 8, starts, lane.LEAD_IN_BITS, lane.CHECKED_BITS).error_pct > 1.0
    late = model_error_pct(terms, stimulus, own, 8, dict(starts, a1=starts["a1"] + UI), lane.LEAD_IN_BITS,
                           lane.CHECKED_BITS)
    assert late.error_pct > 1.0


def test_closed_transistor_eye_is_an_error():
    with pytest.raises(ModelError):
        model.error_pct(100.0, -5.0)
    assert model.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)


# block decks

def test_failing_block_deck_stops_the_model(tmp_path):
    with pytest.raises(tx.TxError, match="absent.sp"):
        farend.measure(TYPICAL, tmp_path / "absent.sp", CASES / "esd_pad_capacitor.sp", tmp_path,
                       CODES, parents=[CASES / "tx_slice_behavioural.sp"])
    with pytest.raises(tx.TxError, match="ngspice"):
        farend.measure(TYPICAL, CASES / "syntax_error.sp", CASES / "esd_pad_capacitor.sp", tmp_path,
                       CODES, parents=[CASES / "tx_slice_behavioural.sp"])


# the behavioural slice, end to end

@pytest.fixture(scope="module")
def behavioural(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("link")
    header, netlist = CASES / "header_behavioural.sp", CASES / "esd_pad_capacitor.sp"
    parents = [CASES / "tx_slice_behavioural.sp"]
    terms, _ = farend.measure(TYPICAL, header, netlist, workdir / "blocks", CODES, parents=parents)
    starts = {"a1": model.aggressor_start(terms, 0.25), "a2": model.aggressor_start(terms, 0.625)}
    result, stimulus = lane.run_lane(TYPICAL, header, netlist, workdir / "lane", CODES, parents=parents,
                                     post_k=8, t_aggressors=starts)
    return terms, result, stimulus, starts


def test_behavioural_terms(behavioural):
    terms = behavioural[0]

    # 0.45 Vppd launched, 3.8 ohm of DC resistance a conductor; k = 14 leaves 20 of 48
    assert terms.swing[0] == pytest.approx(0.435, rel=0.02)
    assert terms.swing[1] / terms.swing[0] == pytest.approx(20 / 48, rel=0.02)
    assert terms.low[0] == pytest.approx(-terms.swing[0] / 2, rel=0.01)
    for rise, fall in terms.crosstalk.values():
        assert 0.010 < rise.max() < 0.020
        assert fall.min() == pytest.approx(-rise.max(), rel=0.02)


def test_behavioural_model_agrees_with_its_lane(behavioural):
    terms, result, stimulus, starts = behavioural
    comparison = model_error_pct(terms, stimulus, result.waveform, 8, starts, lane.LEAD_IN_BITS, lane.CHECKED_BITS)
    assert comparison.transistor_mv == pytest.approx(result.eye_height_mv)
    assert comparison.error_pct < 3.0


# the serializer's phase errors

def offsets_json(offsets="[1.5, -0.5, -2.0, 1.0]", digest=None, run='"bench serializer at tt"'):
    digest = model.serializer_digest() if digest is None else digest
    return f'{{"run": {run}, "worst_seed": 7, "offsets_ps": {offsets}, "inputs_sha256": "{digest}"}}'


def test_phase_offsets_are_read_in_seconds(tmp_path):
    path = tmp_path / "offsets.json"
    path.write_text(offsets_json())
    offsets, run = model.phase_offsets(path)
    assert offsets == pytest.approx([1.5e-12, -0.5e-12, -2.0e-12, 1.0e-12])
    assert run == "bench serializer at tt"


@pytest.mark.parametrize("text, message", [
    (offsets_json("[1.5, -0.5, -2.0, 1.5]"), "sum"),
    (offsets_json("[1.5, -1.5, 0.0]"), "4 finite"),
    ('{"offsets_ps": [0, 0, 0, 0], "inputs_sha256": "x"}', "run"),
    (offsets_json('[0, 0, "a", 0]'), "could not convert"),
    (offsets_json(digest="0" * 64), "make serializer"),
    ("not json", "Expecting"),
])
def test_garbled_or_stale_phase_offsets_fail(tmp_path, text, message):
    path = tmp_path / "offsets.json"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.phase_offsets(path)


def test_missing_phase_offsets_fail(tmp_path):
    with pytest.raises(ModelError, match="No such file"):
        model.phase_offsets(tmp_path / "none.json")


def test_serializer_digest_follows_its_inputs(tmp_path):
    for name in model.SERIALIZER_INPUTS:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(name)
    first = model.serializer_digest(tmp_path)
    (tmp_path / "cells" / "sel2.sp").write_text("changed")
    assert model.serializer_digest(tmp_path) != first
    (tmp_path / "cells" / "sel2.sp").unlink()
    with pytest.raises(ModelError, match="sel2"):
        model.serializer_digest(tmp_path)
