import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


# held code register

def test_held_register_keeps_only_the_output_buffers():
    held = lane.held_register((CASES / "tx_code_reg.spice").read_text())
    lines = held.splitlines()
    assert lines[0] == ".subckt tx_code_reg_held code_ld c5 c4 c3 c2 c1 c0 q5 q4 q3 q2 q1 q0 vdd vss"
    assert lines[-1] == ".ends"
    devices = [line.split()[0] for line in lines[1:-1] if line.startswith("N")]
    assert len(devices) == 30
    assert not [name for name in devices if name[:3] in ("Nmi", "Nsi", "Nmh", "Nsh", "Ncl")]
    # each bit's first inverter takes the code input where the slave's output was
    assert "Nb5ap b5 c5 vdd vdd pmos_lvt" in held
    assert "Nb0an b0 c0 vss vss nmos_lvt" in held
    assert "s2[" not in held and "ld" not in held.split("\n", 1)[1]


def test_held_register_keeps_the_device_names_and_sizes():
    text = (CASES / "tx_code_reg.spice").read_text()
    held = lane.held_register(text)
    for line in held.splitlines()[1:-1]:
        name = line.split()[0]
        original = [row for row in text.splitlines() if row.split()[:1] == [name]]
        assert len(original) == 1
        assert original[0].split()[5:] == line.split()[5:] or line.startswith("C")


def test_held_register_with_an_output_undriven_fails():
    with pytest.raises(measure.BenchError, match="q3"):
        lane.held_register((CASES / "tx_code_reg_no_q3_buffer.spice").read_text())


def test_held_register_without_the_subckt_fails():
    with pytest.raises(measure.BenchError, match="no .subckt"):
        lane.held_register("* nothing here\n.subckt other a b\n.ends\n")


def test_held_register_of_the_rx_die_takes_its_own_name():
    held = lane.held_register((CASES / "code_registers.spice").read_text(), "rx_code_reg")
    assert held.splitlines()[0].startswith(".subckt rx_code_reg_held code_ld ")
    assert "Nb5ap b5 c5 vdd vdd pmos_lvt l=20n nfin={8 }" in held


def test_held_levels_replace_every_register_of_both_dies(tmp_path):
    cor = {"netlist": CASES / "code_registers.spice"}
    levels = lane.held_levels(cor, tmp_path)
    names = [Path(path).name for path in levels]
    assert names.index("tx_code_reg_held.sp") == names.index("tx_cal.sp") + 1
    assert names.index("rx_code_reg_held.sp") == names.index("tx_cal.sp") + 2
    for die, register in (("sastune_tx.sp", "tx_code_reg"), ("sastune_rx.sp", "rx_code_reg")):
        path = levels[names.index(die)]
        assert Path(path).parent == tmp_path
        text = Path(path).read_text()
        assert text.count(" %s_held\n" % register) == 4
        assert " %s\n" % register not in text


def test_held_levels_without_the_rx_register_fail(tmp_path):
    cor = {"netlist": CASES / "tx_code_reg.spice"}
    with pytest.raises(measure.BenchError, match="no .subckt rx_code_reg"):
        lane.held_levels(cor, tmp_path)


# word sources timed as the flop

def probe_waves(flop_delay, gate_delay, edge=15e-12):
    time = np.arange(0, 4e-9, 0.5e-12)
    clock_edges = 0.1e-9 + 0.5e-9 * np.arange(8)
    ck2 = np.zeros_like(time)
    for rise in clock_edges:
        ck2 += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - 0.25e-9) / edge + 0.5, 0, 1)
    ck2 *= VDD

    def toggling(starts):
        level = np.zeros_like(time)
        for k, start in enumerate(starts):
            step = np.clip((time - start) / edge + 0.5, 0, 1)
            level = level + (step if k % 2 == 0 else -step)
        return VDD * level

    qn = toggling(clock_edges + flop_delay)
    switched = lane.RESET + lane.PROBE_START + np.arange(6) * lane.WORD_PERIOD / 2
    out = VDD - toggling(switched + gate_delay)
    return time, {"v(probe_qn)": qn, "v(probe_out)": out, "v(ck2_tx)": ck2}, clock_edges


def test_source_launch_is_the_flop_delay_less_the_gate_delay():
    time, data, edges = probe_waves(40e-12, 9e-12)
    assert lane.source_launch(time, data, VDD, edges) == pytest.approx(31e-12, abs=0.3e-12)


def test_source_launch_tells_the_two_delays_apart():
    time, data, edges = probe_waves(9e-12, 40e-12)
    assert lane.source_launch(time, data, VDD, edges) == pytest.approx(-31e-12, abs=0.3e-12)


def test_source_launch_with_a_dead_flop_fails():
    time, data, edges = probe_waves(40e-12, 9e-12)
    data["v(probe_qn)"] = np.zeros_like(time)
    with pytest.raises(measure.BenchError, match="probe flop"):
        lane.source_launch(time, data, VDD, edges)


# capture of the RX words on the waveform

def words_on_the_wire(bits, edges, change, edge=15e-12):
    time = np.arange(0, 3e-9, 0.5e-12)
    clock = np.zeros_like(time)
    for rise in edges:
        clock += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - 0.25e-9) / edge + 0.5, 0, 1)
    waves = []
    for line in bits.T:
        wave = np.full_like(time, line[0] * VDD)
        for k in range(1, len(line)):
            step = np.clip((time - (edges[k - 1] + change)) / edge + 0.5, 0, 1)
            wave += (line[k] - line[k - 1]) * VDD * step
        waves.append(wave)
    return time, np.array(waves), clock * VDD


EDGES = 0.25e-9 + 0.5e-9 * np.arange(5)
BITS = np.array([[1, 0, 1, 1, 0, 0, 1, 0], [0, 0, 1, 0, 1, 1, 1, 0], [1, 1, 0, 0, 0, 1, 0, 1],
                 [0, 1, 0, 1, 0, 1, 0, 1], [1, 1, 1, 0, 0, 0, 1, 1]])


def test_capture_reads_each_word_at_its_own_edge():
    # word k sits on the wire from 60 ps after edge k-1 until 60 ps after edge k
    time, waves, clock = words_on_the_wire(BITS, EDGES, 60e-12)
    edges, words = measure.capture_inputs(time, waves, clock, VDD, 15e-12, 12e-12)
    assert edges == pytest.approx(EDGES, abs=0.5e-12)
    assert (words == BITS).all()


def test_capture_of_inputs_that_change_at_the_edge_fails():
    time, waves, clock = words_on_the_wire(BITS, EDGES, 5e-12)
    with pytest.raises(measure.BenchError):
        measure.capture_inputs(time, waves, clock, VDD, 15e-12, 12e-12)


def test_capture_of_inputs_that_change_inside_the_hold_window_fails():
    # settled at both readings when the hold is short, moved between them when it is long
    time, waves, clock = words_on_the_wire(BITS, EDGES, 30e-12)
    measure.capture_inputs(time, waves, clock, VDD, 15e-12, 12e-12)
    with pytest.raises(measure.BenchError, match="setup and hold"):
        measure.capture_inputs(time, waves, clock, VDD, 15e-12, 60e-12)


def test_capture_of_a_half_level_fails():
    time, waves, clock = words_on_the_wire(BITS, EDGES, 60e-12)
    waves[3] = VDD / 2
    with pytest.raises(measure.BenchError, match="input 3"):
        measure.capture_inputs(time, waves, clock, VDD, 15e-12, 12e-12)


def test_capture_without_clock_edges_fails():
    time, waves, _ = words_on_the_wire(BITS, EDGES, 60e-12)
    with pytest.raises(measure.BenchError):
        measure.capture_inputs(time, waves, np.zeros_like(time), VDD, 15e-12, 12e-12)


# sources without breakpoints

def behavioural_points(line):
    """(time, value) pairs of a B source written by lane.source()."""
    text = line.replace("\n+", " ")
    match = re.fullmatch(r"B\S+ \S+ 0 V = pwl\(time, (.*)\)", text)
    assert match, text
    numbers = [field.strip() for field in match.group(1).split(",")]
    times = [float(value.rstrip("p")) * 1e-12 for value in numbers[0::2]]
    return np.array(times), np.array([float(value) for value in numbers[1::2]])


def test_behavioural_source_follows_the_pwl_and_holds_past_the_stop():
    line = lane.pwl("Vd0", "dsource0", np.array([0.0, 100e-12, 600e-12]), np.array([0, 1, 0]),
                    VDD, stop=1e-9)
    assert line.startswith("Bd0 dsource0 0 V = pwl(time, ")
    times, values = behavioural_points(line)
    grid = np.array([0.0, 92.5e-12, 100e-12, 107.5e-12, 300e-12, 596e-12, 607.5e-12, 1e-9])
    assert np.allclose(np.interp(grid, times, values), [0, 0, VDD / 2, VDD, VDD, VDD * (1 - 3.5 / 15), 0, 0])
    assert times[-1] > 1e-9 and values[-1] == values[-2] == 0


def test_behavioural_source_drops_corners_before_a_later_one():
    # an aggressor's first edge can start before time 0
    line = lane.source("Va1", "a1source", [(0.0, 0.0), (-1e-12, 0.0), (14e-12, VDD), (90e-12, VDD)],
                       stop=200e-12)
    times, values = behavioural_points(line)
    assert np.all(np.diff(times) > 0)
    assert times[0] == pytest.approx(-1e-12) and values[0] == 0
    assert np.interp(14e-12, times, values) == pytest.approx(VDD)


def test_pulse_points_match_the_pulse_source():
    points = np.array(lane.pulse_points(VDD, 0.0, measure.UI - measure.EDGE, 2 * measure.UI, 1e-9))
    times, values = points[:, 0], points[:, 1]
    assert np.all(np.diff(times) >= 0)
    rises = measure.crossings(times, values, VDD / 2, "rise")
    falls = measure.crossings(times, values, VDD / 2, "fall")
    assert np.allclose(np.diff(rises), 2 * measure.UI)
    assert np.allclose(falls - rises[:falls.size], measure.UI)
    assert rises[0] == pytest.approx(measure.EDGE / 2)
    assert rises.size == 8


def test_without_a_stop_the_sources_stay_pwl_and_pulse():
    text = lane.common({"vdd": VDD})
    assert "Vck8 ck8_source 0 PULSE(" in text and "Vrst rst 0 PWL(" in text
    assert "pwl(time" not in text
    text = lane.common({"vdd": VDD}, 2e-9)
    assert "Bck8 ck8_source 0 V = pwl(time, " in text and "PULSE" not in text
