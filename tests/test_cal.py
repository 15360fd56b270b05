import pytest

from mimet import cal, spice


def counting(decide):
    calls = []

    def wrapped(code):
        calls.append(code)
        return decide(code)
    return wrapped, calls


# successive approximation

@pytest.mark.parametrize("trip", [1, 2, 37, 64, 65, 126, 127])
def test_search_finds_known_trip(trip):
    decide, calls = counting(lambda code: code >= trip)
    assert cal.successive_approximation(decide) == trip - 1
    assert len(calls) == cal.BITS


@pytest.mark.parametrize("trip", [2, 50, 127])
def test_trip_code_is_first_code_decided_high(trip):
    assert cal.trip_code(lambda code: code >= trip, "leg") == trip


def test_search_in_window():
    decide, calls = counting(lambda code: code >= 53)
    assert cal.trip_code(decide, "leg", low=40, bits=5) == 53
    assert len(calls) == 5
    assert all(40 <= code < 72 for code in calls)


# range and window ends

def test_always_high_fails_at_range_start():
    with pytest.raises(cal.CalibrationError, match="end of the range"):
        cal.trip_code(lambda code: True, "leg")


def test_never_high_fails_at_range_top():
    with pytest.raises(cal.CalibrationError, match="end of the range"):
        cal.trip_code(lambda code: False, "leg")


def test_trip_at_code_one_is_a_range_end():
    with pytest.raises(cal.CalibrationError, match="code 0"):
        cal.trip_code(lambda code: code >= 1, "leg")


def test_window_is_clamped_to_range():
    assert cal.window_around(3) == 0
    assert cal.window_around(125) == 64
    assert cal.window_around(64) == 32


# straight and swapped halves

@pytest.mark.parametrize("offset", [-4, -3, -1, 0, 2, 4])
def test_chopped_search_cancels_offset_both_ways(offset):
    trip = 70
    straight, straight_calls = counting(lambda code: code >= trip + offset)
    swapped, swapped_calls = counting(lambda code: code >= trip - offset)
    result = cal.chopped_search(straight, swapped, "pull-up")
    assert result == (trip + offset, trip - offset, trip)
    assert len(straight_calls) == cal.BITS
    assert len(swapped_calls) == cal.WINDOW_BITS


def test_chopped_search_rounds_odd_spread_down():
    # trips 40 and 43: zero at 41.0, half a step below the mean
    assert cal.chopped_search(lambda c: c >= 40, lambda c: c >= 43, "leg")[2] == 41


def test_halves_at_the_limit_pass():
    spread = cal.MAX_HALF_SPREAD
    assert cal.chopped_search(lambda c: c >= 60, lambda c: c >= 60 + spread, "leg") == (
        60, 60 + spread, 60 + spread // 2)
    assert cal.chopped_search(lambda c: c >= 60 + spread, lambda c: c >= 60, "leg") == (
        60 + spread, 60, 60 + spread // 2)


def test_halves_beyond_the_limit_fail():
    swapped_trip = 60 + cal.MAX_HALF_SPREAD + 1
    with pytest.raises(cal.CalibrationError, match=f"differ by more than {cal.MAX_HALF_SPREAD}"):
        cal.chopped_search(lambda c: c >= 60, lambda c: c >= swapped_trip, "leg")
    with pytest.raises(cal.CalibrationError, match=f"differ by more than {cal.MAX_HALF_SPREAD}"):
        cal.chopped_search(lambda c: c >= 60, lambda c: c >= 60 - cal.MAX_HALF_SPREAD - 1, "leg")


def test_limit_fits_the_window():
    assert 2 * cal.MAX_HALF_SPREAD < 1 << cal.WINDOW_BITS


@pytest.mark.parametrize("swapped_trip", [20, 100])
def test_halves_outside_window_fail(swapped_trip):
    with pytest.raises(cal.CalibrationError, match="window"):
        cal.chopped_search(lambda c: c >= 60, lambda c: c >= swapped_trip, "leg")


def test_swapped_half_at_range_end_fails():
    with pytest.raises(cal.CalibrationError, match="swapped"):
        cal.chopped_search(lambda c: c >= 10, lambda c: c >= 0, "leg")


# VDRV ready check

def test_ready_check_passes_inside_window():
    assert cal.vdrv_ready(lambda: True, lambda: True) == (True, True)


@pytest.mark.parametrize("low, high, side", [(False, True, "below vdd/2"), (True, False, "above 13"),
                                             (False, False, "below vdd/2")])
def test_ready_check_fails_outside_window(low, high, side):
    with pytest.raises(cal.CalibrationError, match=side):
        cal.vdrv_ready(lambda: low, lambda: high)


# comparator levels

def test_levels_resolve_both_ways():
    assert cal.decision_from_levels(0.69, 0.60, 0.01, 0.70) is True
    assert cal.decision_from_levels(0.01, 0.02, 0.55, 0.70) is False


@pytest.mark.parametrize("levels", [(0.69, 0.30, 0.30, 0.70), (0.35, 0.60, 0.01, 0.70),
                                    (0.01, 0.60, 0.01, 0.70)])
def test_unresolved_or_disagreeing_levels_fail(levels):
    with pytest.raises(cal.CalibrationError):
        cal.decision_from_levels(*levels)


# figures read from logs

def test_garbled_figure_raises():
    with pytest.raises(spice.SimulationError):
        cal.read_figure("out_v = 0.6x9\n", "out_v")


def test_missing_figure_raises():
    with pytest.raises(spice.SimulationError):
        cal.read_figure("xp_v = 0.69\n", "out_v")


def test_nodeset_from_dump(tmp_path):
    dump = tmp_path / "nodes.txt"
    dump.write_text("vdrv = 4.5e-01\nxrep.tap = 2.25e-01\nvdd#branch = -4.0e-03\n"
                    "n.xcmp.nmin1#di = 3.0e-01\n")
    assert cal.read_nodeset(dump) == ["v(vdrv)=0.45", "v(xrep.tap)=0.225"]


@pytest.mark.parametrize("value", ["2.2e-0x1", "nan", "inf"])
def test_garbled_nodeset_raises(tmp_path, value):
    dump = tmp_path / "nodes.txt"
    dump.write_text(f"vdrv = 4.5e-01\nxrep.tap = {value}\n")
    with pytest.raises(spice.SimulationError):
        cal.read_nodeset(dump)


def test_missing_nodeset_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        cal.read_nodeset(tmp_path / "nodes.txt")


# one decision deck, simulator replaced by its log

def test_decision_reads_levels_and_input(monkeypatch, tmp_path):
    log = ("out_v = 0.69\nxp_v = 0.68\nxn_v = 0.01\nvdd_v = 0.70\n"
           "inp_v = 0.2262\ninn_v = 0.1750\n")

    def fake_run(path, workdir):
        (workdir / cal.NODE_DUMP).write_text("vdrv = 0.45\n")
        return log

    monkeypatch.setattr(cal.spice, "run", fake_run)
    chain = cal.Chain(tmp_path / "h", tmp_path / "n", tmp_path, {"rcal_scale": 1, "vref_scale": 1})
    chain.switches = (1, 0, 1)
    assert chain.decide(cal.Setting(sel0=1, sel2=1)) is True
    assert chain.input_mv == pytest.approx(51.2)
    assert chain.decisions == 1
    assert "inp-inn +51.200 mV cal_out 1" in (tmp_path / "trace.txt").read_text()


# whole sequence on a linear stand-in for the chain

class LinearChain:
    """Legs falling linearly with code, a comparator with offset and a linear trim."""

    vdd = 0.70
    half_step = 0.55e-3

    def __init__(self, offset_v, rcal=50.5, vdrv=0.45):
        self.vdrv = vdrv
        self.offset_v = offset_v
        self.rcal = rcal
        self.decisions = 0

    @staticmethod
    def pull_up(code):
        return 75.0 - 0.3 * code

    @staticmethod
    def pull_down(code):
        return 68.0 - 0.25 * code

    def inputs(self, s):
        div = self.vdrv / 2
        if s.sel2 and s.sel0:
            return (self.vdd * 7 / 16, div) if s.sel1 else (div, self.vdd / 4)
        if s.sel2:
            high, low = div + self.half_step, div - self.half_step
            return (low, high) if s.sel1 else (high, low)
        bottom = self.pull_down(s.pd) if s.sel0 else self.rcal
        top = self.pull_up(s.pu)
        tap = self.vdrv * (50 + bottom) / (top + 100 + bottom)
        return (div, tap) if s.sel1 else (tap, div)

    def decide(self, setting):
        self.decisions += 1
        inp, inn = self.inputs(setting)
        return inp - inn + self.offset_v + 2e-3 * (setting.trim - 64) > 0


@pytest.mark.parametrize("offset_mv", [-37.0, -1.3, 0.0, 0.9, 52.0])
def test_sequence_on_linear_chain(monkeypatch, tmp_path, offset_mv):
    model = LinearChain(offset_mv * 1e-3)
    monkeypatch.setattr(cal.Chain, "settle", lambda self, setting: model.vdrv)
    def decide(chain, setting):
        chain.decisions += 1
        return model.decide(setting)

    monkeypatch.setattr(cal.Chain, "decide", decide)
    monkeypatch.setattr(cal.Chain, "leg_ohm", lambda self, setting: (
        model.pull_down(setting.pd) if setting.sel0 else model.pull_up(setting.pu), 0.1))

    result = cal.find_codes("header", "netlist", tmp_path, {"res_scale": 1, "vref_scale": 1,
                                                            "rcal_scale": 1})

    # trim lands within half a step of cancelling the offset
    residual = model.offset_v + 2e-3 * (result["cmp_trim"] - 64)
    assert abs(residual) <= 1.0e-3 + 1e-12
    assert abs(result["pu_straight"] - result["pu_swapped"]) <= cal.MAX_HALF_SPREAD
    assert result["vdrv_above_half"] == result["vdrv_below_top"] == 1

    # pull-up within one step of rcal, pull-down within one step of that pull-up
    assert abs(model.pull_up(result["pu_code"]) - model.rcal) <= 0.3
    assert abs(model.pull_down(result["pd_code"]) - model.pull_up(result["pu_code"])) <= 0.25
    assert result["decisions"] == model.decisions == 3 * (cal.BITS + cal.WINDOW_BITS) + 2


def test_sequence_with_untrimmed_offset_fails(monkeypatch, tmp_path):
    model = LinearChain(0.0)
    monkeypatch.setattr(cal.Chain, "settle", lambda self, setting: model.vdrv)
    # a comparator that ignores its trim keeps 6 mV, 21 codes of pull-up between halves
    monkeypatch.setattr(cal.Chain, "decide", lambda self, setting: (
        model.inputs(setting)[0] - model.inputs(setting)[1] + 6e-3 > 0))
    with pytest.raises(cal.CalibrationError, match="comparator offset|pull-up"):
        cal.find_codes("header", "netlist", tmp_path, {"res_scale": 1, "vref_scale": 1,
                                                       "rcal_scale": 1})


@pytest.mark.parametrize("vdrv, side", [(0.035, "below vdd/2"), (0.70, "above 13"), (0.34, "below vdd/2"),
                                        (0.62, "above 13")])
def test_sequence_stops_on_vdrv_outside_window(monkeypatch, tmp_path, vdrv, side):
    # vref open gives about 35 mV, vref at vdd about 0.70 V
    model = LinearChain(0.0, vdrv=vdrv)
    monkeypatch.setattr(cal.Chain, "settle", lambda self, setting: model.vdrv)
    legs = []

    def decide(chain, setting):
        if not setting.sel2:
            legs.append(setting)
        return model.decide(setting)

    monkeypatch.setattr(cal.Chain, "decide", decide)
    with pytest.raises(cal.CalibrationError, match=side):
        cal.find_codes("header", "netlist", tmp_path, {"res_scale": 1, "vref_scale": 1,
                                                       "rcal_scale": 1})
    assert legs == []


@pytest.mark.parametrize("vdrv", [0.36, 0.60])
def test_sequence_passes_near_window_edges(monkeypatch, tmp_path, vdrv):
    model = LinearChain(0.0, vdrv=vdrv)
    monkeypatch.setattr(cal.Chain, "settle", lambda self, setting: model.vdrv)
    monkeypatch.setattr(cal.Chain, "decide", lambda self, setting: model.decide(setting))
    monkeypatch.setattr(cal.Chain, "leg_ohm", lambda self, setting: (50.0, 0.1))
    result = cal.find_codes("header", "netlist", tmp_path, {"res_scale": 1, "vref_scale": 1,
                                                            "rcal_scale": 1})
    assert result["vdrv_above_half"] == result["vdrv_below_top"] == 1
