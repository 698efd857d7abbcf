import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402
import txclock  # noqa: E402
import update  # noqa: E402
import wireloads  # noqa: E402
from measure import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETLISTS = spicerun.ROOT / "build" / "netlist"


def capacitor_values(text):
    return [line.split()[3] for line in text.splitlines() if line[:1] and line[0] in "cC"]


def test_doubles_only_the_named_subcircuits():
    text = (CASES / "wireloads_cells.spice").read_text()
    out, counts = wireloads.double_wires(text, {"tx_predrv": 3, "tx_mux2": 1})
    assert counts == {"tx_predrv": 3, "tx_mux2": 1}
    assert capacitor_values(out) == ["{2*cwire}"] * 3 + ["{cwire}", "{2*cwire}", "{100f*cfactor}"]
    # every other line as it was
    kept = [line for line in text.splitlines() if "cwire" not in line]
    assert [line for line in out.splitlines() if "cwire" not in line] == kept


def test_count_against_expected():
    text = (CASES / "wireloads_cells.spice").read_text()
    _, counts = wireloads.double_wires(text, {"tx_predrv": 3, "tx_mux2": 1})
    wireloads.check_counts(counts, {"tx_predrv": 3, "tx_mux2": 1})
    with pytest.raises(BenchError, match="tx_predrv 3 of 6"):
        wireloads.check_counts(counts, {"tx_predrv": 6, "tx_mux2": 1})
    with pytest.raises(BenchError, match="tx_mux2 1 of 0"):
        wireloads.check_counts(counts, {"tx_predrv": 3, "tx_mux2": 0})


def test_missing_subcircuit_fails():
    text = (CASES / "wireloads_cells.spice").read_text()
    expected = {"tx_predrv": 3, "tx_driver": 4}
    _, counts = wireloads.double_wires(text, expected)
    with pytest.raises(BenchError, match="no subcircuit tx_driver"):
        wireloads.check_counts(counts, expected)


def test_scaled_wire_fails():
    with pytest.raises(BenchError, match="cwire outside a plain capacitor"):
        wireloads.double_wires((CASES / "wireloads_scaled.spice").read_text(), {"tx_predrv": 2})


def test_cut_netlist_fails():
    with pytest.raises(BenchError, match="no .ends"):
        wireloads.double_wires((CASES / "wireloads_cut.spice").read_text(), {"tx_predrv": 2})


def test_twice_defined_fails():
    text = (CASES / "wireloads_cells.spice").read_text()
    with pytest.raises(BenchError, match="defined twice"):
        wireloads.double_wires(text + text, {"tx_predrv": 3})


def test_impedance_range_both_orders():
    assert wireloads.impedance_range(48.5, 51.25) == (48.5, 51.25)
    assert wireloads.impedance_range(51.25, 48.5) == (48.5, 51.25)
    with pytest.raises(BenchError):
        wireloads.impedance_range(50.0, -50.0)


def test_product_netlists_double_with_expected_counts(tmp_path):
    # the real leaves and levels, as the bench copies them
    leaves = sorted(NETLISTS.glob("*.spice"))
    assert leaves, "no leaf netlists in %s: run make netlist" % NETLISTS
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(path.read_text() for path in leaves))
    before = {name: (spicerun.ROOT / "spice" / name).read_text() for name in spicerun.SPICE_LEVELS}
    cor = wireloads.doubled_corner({"netlist": cells, "vdd": 0.7}, tmp_path / "doubled")
    assert cor["vdd"] == 0.7
    doubled = Path(cor["levels"])
    assert Path(cor["netlist"]).read_text().count("{2*cwire}") == 70
    assert (doubled / "tx_driver.sp").read_text().count("{2*cwire}") == 4
    assert (doubled / "sastune_tx.sp").read_text().count("{2*cwire}") == 26
    assert (doubled / "sastune_rx.sp").read_text() == before["sastune_rx.sp"]
    # the product files are left alone
    for name, text in before.items():
        assert (spicerun.ROOT / "spice" / name).read_text() == text


def test_levels_folder_from_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    cor = {"header": header, "netlist": tmp_path / "cells.spice"}
    assert ".include %s" % (spicerun.ROOT / "spice" / "tx_driver.sp") in spicerun.includes(
        cor, ["tx_driver.sp"])
    (tmp_path / "tx_driver.sp").write_text("* copy\n")
    text = spicerun.includes(dict(cor, levels=tmp_path), ["tx_driver.sp"])
    assert ".include %s" % (tmp_path / "tx_driver.sp") in text
    with pytest.raises(BenchError, match="missing SPICE level"):
        spicerun.includes(dict(cor, levels=tmp_path), ["tx_cal.sp"])


def test_bench_wires_follow_the_argument():
    cor = {"vdd": 0.7}
    normal = txclock.body(cor, 31, 32)
    assert normal.count("{cwire}") == 2 and "{2*cwire}" not in normal
    doubled = txclock.body(cor, 31, 32, wire="{2*cwire}")
    assert "Cfwd fwd 0 {2*cwire}" in doubled and "Cdout dout 0 {2*cwire}" in doubled
    assert "{cwire}" not in doubled

    # the RX termination's register outputs are the RX die's own wires and stay
    normal = update.body(cor, 31, 32)
    assert normal.count("{cwire}") == 24
    doubled = update.body(cor, 31, 32, wire="{2*cwire}")
    assert doubled.count("{2*cwire}") == 12 and doubled.count("{cwire}") == 12
    assert "Cpd5 pd5 0 {2*cwire}" in doubled and "Ctpd5 tpd5 0 {cwire}" in doubled
