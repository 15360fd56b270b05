
import numpy as np
import pytest

from mimet import drv


# de-emphasis

def test_half_level_is_six_db():
    assert drv.deemphasis_db([1.0], [0.5])[0] == pytest.approx(6.0206, abs=1e-4)


def test_equal_levels_give_zero():
    assert drv.deemphasis_db([0.45], [0.45])[0] == 0.0


def test_deemphasis_sign():
    # a repeated bit above the transition level is negative de-emphasis
    assert drv.deemphasis_db([0.5], [1.0])[0] == pytest.approx(-6.0206, abs=1e-4)


def test_deemphasis_rejects_dead_level():
    with pytest.raises(drv.BenchError):
        drv.deemphasis_db([0.45, 0.45], [0.3, 0.0])


def test_large_step_found_first_or_last():
    ramp = [0.0, 2.0, 2.5, 3.0, 3.5]
    assert drv.largest_step(ramp) == pytest.approx(2.0)
    assert drv.largest_step(ramp[::-1]) == pytest.approx(2.0)
    tail = [0.0, 0.5, 1.0, 1.5, 3.2]
    assert drv.largest_step(tail) == pytest.approx(1.7)
    assert drv.largest_step(tail[::-1]) == pytest.approx(1.7)


def test_step_needs_two_settings():
    with pytest.raises(drv.BenchError):
        drv.largest_step([1.0])


# return loss

def test_matched_port_has_no_reflection():
    assert drv.return_loss_db(100.0) > 200


def test_fifty_ohm_on_hundred_ohm_port():
    assert drv.return_loss_db(50.0) == pytest.approx(9.542, abs=1e-3)
    assert drv.return_loss_db(200.0) == pytest.approx(9.542, abs=1e-3)


def test_shunt_reactance_on_matched_port():
    # 100 ohm in parallel with -200j: |gamma| = 100 / sqrt(100^2 + 4 * 200^2)
    z = 1 / (1 / 100 + 1 / -200j)
    assert drv.return_loss_db(z) == pytest.approx(12.304, abs=1e-3)


def test_port_termination_is_taken_out():
    # 50 ohm behind the pads in parallel with the 100-ohm port reads 33.3 ohm for 1 A
    assert drv.driver_impedance(100 / 3) == pytest.approx(50.0)
    assert drv.return_loss_db(drv.driver_impedance(100 / 3)) == pytest.approx(9.542, abs=1e-3)
    assert drv.driver_impedance(-100 / 3, port_i=-1.0) == pytest.approx(50.0)


# legs

def test_leg_ohms_on_ideal_legs():
    # 0.45 V over 50 + 100 + 50 ohm gives 2.25 mA
    data1 = {"vdrv": 0.45, "txp": 0.3375, "txn": 0.1125}
    data0 = {"vdrv": 0.45, "txp": 0.1125, "txn": 0.3375}
    legs = drv.leg_ohms(data1, data0)
    for value in legs.values():
        assert value == pytest.approx(50.0)


def test_unequal_legs_land_on_their_names():
    # pull-up 55 ohm, pull-down 45 ohm: 0.45 V over 200 ohm
    current = 0.45 / 200
    data1 = {"vdrv": 0.45, "txp": 0.45 - 55 * current, "txn": 45 * current}
    data0 = {"vdrv": 0.45, "txp": 45 * current, "txn": 0.45 - 55 * current}
    legs = drv.leg_ohms(data1, data0)
    assert legs["pu_p"] == pytest.approx(55.0)
    assert legs["pu_n"] == pytest.approx(55.0)
    assert legs["pd_p"] == pytest.approx(45.0)
    assert legs["pd_n"] == pytest.approx(45.0)


def test_swapped_pads_raise():
    data1 = {"vdrv": 0.45, "txp": 0.1125, "txn": 0.3375}
    with pytest.raises(drv.BenchError):
        drv.leg_ohms(data1, data1)


# swing

def square_wave(high, low, ui=drv.UI):
    bits = [0] * drv.LEAD_BITS
    for run in range(drv.RUNS):
        bits += [1 - run % 2] * drv.RUN_BITS
    time = np.arange(0, len(bits) * ui, 1e-12)
    index = np.minimum((time / ui).astype(int), len(bits) - 1)
    return time, np.where(np.array(bits)[index] == 1, high, low)


def test_swing_from_settled_levels():
    time, vd = square_wave(0.225, -0.2)
    assert drv.settled_swing(time, vd) == pytest.approx(0.425, abs=1e-6)


def test_swing_uses_the_last_runs():
    time, vd = square_wave(0.225, -0.225)
    vd = np.where(time < 700e-12, 2 * vd, vd)
    assert drv.settled_swing(time, vd) == pytest.approx(0.45, abs=1e-6)


def test_short_run_raises():
    time, vd = square_wave(0.225, -0.225)
    keep = time < time[-1] - 2 * drv.UI
    with pytest.raises(drv.BenchError):
        drv.settled_swing(time[keep], vd[keep])


def test_missing_edge_raises():
    time, vd = square_wave(0.225, -0.225)
    vd = np.where(time > 1200e-12, 0.225, vd)
    with pytest.raises(drv.BenchError):
        drv.settled_swing(time, vd)


# readers

def test_missing_figure_raises():
    with pytest.raises(drv.BenchError):
        drv.read_figure("data1_txp_v = 0.3375\n", "data1_txn_v")


def test_garbled_figure_raises():
    with pytest.raises(drv.BenchError):
        drv.read_figure("data1_txn_v = 0.11x25\n", "data1_txn_v")


def test_figure_is_read():
    assert drv.read_figure("data1_txn_v = 1.125e-01\n", "data1_txn_v") == pytest.approx(0.1125)


def write_sweep(path, rows, header="frequency port_re port_im"):
    path.write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_sweep_is_read(tmp_path):
    path = tmp_path / "port1.txt"
    write_sweep(path, [("1e8", "33.3", "-0.5"), ("2e8", "33.1", "-1.0")])
    data = drv.read_sweep(path, ["port_re", "port_im"], 2)
    assert data[1, 2] == pytest.approx(-1.0)


@pytest.mark.parametrize("rows,header", [
    ([("1e8", "33.3", "-0.5"), ("2e8", "3a.1", "-1.0")], "frequency port_re port_im"),
    ([("1e8", "33.3", "-0.5"), ("2e8", "33.1")], "frequency port_re port_im"),
    ([("1e8", "33.3", "-0.5")], "frequency port_re port_im"),
    ([("2e8", "33.3", "-0.5"), ("1e8", "33.1", "-1.0")], "frequency port_re port_im"),
    ([("1e8", "33.3", "-0.5"), ("2e8", "nan", "-1.0")], "frequency port_re port_im"),
    ([("1e8", "33.3", "-0.5"), ("2e8", "33.1", "-1.0")], "frequency port_im port_re"),
])
def test_bad_sweep_raises(tmp_path, rows, header):
    path = tmp_path / "port1.txt"
    write_sweep(path, rows, header)
    with pytest.raises(drv.BenchError):
        drv.read_sweep(path, ["port_re", "port_im"], 2)


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(drv.BenchError):
        drv.read_sweep(tmp_path / "port0.txt", ["port_re", "port_im"], 2)


def test_bad_figure_value_raises():
    with pytest.raises(drv.BenchError):
        drv.check_figures({"return_loss_db": float("nan")})


def test_deck_folds_the_post_slices(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt predriver dm dp sel idle gu gd vdd vss mult=1\n.ends predriver\n"
                     ".subckt sst_slice pad vdrv gu gd vdd vss mult=1\n.ends sst_slice\n")
    corner = drv.Corner("tt", 0.7, 25.0, {"vref_scale": 1.0})
    bench = drv.Bench(corner, tmp_path / "header.sp", cells, tmp_path, (43, 47))
    text = bench.deck("drv test", bench.static_data(1), ["op"], post_k=5)
    assert f".include {tmp_path / 'sst_driver_k5.sp'}" in text
    assert "vpost4 post4_src 0 0.7" in text and "vpost5 post5_src 0 0" in text
    driver = (tmp_path / "sst_driver_k5.sp").read_text()
    assert "Xprep0 dm dp post0 idle gup0 gdp0 vdd vss predriver mult=5" in driver
    assert "Xprep5 dm dp post5 idle gup5 gdp5 vdd vss predriver mult=9" in driver
    assert "Xslcn5 " in driver and "Xslcn6 " not in driver


def signoff_environment(monkeypatch, folder):
    values = {"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_DIR": str(folder),
              "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "105"}
    values.update({f"SIGNOFF_{key.upper()}_SCALE": "1.0" for key in ("res", "cap", "wire", "vref", "rcal")})
    for name, value in values.items():
        monkeypatch.setenv(name, value)


def test_failed_calibration_exits_non_zero(tmp_path, monkeypatch):
    from mimet import codes

    def broken(*args):
        raise codes.CodeError("calibration on the chain model ended in FAIL, cause 3")

    monkeypatch.setattr(codes, "find_codes", broken)
    signoff_environment(monkeypatch, tmp_path)
    assert drv.main([]) == 1


def test_codes_come_from_the_chain_model(tmp_path, monkeypatch, capsys):
    from mimet import codes

    asked = []

    def found(corner, header, netlist, workdir):
        asked.append((corner.name, str(header), str(netlist)))
        return {"pu_code": 200, "pd_code": 40, "cmp_trim": 64}

    monkeypatch.setattr(codes, "find_codes", found)
    signoff_environment(monkeypatch, tmp_path)
    assert drv.main([]) == 1
    assert asked == [("ss", "h.sp", "n.sp")]
    assert "out of range" in capsys.readouterr().err


# static decks

def fake_driver_bench(tmp_path, monkeypatch, port_dc=0.22, write_ports=True):
    """Bench whose runs answer from ideal legs: 50-ohm pull-ups and pull-downs, k post slices
    of 14 against the main ones in the repeated-bit level."""
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt predriver dm dp sel idle gu gd vdd vss mult=1\n.ends predriver\n"
                     ".subckt sst_slice pad vdrv gu gd vdd vss mult=1\n.ends sst_slice\n")
    corner = drv.Corner("tt", 0.7, 25.0, {"vref_scale": 1.0})
    bench = drv.Bench(corner, tmp_path / "header.sp", cells, tmp_path, (58, 57))
    decks = {}

    def run(name, deck):
        decks[name] = deck
        lines = []
        if name == "static_k0":
            lines += [f"data1_txp_v = {0.11 + port_dc}", "data1_txn_v = 0.11", "data1_vdrv_v = 0.44",
                      "data0_txp_v = 0.11", f"data0_txn_v = {0.11 + port_dc}", "data0_vdrv_v = 0.44",
                      "transition_txp_v = 0.335", "transition_txn_v = 0.115", "transition_vdrv_v = 0.45"]
            if write_ports:
                for bit in (1, 0):
                    rows = [f"{f:.6e} {100 / 3:.6e} {-0.5 * f / 8e9:.6e}" for f in np.linspace(1e8, 8e9, drv.AC_POINTS)]
                    (tmp_path / f"port{bit}.txt").write_text("frequency port_re port_im\n" + "\n".join(rows) + "\n")
        else:
            k = int(name.split("_k")[1])
            half = 0.11 * (1 - k / drv.POST_SLICES / 2)
            lines += [f"repeated{k}_txp_v = {0.225 + half}", f"repeated{k}_txn_v = {0.225 - half}",
                      f"repeated{k}_vdrv_v = 0.45"]
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(bench, "run", run)
    return bench, decks


def test_transition_and_port_come_from_the_first_deck(tmp_path, monkeypatch):
    bench, decks = fake_driver_bench(tmp_path, monkeypatch)
    static = bench.static_levels()
    assert sorted(decks) == sorted(f"static_k{k}" for k in range(drv.SETTINGS))
    first = decks["static_k0"]
    assert first.count("\nop\n") == 3 and first.count("ac lin 80 1e+08 8e+09") == 2
    assert "wrdata port1.txt" in first and "wrdata port0.txt" in first and "iport txn txp dc 0 ac 1" in first
    for k in range(1, drv.SETTINGS):
        assert decks[f"static_k{k}"].count("\nop\n") == 1 and "ac lin" not in decks[f"static_k{k}"]
        assert "vdp dp_src 0 0.0\n" in decks[f"static_k{k}"] and f"vpost{k - 1} post{k - 1}_src 0 0.7" in decks[f"static_k{k}"]
    assert static["repeated"][0] == static["data1"]
    assert len(static["repeated"]) == drv.SETTINGS
    assert sorted(static["port"]) == [0, 1]


def test_deemphasis_of_every_setting_uses_the_one_transition_level(tmp_path, monkeypatch):
    bench, _ = fake_driver_bench(tmp_path, monkeypatch)
    monkeypatch.setattr(bench, "launched_swing", lambda: 0.45)
    values = drv.figures(bench)
    # repeated level of setting k is 0.22 * (1 - k/28) V, transition 0.22 V
    assert values["deemph_k0_db"] == pytest.approx(0.0, abs=1e-9)
    assert values["deemph_k14_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert values["deemph_k7_db"] == pytest.approx(-20 * np.log10(0.75), abs=1e-6)
    assert values["leg_min_ohm"] == pytest.approx(50.0) and values["leg_max_ohm"] == pytest.approx(50.0)
    # 50 ohm behind the pads at every frequency but a small reactance, worst at 8 GHz
    assert values["return_loss_freq_ghz"] == pytest.approx(8.0)
    assert values["return_loss_db"] == pytest.approx(9.54, abs=0.05)


def test_port_state_that_does_not_follow_the_data_fails(tmp_path, monkeypatch):
    bench, _ = fake_driver_bench(tmp_path, monkeypatch, port_dc=0.01)
    with pytest.raises(drv.BenchError, match="port run with data"):
        bench.static_levels()


def test_missing_port_sweep_fails(tmp_path, monkeypatch):
    bench, _ = fake_driver_bench(tmp_path, monkeypatch, write_ports=False)
    with pytest.raises(drv.BenchError, match="missing"):
        bench.static_levels()
