import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import fc_budget  # noqa: E402
from measure import MeasureError  # noqa: E402

TYPICAL = {"fc_model_hz": 7.0, "fc_transistor_hz": 7.0, "i_code2_na": 8.0, "k_law_code2": 80.0,
           "slope_factor": 1.15, "cin_pf": 20.0, "c_wire_ff": 100.0, "i_leak_pa": 0.0}


def figures(**changes):
    values = dict(TYPICAL)
    values.update(changes)
    return values


def write_log(folder, corner, values):
    path = folder / "model" / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_each_term_alone():
    corner = figures(i_code2_na=10.0, k_law_code2=100.0, cin_pf=21.7)
    shares, _ = fc_budget.terms(TYPICAL, corner, 70.0, 27.0)
    assert shares["code current"] == pytest.approx(25.0)
    assert shares["K, stack against replica"] == pytest.approx(-20.0)
    assert shares["thermal voltage"] == pytest.approx(100 * (300.15 / 343.15 - 1))
    assert shares["capacitor"] == pytest.approx(100 * (20.3 / 22.0 - 1))
    assert shares["slope factor"] == 0
    assert shares["hot leakage"] == pytest.approx(0)


def test_wiring_from_the_run():
    shares, _ = fc_budget.terms(TYPICAL, figures(c_wire_ff=1.2), 27.0, 27.0)
    assert shares["capacitor"] == pytest.approx(100 * (20.3 / 20.2012 - 1))


def test_cold_raises_fc():
    shares, _ = fc_budget.terms(TYPICAL, TYPICAL, 0.0, 27.0)
    assert shares["thermal voltage"] == pytest.approx(9.885, abs=0.01)


def test_leakage_into_va_lowers_conductance():
    # I_F = 8 nA / 320 = 25 pA; 2.5 pA into VA leaves 90 % of the conductance
    assert fc_budget.leakage_factor(figures(i_leak_pa=2.5)) == pytest.approx(0.9)
    assert fc_budget.leakage_factor(figures(i_leak_pa=-2.5)) == pytest.approx(1.1)


def test_table_from_logs(tmp_path):
    write_log(tmp_path, "tt", TYPICAL)
    write_log(tmp_path, "ss_cold", figures(fc_transistor_hz=6.65))
    write_log(tmp_path, "ff_hot", figures(fc_model_hz=8.4))
    runs = {corner: fc_budget.read_figures(tmp_path / "model" / corner / "command.log")
            for corner in fc_budget.CORNERS}
    rows = {row[0]: row[1:] for row in fc_budget.table(runs)}
    assert rows["transistors, simulated"] == ("-5.0", "+0.0")
    assert rows["model, simulated"] == ("+0.0", "+20.0")


def test_page_names_each_source(tmp_path):
    runs = {corner: figures() for corner in fc_budget.CORNERS}
    page = fc_budget.rst(fc_budget.table(runs), "a test")
    assert "law fitted at codes 0, 1, 3 and 4, predicted at the middle code" in page
    assert page.count("   * - ") == len(fc_budget.SOURCES) + 1


def test_missing_figure_fails(tmp_path):
    values = dict(TYPICAL)
    del values["c_wire_ff"]
    write_log(tmp_path, "tt", values)
    with pytest.raises(MeasureError):
        fc_budget.read_figures(tmp_path / "model" / "tt" / "command.log")


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "tt", figures(k_law_code2="8x0"))
    with pytest.raises(MeasureError):
        fc_budget.read_figures(tmp_path / "model" / "tt" / "command.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        fc_budget.read_figures(tmp_path / "model" / "tt" / "command.log")
