import re
from pathlib import Path

import pytest

from lna import datasheet, package_sweep

CASES = Path(__file__).resolve().parent / "cases"


# FIGURES OF A LOG

def test_figures_known_answer():
    found = datasheet.figures(CASES / "datasheet_command.log")
    assert found == {"tester_idd_ma": 11.022, "trim_code": 11.0, "s21_min_db": 12.3891}


def test_figures_not_finite_fails():
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        datasheet.figures(CASES / "datasheet_nan.log")


def test_figure_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no figure k_min"):
        datasheet.figure(CASES / "datasheet_command.log", "k_min")
    with pytest.raises(datasheet.DatasheetError, match="no figure card_a1"):
        datasheet.figures(CASES / "datasheet_command.log")["card_a1"]
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.figures(tmp_path / "absent.log")


# SPREAD OF A ROW

def test_spread_worst_of_a_lower_bound_both_orders():
    entries = [("tt", 12.4), ("slow_hot", 11.2), ("fast_cold", 13.6)]
    for order in (entries, entries[::-1]):
        found = datasheet.spread(order, "min")
        assert (found["least"], found["typical"], found["greatest"]) == (11.2, 12.4, 13.6)
        assert found["worst_where"] == "slow_hot"


def test_spread_worst_of_an_upper_bound_and_sample_median():
    entries = [("tt sample 1", 4.0), ("tt sample 2", 3.0), ("tt sample 3", 3.5), ("slow_hot sample 1", 4.9)]
    for order in (entries, entries[::-1]):
        found = datasheet.spread(order, "max")
        assert found["worst_where"] == "slow_hot sample 1"
        assert found["typical"] == 3.5


def test_complete_run_and_an_errored_row():
    limits = {"s21_band": {}, "noise_figure": {}}
    values = {"s21_band": [("tt", 12.4)], "noise_figure": [("tt", 3.6)]}
    assert datasheet.complete(values, limits, "run") is values
    with pytest.raises(datasheet.DatasheetError, match="run holds no value of noise_figure"):
        datasheet.complete({"s21_band": [("tt", 12.4)]}, limits, "run")


def test_capital_keeps_symbols():
    assert datasheet.capital("fT at the trimmed core current") == "fT at the trimmed core current"
    assert datasheet.capital("noise figure from .noise") == "Noise figure from .noise"


def test_limit_text():
    assert datasheet.limit_text({"min": 11.5, "max": 14.5, "unit": "dB"}) == ">= 11.5, <= 14.5 dB"
    assert datasheet.limit_text({"max": 0.5, "unit": "dB", "stretch": True}) == "<= 0.5 dB (stretch)"
    assert datasheet.limit_text({"unit": "%"}) == "none"


# CODE SWEEP

def test_code_sweep_rows():
    rows = datasheet.code_sweep_rows(CASES / "datasheet_code_sweep.md")
    assert len(rows) == 32
    assert rows[0] == (0, 1.0, 7.0, 8.0)
    assert rows[31][2] == pytest.approx(13.2)


def test_code_sweep_missing_code_fails():
    with pytest.raises(datasheet.DatasheetError, match="codes 0 to 31"):
        datasheet.code_sweep_rows(CASES / "datasheet_code_sweep_short.md")


# THE STAGE FROM ITS NETLISTS

STAGE = CASES / "datasheet_stage"


def test_stage_known_answer():
    found = datasheet.stage(STAGE, STAGE / "lna_rf.spice")
    assert (found["units"], found["chain"]) == (3, 3)
    values = found["values"]

    # Resistances from an operating point of the kit's own models at 27 C
    assert values["Rf"] == pytest.approx(338.68, abs=0.01)
    assert values["Rs"] == pytest.approx(1.9968, abs=1e-4)
    assert values["Rb"] == pytest.approx(1097.67, abs=0.01)
    assert values["Rlf"] == pytest.approx(138.38, abs=0.01)

    # 1.5 fF/um2 and 40 aF/um of edge
    assert values["Cst"] == pytest.approx(74.62e-15, rel=1e-4)
    assert values["Cout"] == pytest.approx(50**2 * 1.5e-15 + 4 * 50 * 40e-18, rel=1e-9)
    assert (values["L2"], values["Lf"]) == pytest.approx((4e-9, 3e-9))
    table = datasheet.stage_table(found)
    assert "     - 3 units" in table and "replica, with 3 Rs and 3 Rb" in table
    assert "   * - Rf\n     - 339 ohm\n     - rppd, 2 x 2.35 um" in table


def copy_stage(tmp_path):
    for path in STAGE.iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    return tmp_path


def test_stage_missing_device_fails(tmp_path):
    folder = copy_stage(tmp_path)
    out = folder / "lna_out.spice"
    out.write_text(out.read_text().replace("XCout COLL RFOUT", "XC9 COLL RFOUT"))
    with pytest.raises(datasheet.DatasheetError, match="no XCout"):
        datasheet.stage(folder, folder / "lna_rf.spice")


def test_stage_missing_inductor_and_leaf_fail(tmp_path):
    folder = copy_stage(tmp_path)
    top = folder / "lna_rf.spice"
    top.write_text(top.read_text().replace("XLf LF_A LF_B VSS lna_ind l=3n\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="no XLf"):
        datasheet.stage(folder, top)
    (folder / "lna_bias.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.stage(folder, top)


def test_stage_broken_chain_and_size_fail(tmp_path):
    folder = copy_stage(tmp_path)
    bias = folder / "lna_bias.spice"
    bias.write_text(bias.read_text().replace("XRb2 ", "XRb7 "))
    with pytest.raises(datasheet.DatasheetError, match="Rb1 to RbN"):
        datasheet.stage(folder, folder / "lna_rf.spice")
    folder = copy_stage(tmp_path)
    gain = folder / "lna_gain.spice"
    gain.write_text(gain.read_text().replace("XRf BASE LF_B VSS rppd w=2e-6 l=2.35e-6", "XRf BASE LF_B VSS rppd w=2e-6"))
    with pytest.raises(datasheet.DatasheetError, match="Rf has no drawn width"):
        datasheet.stage(folder, folder / "lna_rf.spice")


# NOISE SOURCES BY THEIR NETS

def test_device_group_by_nets():
    nets = datasheet.device_nets(CASES / "datasheet_cells.spice")
    assert datasheet.device_group("n.xdut.xcore.x1700.nr1", nets, 9) == "Rf"
    assert datasheet.device_group("n.xdut.xcore.x1748.nr1", nets, 9) == "Rst"
    assert datasheet.device_group("n.xdut.xcore.x2.nsg13_lv_pmos", nets, 9) == "DAC units"
    assert datasheet.device_group("q.xdut.xcore.xgain_xq1_7.qnpn13g2", nets, 9) == "Q1"
    assert datasheet.device_group("r.xdut.xl2.r1", nets, 9) == "L2 loss"
    assert datasheet.device_group("r.xdut.xlf.r1", nets, 9) == "Lf loss"
    assert datasheet.device_group("rgnd", nets, 9) == "ground return of the fixture"


def test_device_group_capacitors_and_replica_chain():
    nets = datasheet.device_nets(CASES / "datasheet_cells.spice")
    assert datasheet.device_group("r.xdut.xcore.x217.r1", nets, 9) == "Cout"
    assert datasheet.device_group("r.xdut.xcore.x4.r1", nets, 9) == "other MIM capacitors"
    assert datasheet.device_group("n.xdut.xcore.x1280.nr1", nets, 9) == "replica's base chain (9 Rb)"
    assert datasheet.device_group("n.xdut.xcore.x1280.nr1", nets, 7) == "replica's base chain (7 Rb)"


def test_device_group_unknown_fails():
    nets = datasheet.device_nets(CASES / "datasheet_cells.spice")
    with pytest.raises(datasheet.DatasheetError, match="no known device"):
        datasheet.device_group("n.xdut.xcore.x9.nr1", nets, 9)
    with pytest.raises(datasheet.DatasheetError, match="no known device"):
        datasheet.device_group("n.xdut.xcore.x404.nr1", nets, 9)
    with pytest.raises(datasheet.DatasheetError, match="no known device"):
        datasheet.device_group("rprobe", nets, 9)


def test_noise_worst_corner_both_orders():
    entries = [("tt", 3.58), ("slow_hot", 4.66), ("slow_cold", 4.41), ("fast_hot", 4.66)]
    for order in (entries, entries[::-1]):
        assert datasheet.worst_corner(order) == "fast_hot"
    assert datasheet.worst_corner(entries[:3][::-1]) == "slow_hot"
    with pytest.raises(datasheet.DatasheetError, match="no noise_figure"):
        datasheet.worst_corner([])


# GROUND OF A TEST FIXTURE

def test_package_record_known_answer():
    found = datasheet.package_record(CASES / "datasheet_package.md")
    assert found["largest_nh"] == 0.0
    assert found["rows"][0.01] == (1.0417, 0.9502)
    assert (found["corner"], found["code"]) == ("fast_cold", 31)
    rule, beyond = datasheet.fixture_ground(found, wide_ground=0.0)
    assert rule == "A test fixture may have no common ground, so the ports' grounds must land on the chip."
    assert beyond == "K falls under the margin from 0.01 nH (least K 1.042)"


def test_fixture_ground_with_an_allowance(tmp_path):
    record = tmp_path / "fast_cold.md"
    record.write_text(package_sweep.table("fast_cold", 31, {0.0: {"k_min": 1.08, "delta_max": 0.9},
                                                             0.01e-9: {"k_min": 1.06, "delta_max": 0.9},
                                                             0.02e-9: {"k_min": 1.01, "delta_max": 0.9},
                                                             0.03e-9: {"k_min": -0.04, "delta_max": 0.9}}))
    found = datasheet.package_record(record)
    assert found["largest_nh"] == 0.01
    assert found["rows"][0.03] == (-0.04, 0.9)
    rule, beyond = datasheet.fixture_ground(found, wide_ground=0.01e-9)
    assert rule == "A test fixture may have at most 0.01 nH of common ground."
    assert beyond == "K falls under the margin from 0.02 nH (least K 1.010)"


def test_package_record_garbled_or_inconsistent_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="unreadable row"):
        datasheet.package_record(CASES / "datasheet_package_garbled.md")
    with pytest.raises(datasheet.DatasheetError, match="where its table gives 0.0 nH"):
        datasheet.package_record(CASES / "datasheet_package_stated_wrong.md")
    with pytest.raises(datasheet.DatasheetError, match="no single largest"):
        datasheet.package_record(CASES / "datasheet_package_unstated.md")
    with pytest.raises(datasheet.DatasheetError, match="corner and code"):
        datasheet.package_record(CASES / "datasheet_command.log")
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.package_record(tmp_path / "absent.md")


def test_test_fixture_without_a_stable_ground_fails():
    found = datasheet.package_record(CASES / "datasheet_package_none.md")
    assert found["largest_nh"] is None
    with pytest.raises(datasheet.DatasheetError, match="none"):
        datasheet.fixture_ground(found)


def test_wide_row_above_the_allowed_ground_fails():
    found = datasheet.package_record(CASES / "datasheet_package.md")
    with pytest.raises(datasheet.DatasheetError, match="wide-band row"):
        datasheet.fixture_ground(found, wide_ground=0.02e-9)


# SENSITIVITY

def test_sensitivity_table_known_answer():
    table = datasheet.sensitivity_table(CASES / "datasheet_sensitivity.md")
    assert "   * - nothing moved\n     - 16\n     - 9.012\n     - 11.20 (S21)\n     - 13.00 (S21)" in table
    assert "   * - HBT wcs\n     - 17\n     - 9.001\n     - -0.60\n     - -0.63\n     - -0.20" in table
    assert table.index("HBT wcs") < table.index("85 C")


def test_sensitivity_garbled_or_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="unparsed table line"):
        datasheet.sensitivity_table(CASES / "datasheet_sensitivity_garbled.md")
    with pytest.raises(datasheet.DatasheetError, match="no sensitivity table header"):
        datasheet.sensitivity_table(CASES / "datasheet_package.md")
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.sensitivity_table(tmp_path / "absent.md")


# COLLECTOR-BASE MARGIN

def op_records(**swap):
    paths = {name: CASES / f"datasheet_op_{name}.txt" for name in ("tt", "slow_hot", "slow_cold")}
    paths.update(swap)
    return paths


def test_collector_base_worst_both_orders():
    paths = op_records()
    for order in (paths, dict(reversed(list(paths.items())))):
        worst = datasheet.collector_base(order)
        assert (worst["corner"], worst["code"], worst["level_dbm"]) == ("slow_hot", 10, -4.6)
        assert (worst["vcb_mv"], worst["view"]) == (91.3, "extracted")


def test_collector_base_missing_or_garbled_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.collector_base(op_records(slow_cold=tmp_path / "slow_cold.txt"))
    with pytest.raises(datasheet.DatasheetError, match="no figure cb_forward_input_estimate_dbm"):
        datasheet.collector_base(op_records(slow_hot=CASES / "datasheet_op_garbled.txt"))
    with pytest.raises(datasheet.DatasheetError, match="no figure cb_forward_input_estimate_dbm"):
        datasheet.collector_base(op_records(slow_cold=CASES / "datasheet_op_short.txt"))
    with pytest.raises(datasheet.DatasheetError, match="not the record of slow_cold"):
        datasheet.collector_base(op_records(slow_cold=CASES / "datasheet_op_tt.txt"))


# RF ROWS AT THE TRIM CROSSINGS

def crossing_values(order=1):
    values = {
        "crossing_s21_band": [("slow_highres_hot", 11.84), ("fast_lowres_hot", 12.61)],
        "crossing_s11_band": [("slow_highres_hot", -11.08), ("fast_lowres_hot", -13.2)],
        "crossing_rollett_k": [("slow_highres_hot", 1.198), ("fast_lowres_hot", 1.071)],
        "crossing_rollett_delta": [("slow_highres_hot", 0.941), ("fast_lowres_hot", 0.96)],
        "crossing_s21_4g5_trimmed": [("slow_highres_hot sample 1", 12.21), ("slow_highres_hot sample 2", 12.44),
                                     ("fast_lowres_hot sample 1", 14.6), ("fast_lowres_hot sample 2", 13.9)],
        "s21_band_margin": [("tt", 12.3)],
    }
    return {name: entries[::order] for name, entries in values.items()}


def test_crossing_rf_table_both_orders():
    for order in (1, -1):
        table = datasheet.crossing_rf_table(crossing_values(order))
        assert "(``crossing_s21_band``)\n     - >= 10 dB\n     - 11.84 dB\n     - 12.61 dB\n     - met" in table
        assert "     - 12.21 to 12.44 dB\n     - 13.90 to 14.60 dB\n     - missed, 1 of 4 outside" in table
        assert "s21_band_margin" not in table


def test_crossing_rf_table_missing_corner_fails():
    values = crossing_values()
    values["crossing_rollett_k"] = values["crossing_rollett_k"][:1]
    with pytest.raises(datasheet.DatasheetError, match="no crossing_rollett_k at fast_lowres_hot"):
        datasheet.crossing_rf_table(values)


# TEMPLATE AND README

def test_template_holds_no_fixed_unit_count():
    template = datasheet.read_text(datasheet.TEMPLATE)
    assert "@Q1_UNITS@" in template and "@CHAIN@" in template
    assert not re.search(r"\b\d+ x npn13G2|\beight\b|\bnine\b", template)


def test_readme_has_every_marker():
    text = datasheet.read_text(datasheet.README)
    for begin, end in ((datasheet.RESULTS_BEGIN, datasheet.RESULTS_END), (datasheet.PROJECT_BEGIN, datasheet.PROJECT_END),
                       (datasheet.TIMING_BEGIN, datasheet.TIMING_END), (datasheet.TIMES_BEGIN, datasheet.TIMES_END)):
        assert text.count(begin) == 1 and text.count(end) == 1
        assert text.index(begin) < text.index(end)
    assert "First generation" not in text


# TEMPLATE

def test_fill_missing_value_fails():
    assert datasheet.fill("a @ROWS@ b", {"ROWS": "x"}) == "a x b"
    assert datasheet.fill("@IIP3_RECORD@", {"IIP3_RECORD": "y"}) == "y"
    with pytest.raises(datasheet.DatasheetError, match="@ROWS@"):
        datasheet.fill("a @ROWS@ b", {})


# SERIAL TIMING AND RECORDS

def test_timing_rows_follow_the_sdc():
    rows = {name: value for name, value, _ in datasheet.timing_rows()}
    sdc = datasheet.sdc_settings()
    assert rows["SCK period"] == sdc["clk_period"]
    assert rows["LE rising to next SCK rising"] == sdc["clk_period"] - sdc["sck_to_le"]
    assert rows["Last SCK rising to LE rising"] == sdc["sck_to_le"]


def test_timing_rows_missing_setting_fails(tmp_path):
    sdc = tmp_path / "cut.sdc"
    sdc.write_text("set clk_period 100.0\n")
    with pytest.raises(datasheet.DatasheetError, match="sck_high"):
        datasheet.timing_rows(sdc_path=sdc)


def test_iip3_record_known_answer_and_garbled():
    table = datasheet.iip3_record_table(CASES / "datasheet_iip3.md")
    assert "   * - tt\n     - 11\n     - 2.33\n     - 2.11\n     - -0.22" in table
    with pytest.raises(datasheet.DatasheetError, match="unreadable row"):
        datasheet.iip3_record_table(CASES / "datasheet_iip3_garbled.md")


def test_blocks_name_every_missing_run(tmp_path, monkeypatch):
    for name in ("WHOLE", "WHOLE_PROJECT", "SCHEMATIC", "CROSSINGS"):
        monkeypatch.setattr(datasheet, name, tmp_path / name.lower())
    monkeypatch.setattr(datasheet, "RECORDS", {key: tmp_path / f"{key}.txt" for key in datasheet.RECORDS})
    monkeypatch.setattr(datasheet, "OPERATING_POINTS", {"slow_hot": tmp_path / "slow_hot.txt"})
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.blocks()
    text = str(error.value)
    for key in ("package_sweep", "sensitivity", "le_load", "slow_hot"):
        assert f"{tmp_path / key}.txt cannot be read" in text
    assert text.count(f"{tmp_path / 'whole' / 'spec' / 'values.csv'} cannot be read") == 1


# CURVES

def sparam_run(tmp_path, name="sparam_code_15.dat"):
    # S21 of 2 and S11 of 0.1 at three frequencies, as the rf bench writes them at the trimmed code
    header = " frequency " + " ".join(f"S_{i}_{j} S_{i}_{j}" for i, j in ((1, 1), (1, 2), (2, 1), (2, 2)))
    rows = [f" {frequency:.9e} 0.1 0 0.01 0 -2 0 0.2 0" for frequency in (3e9, 4.5e9, 6e9)]
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "rf" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("trim_code = 15\n")
        (folder / name).write_text("\n".join([header] + rows) + "\n")
    return tmp_path


def test_sparam_curves_read_the_trimmed_code(tmp_path):
    curves = datasheet.sparam_curves(sparam_run(tmp_path))
    assert set(curves) == set(datasheet.CORNERS)
    assert curves["tt"]["code"] == 15
    assert curves["slow_hot"]["s21"] == pytest.approx([6.0206] * 3, abs=1e-4)
    assert curves["fast_cold"]["s11"] == pytest.approx([-20.0] * 3, abs=1e-9)
    assert curves["tt"]["frequency"] == pytest.approx([3e9, 4.5e9, 6e9])


def test_sparam_curves_without_the_trimmed_sweep_fail(tmp_path):
    with pytest.raises(ValueError, match="sparam_code_15.dat: cannot be read"):
        datasheet.sparam_curves(sparam_run(tmp_path, "sparam_code_16.dat"))
