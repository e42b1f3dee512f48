import importlib.util
import math
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from measure import MeasureError
from measure import fit, wrdata
from measure.fc import corner_frequency
from measure.fit import k_from_law, thermal_voltage

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PARAMS = {
    "cin": 20e-12, "c_load": 0.2e-12, "c_wire": 0.1e-12, "c_vb": 1e-12,
    "i_base": 1e-9, "i_br1": 2e-9, "i_br2": 5e-9, "i_br3": 16e-9, "i_br4": 40e-9,
    "k_ratio": 80.0, "k_power": 0.0, "i_moderate": 1.0, "n": 1.2, "vg0": 0.1, "i_zero": 1e-9,
    "servo_offset": 1e-3, "servo_tau": 0.8e-6,
    "i_sink_run": 150e-9, "i_sink_boost": 280e-9, "i_sink_bias": 2.3e-6,
    "g_boost": 12.5e-6, "i_leak": 0.0,
}

DECK = """* hpf_model check
.temp {temp}
.include {card}
vdd vdd 0 1.2
vvcm vcm 0 0.35
ven en 0 {en}
vbr1 br1 0 {br1}
vbr2 br2 0 {br2}
vbr3 br3 0 0
vbr4 br4 0 0
vboost boost 0 {boost}
vbias bias 0 {bias}
vfr fr 0 {fr}
vin insrc 0 {source}
rin insrc in 1k
nhpf in out vb vcm en boost bias br1 br2 br3 br4 fr outw vdd 0 hpfmod
{ic}
.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
{analysis}
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return bench.compile_model(tmp_path_factory.mktemp("osdi"))


def run(folder, osdi, params, temp=27, en=1.2, br1=0, br2=0, boost=0, bias=0, fr=0,
        source="dc 0.35 ac 1", ic="", analysis=""):
    card = folder / "card.params"
    bench.write_model_card(params, card)
    deck = folder / "check.sp"
    deck.write_text(DECK.format(temp=temp, card=card, en=en, br1=br1, br2=br2, boost=boost, bias=bias,
                                fr=fr, source=source, ic=ic, osdi=osdi, analysis=analysis))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done


def corner(folder, osdi, params, **levels):
    data = folder / "ac.txt"
    run(folder, osdi, params, analysis=f"ac dec 20 0.01 100k\nwrdata {data} vm(out) vm(insrc)", **levels)
    table = wrdata.read(data, ["frequency", "vm(out)", "vm(insrc)"])
    return corner_frequency(table["frequency"], table["vm(out)"] / table["vm(insrc)"])


def expected(current, temp, params=PARAMS):
    k = k_from_law(current, params["k_ratio"], params["k_power"], params["i_moderate"], params["i_zero"])
    conductance = current / (4 * k * thermal_voltage(temp))
    return conductance / (2 * math.pi * (params["cin"] + params["c_load"] + params["c_wire"]))


@pytest.mark.parametrize("temp, br1, br2, current", [
    (27, 0, 0, 1e-9), (27, 1.2, 1.2, 8e-9), (70, 1.2, 1.2, 8e-9), (0, 1.2, 0, 3e-9)])
def test_corner_frequency(tmp_path, osdi, temp, br1, br2, current):
    fc = corner(tmp_path, osdi, PARAMS, temp=temp, br1=br1, br2=br2)
    assert fc == pytest.approx(expected(current, temp), rel=0.01)


@pytest.mark.parametrize("br1, br2, current", [(0, 0, 1e-9), (1.2, 1.2, 8e-9)])
def test_k_follows_its_law(tmp_path, osdi, br1, br2, current):
    # K nearly doubles from 1 to 8 nA
    params = dict(PARAMS, k_power=0.2, i_moderate=30e-9)
    fc = corner(tmp_path, osdi, params, br1=br1, br2=br2)
    assert fc == pytest.approx(expected(current, 27, params), rel=0.01)


def test_slope_factor_cancels(tmp_path, osdi):
    fc = corner(tmp_path, osdi, dict(PARAMS, n=1.6, vg0=0.3), br1=1.2, br2=1.2)
    assert fc == pytest.approx(expected(8e-9, 27), rel=0.01)


def wake(folder, osdi, bias):
    # EN, BOOST and maybe BOOST_BIAS rise at 1 us, with VA 200 mV above VCM
    step = "pwl(0 0 1u 0 1.01u 1.2)"
    data = folder / "tran.txt"
    run(folder, osdi, PARAMS, en=step, boost=step, bias=step if bias else 0, ic=".ic v(out)=0.55",
        analysis=f"tran 50n 40u\nwrdata {data} v(out) v(vb)")
    table = wrdata.read(data, ["time", "v(out)", "v(vb)"])
    return table["time"], table["v(out)"], table["v(vb)"]


def test_boost_sink_limits_vb(tmp_path, osdi):
    # VA drags VB up through the switch, and both fall at the boost sink's rate
    time, va, vb = wake(tmp_path, osdi, bias=False)
    assert vb[time < 0.9e-6].max() < 0.35  # no servo before EN
    early, late = np.searchsorted(time, [3e-6, 10e-6])
    slope = (va[late] - va[early]) / (time[late] - time[early])
    total = PARAMS["cin"] + PARAMS["c_load"] + PARAMS["c_wire"] + PARAMS["c_vb"]
    assert slope == pytest.approx(-(PARAMS["i_sink_boost"] - PARAMS["i_base"]) / total, rel=0.02)
    assert abs(va[late] - vb[late]) < 0.03


def test_boost_bias_settles_va(tmp_path, osdi):
    time, va, vb = wake(tmp_path, osdi, bias=True)
    settled = time > 20e-6
    assert np.all(np.abs(va[settled] - 0.351) < 1e-4)
    assert np.all(np.abs(vb[settled] - 0.351) < 1e-4)


def test_power_down_holds_va(tmp_path, osdi):
    data = tmp_path / "tran.txt"
    run(tmp_path, osdi, PARAMS, en=0, br1=1.2, br2=1.2, boost=1.2, ic=".ic v(out)=0.55",
        analysis=f"tran 1m 100m\nwrdata {data} v(out) v(vb)")
    table = wrdata.read(data, ["time", "v(out)", "v(vb)"])
    assert table["v(out)"][-1] == pytest.approx(0.55, abs=1e-3)


# Restore comparator

TRIPS = {"trip_pos": 0.1, "trip_neg": -0.08, "hysteresis": 5e-3}


def triangle(folder, osdi, fr):
    # IN runs 200 mV either side of VCM in 4 ms, far faster than the 0.16 s of the lowest code
    data = folder / "tran.txt"
    run(folder, osdi, dict(PARAMS, **TRIPS), fr=fr,
        source="pwl(0 0.35 1m 0.55 3m 0.15 4m 0.35)",
        analysis=f"tran 1u 4m 0 1u\nlinearize\nwrdata {data} v(out) v(vb) v(outw)")
    table = wrdata.read(data, ["time", "v(out)", "v(vb)", "v(outw)"])
    return table["time"], table["v(out)"] - table["v(vb)"], table["v(outw)"]


def test_restore_trips(tmp_path, osdi):
    found = fit.window_trips(*triangle(tmp_path, osdi, fr=1.2), 0.6)

    hysteresis = TRIPS["hysteresis"]
    assert found["trip_pos"] == pytest.approx(TRIPS["trip_pos"], abs=0.5e-3)
    assert found["release_pos"] == pytest.approx(TRIPS["trip_pos"] - hysteresis, abs=0.5e-3)
    assert found["trip_neg"] == pytest.approx(TRIPS["trip_neg"], abs=0.5e-3)
    assert found["release_neg"] == pytest.approx(TRIPS["trip_neg"] + hysteresis, abs=0.5e-3)


def test_restore_flag_swings_rail_to_rail(tmp_path, osdi):
    _, _, flag = triangle(tmp_path, osdi, fr=1.2)

    assert flag.max() == pytest.approx(1.2, abs=1e-3)
    assert flag[0] == pytest.approx(0, abs=1e-3)


def test_restore_flag_off_with_fr_low(tmp_path, osdi):
    _, swing, flag = triangle(tmp_path, osdi, fr=0)

    assert swing.max() > 0.15
    assert np.all(np.abs(flag) < 1e-3)


def test_restore_leaves_the_filter_alone(tmp_path, osdi):
    on = corner(tmp_path, osdi, dict(PARAMS, **TRIPS), fr=1.2)
    off = corner(tmp_path, osdi, PARAMS)

    assert on == pytest.approx(off, rel=1e-6)


def test_card_with_part_of_the_trips_fails(tmp_path):
    with pytest.raises(MeasureError, match="not all of"):
        bench.write_model_card(dict(PARAMS, trip_pos=0.1), tmp_path / "card.params")


def test_card_notes_default_trips(tmp_path):
    bench.write_model_card(PARAMS, tmp_path / "card.params")
    bench.write_model_card(dict(PARAMS, **TRIPS), tmp_path / "trips.params")

    assert "restore trips: hpf.va's defaults" in (tmp_path / "card.params").read_text()
    assert "+ hysteresis=0.005" in (tmp_path / "trips.params").read_text()


def test_card_lacking_a_parameter_fails(tmp_path):
    params = dict(PARAMS)
    del params["k_ratio"]
    with pytest.raises(MeasureError):
        bench.write_model_card(params, tmp_path / "card.params")


def test_middle_code_left_out_of_fit():
    assert bench.MIDDLE not in bench.FIT_CODES
    assert len(bench.FIT_CODES) == 4


def test_error_against_transistors():
    assert bench.error_pct(7.2, 8.0) == pytest.approx(10.0)
    assert bench.error_pct(8.8, 8.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        bench.error_pct(7.2, 0.0)
    with pytest.raises(MeasureError):
        bench.error_pct(math.nan, 8.0)
