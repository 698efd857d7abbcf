# Builds wave_tb with Verilator at -O0 (about 15 s); deselect with -k "not verilator".
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import modelrun  # noqa: E402
from measure import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_nominal.params"
UI = 62.5e-12


def records(path=PARAMS):
    table = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        table[fields[0]] = np.array(fields[2:], dtype=float)
    return table


PARAM = records()


def interpolated(samples, tau):
    table = np.append(samples, 0.0)
    u = np.asarray(tau, dtype=float) / (UI / 16)
    inside = (u >= 0) & (u < 256)
    step = np.floor(np.where(inside, u, 0)).astype(int)
    fraction = np.where(inside, u, 0) - step
    return np.where(inside, (1 - fraction) * table[step] + fraction * table[step + 1], 0.0)


def conductance(side, code):
    """Leg array at the corner (0.7 V, 25 C): 3/4 of the 0 C value and 1/4 of the 100 C one."""
    g = PARAM[side]
    total = 0.0
    for condition, weight in ((0, 0.75), (1, 0.25)):
        base = 7 * condition
        total += weight * (g[base] + sum(g[base + 1 + b] for b in range(6) if code >> b & 1))
    return total


def pad(side, code):
    vdd = PARAM["corner_vdd"][0]
    divided = (vdd / 2) * 50 / (1 / conductance(side, code) + 50)
    return vdd / 2 + divided if side == "pu_g" else vdd / 2 - divided


@pytest.fixture(scope="module")
def wave_tb(tmp_path_factory):
    return modelrun.build(tmp_path_factory.mktemp("wave_build"), "wave_tb", jobs=4, optimise=False)


def test_verilator_replica_flips_where_the_legs_cross_50_ohm(wave_tb, tmp_path):
    figures = modelrun.execute(wave_tb, ["+params=%s" % PARAMS, "+replica"], tmp_path, "replica", [])
    vdd = PARAM["corner_vdd"][0]
    high = [pad("pu_g", code) > 0.75 * vdd + PARAM["cmp_hi_offset"][0] for code in range(64)]
    low = [pad("pd_g", code) > 0.25 * vdd + PARAM["cmp_lo_offset"][0] for code in range(64)]
    assert figures["cmp_hi"] == [float(x) for x in high]
    assert figures["cmp_lo"] == [float(x) for x in low]

    # one flip each, next to the code where 1/G crosses 50 Ohm
    assert figures["cmp_hi"].index(1.0) == 33
    assert figures["cmp_lo"].index(0.0) == 33
    assert 1 / conductance("pu_g", 32) > 50 > 1 / conductance("pu_g", 33)


def test_verilator_sweep_matches_peak_distortion(wave_tb, tmp_path):
    figures = modelrun.sweep_skew(wave_tb, PARAMS, tmp_path)
    phase = figures["phase_ui"] * UI
    heights = []
    for skew in np.arange(16) * UI / 16:
        shifts = np.arange(-16, 17) * UI
        victim = interpolated(PARAM["pulse_victim"], phase + shifts[shifts != 0])
        fext = 2 * interpolated(PARAM["pulse_fext"], phase - skew + shifts)
        one = interpolated(PARAM["pulse_victim"], phase) + victim[victim < 0].sum() + fext[fext < 0].sum()
        zero = victim[victim > 0].sum() + fext[fext > 0].sum()
        heights.append(figures["swing_v"] * (one - zero))
    assert figures["eye_height_v"] == pytest.approx(heights, abs=2e-6)
    assert figures["worst_skew_s"] == pytest.approx(np.argmin(heights) * UI / 16)
    assert figures["swing_v"] == pytest.approx(0.35, abs=0.002)


def test_verilator_waveform_is_the_pulse_sum(wave_tb, tmp_path):
    generator = np.random.default_rng(5)
    victim, first, second = generator.integers(0, 2, (3, 20))
    skew = 23e-12
    figures, time, v = modelrun.waveform(wave_tb, PARAMS, tmp_path, victim, [first, second], skew)
    expected = np.zeros_like(time)
    for n in range(20):
        expected += victim[n] * interpolated(PARAM["pulse_victim"], time - n * UI)
        expected += (first[n] + second[n]) * interpolated(PARAM["pulse_fext"], time - n * UI - skew)
    expected = figures["vlow_v"] + figures["swing_v"] * expected
    assert len(time) == (20 + 16) * 16
    assert time[1] == pytest.approx(UI / 16)
    assert v == pytest.approx(expected, abs=2e-6)


def broken_params(tmp_path, edit):
    lines = PARAMS.read_text().splitlines()
    path = tmp_path / "broken.params"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_verilator_missing_parameter_file_fails(wave_tb, tmp_path):
    with pytest.raises(BenchError, match="cannot open"):
        modelrun.sweep_skew(wave_tb, tmp_path / "none.params", tmp_path)


def test_verilator_record_out_of_order_fails(wave_tb, tmp_path):
    def swap(lines):
        at = [i for i, line in enumerate(lines) if line.startswith(("cal_swing", "clock_phase"))]
        lines[at[0]], lines[at[1]] = lines[at[1]], lines[at[0]]
        return lines
    with pytest.raises(BenchError, match="clock_phase where cal_swing belongs"):
        modelrun.sweep_skew(wave_tb, broken_params(tmp_path, swap), tmp_path)


def test_verilator_short_array_fails(wave_tb, tmp_path):
    def shorten(lines):
        return [" ".join(line.split()[:-1]) if line.startswith("pulse_victim") else line
                for line in lines]
    with pytest.raises(BenchError, match="pulse_victim is short"):
        modelrun.sweep_skew(wave_tb, broken_params(tmp_path, shorten), tmp_path)


def test_verilator_missing_stop_setting_fails(wave_tb, tmp_path):
    def drop(lines):
        return [line for line in lines if not line.startswith("stop_setting")]
    with pytest.raises(BenchError, match="ends before record stop_setting"):
        modelrun.sweep_skew(wave_tb, broken_params(tmp_path, drop), tmp_path)


def test_verilator_short_monitor_delay_fails(wave_tb, tmp_path):
    def shorten(lines):
        return [" ".join(line.split()[:-1]) if line.startswith("mon_delay") else line
                for line in lines]
    with pytest.raises(BenchError, match="mon_delay is short"):
        modelrun.sweep_skew(wave_tb, broken_params(tmp_path, shorten), tmp_path)


def test_verilator_fractional_stop_setting_fails(wave_tb, tmp_path):
    def fraction(lines):
        return ["stop_setting 1 49.5" if line.startswith("stop_setting") else line for line in lines]
    with pytest.raises(BenchError, match="stop_setting 49.5"):
        modelrun.sweep_skew(wave_tb, broken_params(tmp_path, fraction), tmp_path)


@pytest.mark.parametrize("setting", [0, 64, 127])
def test_verilator_sampling_instants_follow_the_delay_table(wave_tb, tmp_path, setting):
    ck, ckb = modelrun.sampling_instants(wave_tb, PARAMS, tmp_path, setting)
    clock = PARAM["clock_phase"][0] + PARAM["delay"][setting]
    assert ck == pytest.approx(clock + PARAM["aperture"][0], abs=1e-15)
    skew = PARAM["ckb_skew"][setting] if "ckb_skew" in PARAM else 0.0
    aperture = PARAM["aperture_ckb"][0] if "aperture_ckb" in PARAM else PARAM["aperture"][0]
    assert ckb == pytest.approx(clock + UI + skew + aperture, abs=1e-15)


@pytest.mark.parametrize("setting", [-1, 128])
def test_verilator_setting_out_of_range_fails(wave_tb, tmp_path, setting):
    with pytest.raises(BenchError):
        modelrun.execute(wave_tb, ["+params=%s" % PARAMS, "+dly=%d" % setting], tmp_path, "instants",
                         modelrun.INSTANT_FIGURES)
    with pytest.raises(BenchError):
        modelrun.sampling_instants(wave_tb, PARAMS, tmp_path, setting)


def test_verilator_instants_need_a_setting(wave_tb, tmp_path):
    with pytest.raises(BenchError):
        modelrun.execute(wave_tb, ["+params=%s" % PARAMS], tmp_path, "instants", modelrun.INSTANT_FIGURES)


def test_verilator_margin_of_the_model_at_its_own_instants(wave_tb, tmp_path):
    import measure
    import prbs
    import sampling
    setting = 64
    ck, ckb = modelrun.sampling_instants(wave_tb, PARAMS, tmp_path / "instants", setting)
    figures = modelrun.execute(wave_tb, ["+params=%s" % PARAMS, "+dly=%d" % setting], tmp_path,
                               "phase", modelrun.INSTANT_FIGURES)
    whole = (ck - figures["phase_ui"] * UI) / UI
    assert whole == pytest.approx(round(whole), abs=1e-4)

    bits = prbs.prbs7(160, 0x5A)
    quiet = [np.zeros(bits.size, dtype=int)] * 2
    _, time, v = modelrun.waveform(wave_tb, PARAMS, tmp_path / "wave", bits, quiet, 0.0)
    eye = measure.eye(time, v, UI, bits, PARAM["corner_vdd"][0] / 2, t_start=16 * UI, t_stop=150 * UI)
    offsets = [sampling.offset([at], eye.first_centre) for at in (ck, ckb)]
    found = sampling.margins(eye, offsets, eye, (ck, ckb))
    assert found.error_pct == pytest.approx(0, abs=1e-9)
    assert found.model_offsets == pytest.approx(offsets, abs=1e-15)
    assert 0 < found.model_mv <= eye.height_mv + 1e-9
