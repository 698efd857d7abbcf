import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

TX_WITH_LOAD = """* driver code register in front of the legs
.subckt sastune_tx ck8 rst d0 d1 d2 d3 d4 d5 d6 d7 pu5 pu4 pu3 pu2 pu1 pu0
+ pd5 pd4 pd3 pd2 pd1 pd0 code_ld rp5 rp4 rp3 rp2 rp1 rp0 rn5 rn4 rn3 rn2 rn1 rn0
+ rep_dir cal_ck txd_pad txc_pad cal_pad cmp_hi cmp_lo ck2 ck500 vdd vss
.ends
"""

RX_WITH_MONITOR = """.subckt sastune_rx rxd_pad rxc_pad rst term_en tpu5 tpu4 tpu3 tpu2 tpu1 tpu0
+ tpd5 tpd4 tpd3 tpd2 tpd1 tpd0 term_ld dly0 dly1 dly2 mon_dly0 mon_dly1 mon_dly2
+ q0 q1 q2 q3 q4 q5 q6 q7 ck2 ck500 mon_q vdd vss
.ends
"""


def nets(text, cell, net):
    line = lane.instance("X", cell, lane.subckt_ports(cell, text), net)
    return line.replace("\n+", "").split()[1:-1]


def test_tx_pins_follow_the_port_list(tmp_path):
    path = tmp_path / "tx.sp"
    path.write_text(TX_WITH_LOAD)
    pins = nets(path, "sastune_tx", lane.tx_net((33, 6)))
    assert pins[10:16] == ["hi", "0", "0", "0", "0", "hi"]
    assert pins[16:23] == ["0", "0", "0", "hi", "hi", "0", "code_ld"]
    assert pins[23:35] == pins[10:22]
    assert pins[-4:] == ["ck2_tx", "ck500_tx", "vdd_tx", "0"]


def test_rx_pins_take_the_data_and_monitor_settings(tmp_path):
    path = tmp_path / "rx.sp"
    path.write_text(RX_WITH_MONITOR)
    pins = nets(path, "sastune_rx", lane.rx_net((32, 31), 2, 1))
    assert pins[3] == "hi"
    assert pins[16] == "code_ld"
    assert pins[17:23] == ["hi", "hi", "0", "hi", "0", "0"]
    assert pins[-3:] == ["mon_q", "vdd_rx", "0"]


def test_present_dies_have_a_net_on_every_port():
    tx = lane.tx((32, 31))
    rx = lane.rx((32, 31), 17, 17)
    assert tx.count("hi") + tx.count(" 0") > 24
    assert re.search(r"^Xrx rxd_pad rxc_pad rst hi", rx, re.MULTILINE)


def test_unknown_port_fails(tmp_path):
    path = tmp_path / "tx.sp"
    path.write_text(TX_WITH_LOAD.replace("code_ld", "code_load"))
    with pytest.raises(measure.BenchError):
        nets(path, "sastune_tx", lane.tx_net((32, 31)))
    with pytest.raises(measure.BenchError):
        lane.subckt_ports("sastune_rx", path)


def test_delay_level_is_a_thermometer():
    assert [lane.delay_level(3, line) for line in range(6)] == [1, 1, 1, 0, 0, 0]
    assert [lane.delay_level(0, line) for line in range(3)] == [0, 0, 0]
    assert [lane.delay_level(6, line) for line in range(6)] == [1] * 6


@pytest.mark.skipif(not spicerun.KIT_CELLS.exists(), reason="the kit's cell netlist is not here")
def test_merged_flop_keeps_its_devices_and_capacitance(tmp_path):
    text = lane.merged_kit_cells([lane.FLOP], tmp_path).read_text()
    assert "x_pm" not in text.lower()
    assert len(re.findall(r"^NM\d+ ", text, re.MULTILINE)) == 24
    assert re.search(r"^\.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN$", text, re.MULTILINE)

    kit = re.sub(r"\n\+", " ", spicerun.KIT_CELLS.read_text())
    wiring = sum(lane.spice_number(m.group(1)) for m in re.finditer(
        r"^c\d+ \S+ vss (\S+)", "\n".join(re.findall(
            r"^\.subckt PM_DFFHQNx1_ASAP7_75t_R%.*?^\.ends", kit, re.MULTILINE | re.DOTALL)),
        re.MULTILINE))
    lumped = sum(lane.spice_number(value)
                 for value in re.findall(r"^Cnet\d+ \S+ vss (\S+)", text, re.MULTILINE))
    assert lumped == pytest.approx(wiring, rel=1e-4)
    assert wiring > 0.5e-15


# victim launch phase from the forwarded clock

def test_victim_launch_sits_the_fit_clock_phase_before_rxc():
    ui = lane.UI
    assert lane.victim_launch_phase(40e-12, 30e-12) == pytest.approx(10e-12, abs=1e-15)
    assert lane.victim_launch_phase(30e-12, 40e-12) == pytest.approx(ui - 10e-12, abs=1e-15)


def test_victim_launch_wraps_a_clock_phase_over_two_ui():
    ui = lane.UI
    # the fit's clock phase is taken over a clock period of two UI
    assert lane.victim_launch_phase(5e-12, ui + 3e-12) == pytest.approx(2e-12, abs=1e-15)


@pytest.mark.parametrize("phases", [(float("nan"), 30e-12), (40e-12, float("inf"))])
def test_victim_launch_refuses_a_missing_phase(phases):
    with pytest.raises(measure.BenchError):
        lane.victim_launch_phase(*phases)
