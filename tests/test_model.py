import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
from measure import UI  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


# leg conductances

def test_leg_conductances_known():
    unit = 0.6e-3
    currents = [1e-6] + [1e-6 + unit * 2 ** k * 0.175 for k in range(6)]
    g = measure.leg_conductances(currents, 0.175)
    assert g[0] == pytest.approx(1e-6 / 0.175)
    assert g[1:] == pytest.approx([unit * 2 ** k for k in range(6)])


def test_leg_conductances_swapped_bits():
    currents = [0.0] + [2 ** k * 1e-4 for k in range(6)]
    currents[3], currents[4] = currents[4], currents[3]
    with pytest.raises(measure.BenchError, match="binary weight"):
        measure.leg_conductances(currents, 0.175)


def test_leg_conductances_dead_bit_and_bad_drop():
    currents = [0.0] + [2 ** k * 1e-4 for k in range(6)]
    currents[2] = 0.0
    with pytest.raises(measure.BenchError, match="no conductance"):
        measure.leg_conductances(currents, 0.175)
    with pytest.raises(measure.BenchError, match="drop"):
        measure.leg_conductances([0.0] + [2 ** k * 1e-4 for k in range(6)], -0.175)


def test_legs_from_log():
    tables = model.read_legs((CASES / "model_legs.log").read_text(), VDD)
    assert tables["pu"].shape == (4, 7)
    # the MSB at 0 C and 0.7 V: 3.548 mA at 0.175 V
    assert tables["pu"][0, 6] == pytest.approx(3.54844e-3 / 0.175 - tables["pu"][0, 0])
    # pull-down currents are negative in the log and come out positive
    assert np.all(tables["pd"][:, 1:] > 0)
    # hot legs conduct less
    assert np.all(tables["pu"][1, 1:] < tables["pu"][0, 1:])


def test_legs_log_missing_code():
    text = "\n".join(line for line in (CASES / "model_legs.log").read_text().splitlines()
                     if not line.startswith("leg pd 2 8 "))
    with pytest.raises(measure.BenchError, match="codes \\[8\\]"):
        model.read_legs(text, VDD)


def test_conductance_ratios():
    ratios, mean = measure.conductance_ratios([0.011, 0.009], [0.02, 0.02])
    assert ratios == pytest.approx([0.55, 0.45])
    assert mean == pytest.approx(0.5)
    with pytest.raises(measure.BenchError, match="not positive"):
        measure.conductance_ratios([-0.01, 0.01], [0.02, 0.02])
    with pytest.raises(measure.BenchError):
        measure.conductance_ratios([0.01], [0.02, 0.02])


# clock path

def test_held_delays():
    launch = np.arange(40) * 125e-12
    delay = np.where(launch < 2.5e-9, 300e-12, 350e-12)
    windows = [(0.0, 2.5e-9), (2.5e-9, 5e-9)]
    found = measure.held_delays(launch, launch + delay, windows, 250e-12, 2e-12)
    assert found == pytest.approx([300e-12, 350e-12])


def test_held_delays_last_edges():
    # the path settles 5 ps within the first 1 ns of each window; the last edges are taken
    launch = np.arange(40) * 125e-12
    arrival = launch + 300e-12 + np.where(launch < 1e-9, 5e-12, 0.0)
    assert measure.held_delays(launch, arrival, [(0.0, 2.5e-9)], 0.0, 2e-12) == pytest.approx([300e-12])


def test_held_delays_unsettled_and_empty():
    launch = np.arange(40) * 125e-12
    arrival = launch + 300e-12 + np.where(launch < 1.9e-9, 5e-12, 0.0)
    with pytest.raises(measure.BenchError, match="spread"):
        measure.held_delays(launch, arrival, [(0.0, 2.5e-9)], 0.0, 2e-12)
    with pytest.raises(measure.BenchError, match="edges pass"):
        measure.held_delays(launch, launch + 300e-12, [(0.0, 0.4e-9)], 0.0, 2e-12)
    with pytest.raises(measure.BenchError, match="before it leaves"):
        measure.held_delays(launch, launch - 1e-12, [(0.0, 2.5e-9)], 0.0, 2e-12)


# levels, launches and pulses

def test_settled_level():
    time = np.linspace(0, 1e-9, 101)
    wave = 0.2 + np.where(time > 0.6e-9, 1e-3, 0.0)
    assert measure.settled_level(time, wave, 0.0, 0.5e-9, 2e-3) == pytest.approx(0.2)
    with pytest.raises(measure.BenchError, match="moves"):
        measure.settled_level(time, wave, 0.0, 1e-9, 0.5e-3)


def test_launch_reference_rising_only():
    time = np.linspace(0, 1e-9, 1001)
    # falls through the middle at 0.2 ns, rises through it at 0.6 ns
    wave = np.interp(time, [0, 0.19e-9, 0.21e-9, 0.59e-9, 0.61e-9, 1e-9], [0.5, 0.5, 0.2, 0.2, 0.5, 0.5])
    assert measure.launch_reference(time, wave, 0.2, 0.5, 0.0, 1e-9) == pytest.approx(0.6e-9)
    with pytest.raises(measure.BenchError, match="does not rise"):
        measure.launch_reference(time, wave, 0.2, 0.5, 0.0, 0.5e-9)
    with pytest.raises(measure.BenchError, match="not above"):
        measure.launch_reference(time, wave, 0.5, 0.2, 0.0, 1e-9)


def test_pulse_samples():
    time = np.linspace(0, 1e-9, 1001)
    wave = 0.2 + 0.3 * time / 1e-9
    samples = measure.pulse_samples(time, wave, 0.1e-9, 0.2, 0.3, 0.1e-9, 5)
    assert samples == pytest.approx([0.1, 0.2, 0.3, 0.4, 0.5])
    with pytest.raises(measure.BenchError, match="leave the record"):
        measure.pulse_samples(time, wave, 0.8e-9, 0.2, 0.3, 0.1e-9, 5)
    with pytest.raises(measure.BenchError, match="scale"):
        measure.pulse_samples(time, wave, 0.1e-9, 0.2, 0.0, 0.1e-9, 5)


def test_rise_time():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.interp(time, [0, 0.3e-9, 0.4e-9, 1e-9], [0.2, 0.2, 0.7, 0.7])
    assert measure.rise_time(time, wave, 0.2, 0.7, 0.0) == pytest.approx(60e-12)
    with pytest.raises(measure.BenchError, match="no rise"):
        measure.rise_time(time, wave, 0.2, 0.7, 0.5e-9)


def pulse_record(even=True):
    """Lone bit at 3.7 ns and a step 1.5 ns later at the TX pad, the far end 40 ps later."""
    time = np.arange(0, 7.0e-9, 1e-12)
    launch, step = 3.7e-9, 5.2e-9

    def edges(t, times, low, high, rise=10e-12):
        level = np.full_like(t, low)
        for k, at in enumerate(times):
            ramp = np.clip((t - at) / rise + 0.5, 0, 1)
            level += (high - low) * (ramp if k % 2 == 0 else -ramp)
        return level

    pad = edges(time, [launch, launch + UI, step], 0.175, 0.525)
    din = edges(time, [launch + 40e-12, launch + 40e-12 + UI, step + 40e-12], 0.21, 0.49, 25e-12)
    period = 2 * UI
    start = launch if even else launch + UI
    txc = 0.35 + 0.1 * np.sin(2 * np.pi * (time - start) / period)
    rxc = 0.35 + 0.08 * np.sin(2 * np.pi * (time - start - 35e-12) / period)
    return {"time": time, "v(txd_pad)": pad, "v(din)": din, "v(txc_pad)": txc, "v(rxc_pad)": rxc}


def test_victim_figures():
    found = model.victim_figures({"vdd": VDD}, pulse_record())
    assert found["swing"] == pytest.approx(0.28, abs=1e-4)
    assert found["clock_phase"] == pytest.approx(35e-12, abs=0.5e-12)
    # far end 40 ps after the launch: half height at sample 40/3.9, full from 1 UI + 12 ps
    victim = found["victim"]
    assert victim[0] == pytest.approx(0.0, abs=1e-6)
    assert victim[int(round(40e-12 / (UI / 16)))] == pytest.approx(0.5, abs=0.05)
    assert victim.max() == pytest.approx(1.0, abs=1e-3)
    assert victim[-1] == pytest.approx(0.0, abs=1e-6)
    assert found["data_edge"] == pytest.approx(25e-12, rel=0.02)


def test_victim_figures_odd_bit():
    with pytest.raises(measure.BenchError, match="not an even bit"):
        model.victim_figures({"vdd": VDD}, pulse_record(even=False))


def test_victim_figures_double_bit():
    record = pulse_record()
    record["v(txd_pad)"] = np.where((record["time"] > 3.7e-9) & (record["time"] < 3.7e-9 + 2 * UI),
                                    0.525, record["v(txd_pad)"])
    with pytest.raises(measure.BenchError, match="not one UI apart"):
        model.victim_figures({"vdd": VDD}, record)


def test_fext_figures():
    time = np.arange(0, model.FEXT_STOP, 1e-12)
    launch = model.FEXT_LAUNCH
    ramp = lambda at: np.clip((time - at) / 15e-12 + 0.5, 0, 1)  # noqa: E731
    near = 0.175 + 0.35 * (ramp(launch) - ramp(launch + UI) + ramp(model.FEXT_STEP))
    far = 0.21 + 0.28 * (ramp(launch + 40e-12) - ramp(launch + 40e-12 + UI) + ramp(model.FEXT_STEP + 40e-12))
    # a doublet at the victim, down on the aggressor's rising edge
    din = 0.35 - 0.014 * np.exp(-((time - launch - 40e-12) / 8e-12) ** 2) \
        + 0.014 * np.exp(-((time - launch - 40e-12 - UI) / 8e-12) ** 2)
    found = model.fext_figures({"time": time, "v(a1tx)": near, "v(a1rx)": far, "v(din)": din})
    assert found["aggressor_swing"] == pytest.approx(0.28)
    fext = found["fext"]
    assert fext.min() == pytest.approx(-0.05, abs=1e-3)
    assert np.argmin(fext) < np.argmax(fext)


# sampler bisections

def test_bisect_instant():
    true = 4.5e-12
    low, high, steps = -30e-12, 30e-12, []
    for _ in range(12):
        tried = (low + high) / 2
        decision = int(tried < true)
        steps.append((tried, decision))
        low, high = (tried, high) if decision else (low, tried)
    assert measure.bisect_instant(steps, -30e-12, 30e-12) == pytest.approx(true, abs=0.02e-12)


def test_bisect_instant_reversed_and_off_path():
    steps = [(0.0, 0), (-15e-12, 0), (-22.5e-12, 0)]
    with pytest.raises(measure.BenchError, match="outside"):
        measure.bisect_instant(steps, -30e-12, 30e-12)
    with pytest.raises(measure.BenchError, match="not the middle"):
        measure.bisect_instant([(0.0, 1), (10e-12, 1)], -30e-12, 30e-12)
    with pytest.raises(measure.BenchError, match="not 0 or 1"):
        measure.bisect_instant([(0.0, 0.5)], -30e-12, 30e-12)


def test_tries_and_references_from_log():
    log = "\n".join(["ref_hi 0.5249", "ref_lo 0.1751", "try_rise 0 0 0.69", "try_rise 1 15 0.001"])
    assert model.read_tries(log, "try_rise", 2) == [(0.0, 0.69), (15.0, 0.001)]
    assert model.references(log) == {"hi": 0.5249, "lo": 0.1751}
    with pytest.raises(measure.BenchError, match="1 of 2"):
        model.read_tries("try_rise 0 0 0.69", "try_rise", 2)
    with pytest.raises(measure.BenchError):
        model.references("ref_hi 0.5249")


# parameter file

def parameter_values():
    return {name: np.arange(count, dtype=float) + 1 for name, count in model.PARAMETERS}


def test_parameters_round_trip(tmp_path):
    path = model.write_parameters(tmp_path / "params.txt", parameter_values())
    found = model.read_parameters(path)
    assert list(found) == [name for name, _ in model.PARAMETERS]
    assert found["delay"] == pytest.approx(np.arange(128) + 1)
    assert path.read_text().splitlines()[1].startswith("corner_vdd 1 ")


def test_parameters_wrong_count_and_missing(tmp_path):
    values = parameter_values()
    values["delay_cond"] = np.zeros(19)
    with pytest.raises(measure.BenchError, match="19 values, 20"):
        model.write_parameters(tmp_path / "params.txt", values)
    values = parameter_values()
    del values["aperture"]
    with pytest.raises(measure.BenchError, match="aperture is missing"):
        model.write_parameters(tmp_path / "params.txt", values)
    values = parameter_values()
    values["ui"] = [np.nan]
    with pytest.raises(measure.BenchError, match="NaN"):
        model.write_parameters(tmp_path / "params.txt", values)


def test_parameters_read_out_of_order(tmp_path):
    path = model.write_parameters(tmp_path / "params.txt", parameter_values())
    lines = path.read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    path.write_text("\n".join(lines))
    with pytest.raises(measure.BenchError, match="out of order"):
        model.read_parameters(path)
    path.write_text("corner_vdd 2 0.7\n")
    with pytest.raises(measure.BenchError, match="count 2"):
        model.read_parameters(path)


# bilinear conditions and level equations

def test_bilinear():
    values = [1.0, 2.0, 3.0, 4.0]     # (vdd, 0), (vdd, 100), (0.95 vdd, 0), (0.95 vdd, 100)
    assert model.bilinear(values, 0.7, 0.0, 0.7) == pytest.approx(1.0)
    assert model.bilinear(values, 0.7, 100.0, 0.7) == pytest.approx(2.0)
    assert model.bilinear(values, 0.665, 0.0, 0.7) == pytest.approx(3.0)
    assert model.bilinear(values, 0.6825, 50.0, 0.7) == pytest.approx(2.5)
    assert model.bilinear(values, 0.8, 150.0, 0.7) == pytest.approx(2.0)


def test_level_equations_matched():
    # 50 Ohm arrays and a termination of two 100 Ohm halves: levels at 3/4 and 1/4 VDD
    row = [0.0, 0.02 / 63, 0.04 / 63, 0.08 / 63, 0.16 / 63, 0.32 / 63, 0.64 / 63]
    legs = {"pu": np.array([row] * 4), "pd": np.array([row] * 4)}
    high, low, pullup, pulldown = model.level_equations({"vdd": VDD, "temp": 25.0}, legs, 0.5, (63, 63))
    assert pullup == pytest.approx(50.0)
    assert high == pytest.approx(0.75 * VDD)
    assert low == pytest.approx(0.25 * VDD)


def test_series_ohm():
    # 50 Ohm driver and termination: 25 Ohm between them makes the swing 0.7 * 50 / 125
    row = [0.0, 0.02 / 63, 0.04 / 63, 0.08 / 63, 0.16 / 63, 0.32 / 63, 0.64 / 63]
    legs = {"pu": np.array([row] * 4), "pd": np.array([row] * 4)}
    cor = {"vdd": VDD, "temp": 25.0}
    assert model.series_ohm(cor, legs, 0.5, (63, 63), VDD * 50 / 125) == pytest.approx(25.0, abs=1e-6)
    with pytest.raises(measure.BenchError, match="no series"):
        model.series_ohm(cor, legs, 0.5, (63, 63), 0.4)


# condition table from three held settings

class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def test_condition_table_interpolates_the_shift_between_held_settings():
    table = 300e-12 + 1.6e-12 * np.arange(128)
    table[96] += 0.5e-12            # a step that only the walk sees
    held = table[model.HELD_SETTINGS] + np.array([2e-12, 4e-12, 10e-12])
    rows = model.condition_table([Done(held), None, Done(table[model.HELD_SETTINGS]), None], table)
    assert rows.shape == (4, 5)
    assert model.CLOCK_SETTINGS == [0, 32, 64, 96, 127]
    shift_96 = 4e-12 + (10e-12 - 4e-12) * 32 / 63
    assert rows[0] == pytest.approx(table[model.CLOCK_SETTINGS] + [2e-12, 3e-12, 4e-12, shift_96, 10e-12])
    assert rows[1] == pytest.approx(table[model.CLOCK_SETTINGS])
    assert rows[2] == pytest.approx(table[model.CLOCK_SETTINGS])


def test_notes_stand_as_comments_that_the_reader_skips(tmp_path):
    notes = ["lane fit: delay_cond holds the walk's delays", "a second note"]
    path = model.write_parameters(tmp_path / "params.txt", parameter_values(), notes)
    lines = path.read_text().splitlines()
    assert lines[1:3] == ["# " + note for note in notes]
    assert sorted(model.read_parameters(path)) == sorted(name for name, _ in model.PARAMETERS)


# pulse run without the replica

def test_replica_left_out_of_the_tx_copy(tmp_path):
    source = (ROOT / "spice" / "sastune_tx.sp").read_text()
    tx = tmp_path / "sastune_tx.sp"
    tx.write_text(source)
    other = tmp_path / "tx_cal.sp"
    other.write_text("* untouched\n")
    levels = model.without_replica([other, tx])
    assert levels == [other, tx]
    text = tx.read_text()
    assert "tx_cal" not in text.replace("tx_cal.sp", "")
    assert "Xdrv_data" in text and "Xdrv_clock" in text and "Xpad_cal" in text
    assert other.read_text() == "* untouched\n"
    # the rest of the die is kept line for line
    assert len(source.splitlines()) - len(text.splitlines()) == 2


def test_replica_missing_or_twice(tmp_path):
    tx = tmp_path / "sastune_tx.sp"
    tx.write_text(".subckt sastune_tx a vdd vss\nXser a vdd vss tx_serializer\n.ends\n")
    with pytest.raises(measure.BenchError, match="0 calibration blocks"):
        model.without_replica([tx])
    line = "Xcal cal_pad rep_dir\n+ vdd vss tx_cal\n"
    tx.write_text(".subckt sastune_tx a vdd vss\n" + line + line + ".ends\n")
    with pytest.raises(measure.BenchError, match="2 calibration blocks"):
        model.without_replica([tx])
