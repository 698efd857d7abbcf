import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import modelrun  # noqa: E402
from measure import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def captured(name):
    return (CASES / name).read_text()


# printed figures

def test_drift_run_figures():
    figures = modelrun.parse(captured("model_drift_good.txt"),
                             modelrun.LANE_FIGURES + modelrun.DRIFT_FIGURES)
    assert figures["cal_word_clocks"] == 49
    assert figures["drift_bits"] == 127319424
    assert figures["drift_errors"] == 0
    assert figures["drift_min_ohm"] == pytest.approx(49.317)
    assert figures["drift_max_ohm"] == pytest.approx(51.09)
    assert figures["phase_margin_ui"] == pytest.approx(0.1743)
    assert figures["voltage_margin_mv"] == pytest.approx(55.68)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="drift_bits"):
        modelrun.parse(captured("model_drift_missing.txt"),
                       modelrun.LANE_FIGURES + modelrun.DRIFT_FIGURES)


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="unparsed line"):
        modelrun.parse(captured("model_drift_garbled.txt"))


def test_fatal_output_fails():
    with pytest.raises(BenchError, match="Fatal"):
        modelrun.parse(captured("model_fatal.txt"))


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        modelrun.parse("drift_bits = 10\ndrift_bits = 12\n")


def test_value_that_is_no_number_fails():
    for text in ("drift_bits = x12\n", "drift_min_ohm = nan\n", "drift_max_ohm = inf\n"):
        with pytest.raises(BenchError):
            modelrun.parse(text)


def test_sweep_table_rows_in_order():
    figures = modelrun.parse(captured("model_sweep_good.txt"), modelrun.SWEEP_FIGURES)
    assert len(figures["skew_s"]) == 16
    assert figures["skew_s"][1] == pytest.approx(3.90625e-12)
    assert figures["eye_height_v"][10] == pytest.approx(0.246982)
    assert figures["worst_skew_s"] == pytest.approx(figures["skew_s"][10])
    assert min(figures["eye_height_v"]) == pytest.approx(figures["worst_eye_height_v"])


def test_table_rows_out_of_print_order():
    figures = modelrun.parse("h[1] = 0.3\nh[0] = 0.2\n")
    assert figures["h"] == [0.2, 0.3]


def test_table_with_a_gap_fails():
    with pytest.raises(BenchError, match="gaps"):
        modelrun.parse("h[0] = 0.2\nh[2] = 0.3\n")


# pattern and waveform files

def test_pattern_file(tmp_path):
    path = tmp_path / "pattern.txt"
    modelrun.write_pattern(path, [1, 0, 1, 1], [[0, 0, 1, 0], [1, 1, 1, 0]], 17e-12)
    assert path.read_text().split("\n")[:4] == [
        "skew_s 1.700000e-11", "victim 1011", "aggressor 0010", "aggressor 1110"]


def test_pattern_streams_of_unequal_length_fail(tmp_path):
    with pytest.raises(BenchError, match="length"):
        modelrun.write_pattern(tmp_path / "p.txt", [1, 0, 1], [[0, 1, 1], [1, 0]], 0)


def test_pattern_needs_bits_and_two_aggressors(tmp_path):
    with pytest.raises(BenchError):
        modelrun.write_pattern(tmp_path / "p.txt", [1, 2, 0], [[0, 1, 1], [1, 0, 1]], 0)
    with pytest.raises(BenchError):
        modelrun.write_pattern(tmp_path / "p.txt", [1, 0, 0], [[0, 1, 1]], 0)


def waveform_file(tmp_path, rows):
    path = tmp_path / "wave.txt"
    path.write_text("# time_s v_v\n" + "".join("%s %s\n" % row for row in rows))
    return path


def test_waveform_read(tmp_path):
    path = waveform_file(tmp_path, [(0, 0.17), (3.90625e-12, 0.21), (7.8125e-12, 0.35)])
    time, v = modelrun.read_waveform(path, 3)
    assert time[1] == pytest.approx(3.90625e-12)
    assert v.tolist() == [0.17, 0.21, 0.35]


def test_waveform_short_or_broken_fails(tmp_path):
    with pytest.raises(BenchError, match="shape"):
        modelrun.read_waveform(waveform_file(tmp_path, [(0, 0.1), (1e-12, 0.2)]), 3)
    with pytest.raises(BenchError, match="NaN"):
        modelrun.read_waveform(waveform_file(tmp_path, [(0, 0.1), (1e-12, "nan")]), 2)
    with pytest.raises(BenchError, match="increasing"):
        modelrun.read_waveform(waveform_file(tmp_path, [(1e-12, 0.1), (0, 0.2)]), 2)
    with pytest.raises(BenchError, match="cannot read"):
        modelrun.read_waveform(tmp_path / "none.txt", 2)


def test_sources_put_packages_first(tmp_path):
    for folder, names in (("rtl", ["a_top.sv", "sastune_pkg.sv"]),
                          ("model", ["lane_model.sv", "lane_model_pkg.sv"]),
                          ("tb", ["wave_tb.sv"])):
        (tmp_path / folder).mkdir()
        for name in names:
            (tmp_path / folder / name).write_text("")
    names = [path.name for path in modelrun.sources(tmp_path, "wave_tb")]
    assert names == ["sastune_pkg.sv", "lane_model_pkg.sv", "a_top.sv", "lane_model.sv", "wave_tb.sv"]
    with pytest.raises(BenchError, match="no testbench"):
        modelrun.sources(tmp_path, "lane_tb")
