import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load("datasheet")
plots = load("plot_datasheet")


def small():
    config = datasheet.load_config(CASES / "datasheet_config.toml", ROOT)
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    datasheet.check_values(values, config, "datasheet_values.csv")
    return config, values


def cells(name):
    config, values = small()
    return datasheet.summary(values.get(name, []), datasheet.nominal_settings(config))


# configuration

def test_included_rows_add_up():
    config, _ = small()
    names = [spec["name"] for spec in config["spec"]]
    assert names == ["rising", "falling", "sampled", "swept", "sidelobe", "count", "extra"]
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_cold"]


# min, typical and max

def test_least_and_greatest_in_either_order():
    assert cells("rising") == ("1.200", "1.200 (tt)", "1.250")
    assert cells("falling") == ("0.500", "2.500 (tt)", "2.500")
    assert cells("extra") == ("0.800", "0.800 (tt)", "1.500")


def test_typical_of_samples_is_their_median():
    assert cells("sampled") == ("0.1000", "0.3000 (median of 3 samples at tt)", "0.9000")


def test_typical_of_a_sweep_holds_the_default_code():
    assert cells("swept") == ("47.00", "60.00 (median over load at tt, code 16)", "72.00")


def test_zero_count_is_printed():
    assert cells("count") == ("0", "0 (tt)", "0")


def test_row_without_values_is_not_measured():
    assert cells("sidelobe") == (datasheet.NOT_MEASURED,) * 3
    config, values = small()
    text, missing = datasheet.characteristics(config, values, "models")
    assert missing == ["sidelobe"]
    row = text.split("(sidelobe)")[1].split("* -")[0]
    assert row.count("not measured in this run") == 3
    assert "at least 20 (stretch)" in row


def test_no_tt_corner_is_said():
    entries = [{"corner": "ss_cold", "sample": None, "settings": {}, "value": 1.0, "unit": "V"}]
    assert datasheet.summary(entries, {}) == ("1.000", "no tt corner", "1.000")


# source of each kind of row

@pytest.mark.parametrize("figure, kind, expected", [
    ("dc.swing_vpp", "models", "extracted core"),
    ("prbs5.symbol_errors", "models", "extracted core"),
    ("stability.phase_margin_deg", "models", "extracted regulator and bias"),
    ("spectrum.suppression_db", "models", "model"),
    ("prbs5.agreement_db", "models", "model against extracted core"),
    ("logic.unknown_outputs", "models", "logic simulation"),
    ("flow.setup_slack_ns", "models", "routed logic"),
    ("array_levels.level_error_pct", "analog", "extracted layout"),
    ("decap.vreg_cap_pf", "analog", "extracted layout"),
])
def test_source_of_each_kind(figure, kind, expected):
    assert datasheet.source({"name": "row", "figure": figure}, kind) == expected


def test_unknown_bench_has_no_source():
    with pytest.raises(ValueError):
        datasheet.source({"name": "row", "figure": "noise.jitter_ps"}, "models")


# bad input

def test_missing_values_fail():
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(CASES / "datasheet_values_absent.csv")


@pytest.mark.parametrize("name", ["datasheet_values_short.csv", "datasheet_values_text.csv"])
def test_garbled_line_fails(name):
    with pytest.raises(ValueError, match=":3:"):
        datasheet.read_values(CASES / name)


def test_row_outside_the_configuration_fails():
    config, _ = small()
    values = datasheet.read_values(CASES / "datasheet_values_unknown.csv")
    with pytest.raises(ValueError, match="renamed"):
        datasheet.check_values(values, config, "datasheet_values_unknown.csv")


@pytest.mark.parametrize("where", ["", "iload=0.004", "tt sample", "tt sample x", "tt trim"])
def test_garbled_where_fails(where):
    with pytest.raises(ValueError):
        datasheet.parse_where(where)


def test_where_splits_corner_sample_and_sweep():
    assert datasheet.parse_where("ss_cold sample 7") == ("ss_cold", 7, {})
    assert datasheet.parse_where("tt iload=0.009 trim=31") == ("tt", None, {"iload": 0.009, "trim": 31.0})
    assert datasheet.parse_where("ss_cold, 3sigma of 30 samples") == ("ss_cold", None, {})


def test_statistic_without_a_count_fails():
    with pytest.raises(ValueError):
        datasheet.parse_where("ss_cold, 3sigma of samples")


def test_run_folder_takes_the_longest_corner():
    corners = ["ss_cold", "ss_cold_low_passives"]
    assert datasheet.corner_of("ss_cold_low_passives", corners) == "ss_cold_low_passives"
    assert datasheet.corner_of("ss_cold_sample_12", corners) == "ss_cold"
    with pytest.raises(ValueError):
        datasheet.corner_of("ff_hot_sample_1", corners)


# spectrum plot

def write_agreement(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("# time_s transistors_v model_v nrz_v\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def period(count=1984):
    time = np.arange(count) * plots.PRBS5_PERIOD / count
    tone = 0.3 * np.sin(2 * np.pi * 5 * time / plots.PRBS5_PERIOD)
    nrz = np.where(np.sin(2 * np.pi * time / plots.PRBS5_PERIOD) >= 0, 0.6, -0.6)
    return time, tone, 0.9 * tone, nrz


def test_line_spectrum_of_a_tone():
    time, tone, _, _ = period()
    frequency, power = plots.line_spectrum(tone, time[1] - time[0])
    assert frequency[5] == pytest.approx(5 / plots.PRBS5_PERIOD)
    assert power[5] == pytest.approx(0.3 ** 2 / 2)
    assert power.sum() == pytest.approx(0.3 ** 2 / 2)


def test_spectrum_is_plotted_from_a_synthetic_period(tmp_path):
    agreement = tmp_path / "build" / plots.SPEC / "prbs5" / "tt" / "agreement.txt"
    write_agreement(agreement, np.column_stack(period()))
    status = plots.main(["--build", str(tmp_path / "build"), "--run", "test run", "--output", str(tmp_path / "plots"),
                         "--plot", "spectrum"])
    png = tmp_path / "plots" / datasheet.PLOTS["spectrum"]
    assert status == 0
    assert png.stat().st_size > 1000


def test_agreement_repeating_its_first_point_is_one_period(tmp_path):
    time, tone, model, nrz = period(1985)
    time = np.arange(1985) * plots.PRBS5_PERIOD / 1984
    write_agreement(tmp_path / "agreement.txt", np.column_stack([time, tone, model, nrz]))
    assert len(plots.read_agreement(str(tmp_path / "agreement.txt"))[0]) == 1984


def test_agreement_longer_than_a_period_fails(tmp_path):
    time, tone, model, nrz = period()
    write_agreement(tmp_path / "agreement.txt", np.column_stack([2 * time, tone, model, nrz]))
    with pytest.raises(ValueError, match="period"):
        plots.read_agreement(str(tmp_path / "agreement.txt"))


def test_missing_agreement_is_refused(tmp_path, capsys):
    output = tmp_path / "plots"
    output.mkdir()
    stale = output / datasheet.PLOTS["spectrum"]
    stale.write_bytes(b"old plot")
    status = plots.main(["--build", str(tmp_path), "--run", "test run", "--output", str(output),
                         "--plot", "spectrum"])
    assert status != 0
    assert "agreement.txt" in capsys.readouterr().err
    assert not stale.exists()


def test_logic_die_from_a_routed_def(tmp_path):
    folder = tmp_path / datasheet.LOGIC_DEF
    folder.parent.mkdir(parents=True)
    folder.write_text("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 65075 40000 ) ;\n")
    assert datasheet.logic_die(str(tmp_path)) == pytest.approx((65.075, 40.0))
    folder.write_text("UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 65075 ) ;\n")
    with pytest.raises(ValueError):
        datasheet.logic_die(str(tmp_path))
    assert datasheet.logic_die(str(tmp_path / "no_build")) is None
