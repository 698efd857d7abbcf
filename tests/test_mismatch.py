import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402
from measure import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
LANE_ROOTS = {"xrx.": "rx", "xtx.": "tx"}
BLOCK_ROOTS = {"": "rx"}
SIGMA = 0.025
PINNED = -0.8419901410592483


@pytest.fixture
def cor(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("\n".join([
        ".include %s" % (spicerun.PDK_ROOT / "asap7" / "models" / "ngspice" / "7nm_TT.pm"),
        ".param vdd=0.7 rfactor=1 cfactor=1 cwire=0.15f vt_sigma_fin=%g" % SIGMA,
        ".temp 25",
        "",
    ]))
    return {"name": "tt", "header": header, "netlist": CASES / "mismatch_cells.sp",
            "vt_sigma_fin": SIGMA}


def read_back(*devices):
    lines = ["op", "let supply = i(vrx)", "print supply"]
    for device in devices:
        lines += ["let result = @%s[delvtrand]" % device, 'echo "draw %s $&result"' % device]
    return lines


def lane_like(cor, seed, roots=LANE_ROOTS):
    body = "\n".join([
        "Vin in 0 0.35",
        "Vrx vdd_rx 0 0.7",
        "Vtx vdd_tx 0 0.7",
        "xrx in out_rx vdd_rx 0 toy_rx",
        "xtx in out_tx vdd_tx 0 toy_rx",
        "xkit in out_kit vdd_rx 0 toy_kit",
        "Nbench out_kit in 0 0 nmos_rvt l=20n nfin=1 delvtrand={mismatch_vt(1)}",
    ])
    control = read_back("n.xrx.xdelay.nbias", "n.xtx.xdelay.nbias", "n.xkit.nk", "nbench")
    return spicerun.deck(cor, "lane-like deck", body, control, levels=[], seed=seed, roots=roots)


def block_like(cor, seed, roots=BLOCK_ROOTS):
    body = "\n".join([
        "Vin in 0 0.35",
        "Vrx vdd_rx 0 0.7",
        "xdelay in out_rx vdd_rx 0 toy_delay",
    ])
    return spicerun.deck(cor, "block-like deck", body, read_back("n.xdelay.nbias"), levels=[],
                         seed=seed, roots=roots)


def run(text, folder, name):
    log = spicerun.run(text, folder, name)
    alters = {}
    for line in (Path(folder) / (name + ".sp")).read_text().splitlines():
        match = re.fullmatch(r"alter (\S+) delvtrand = (\S+)", line)
        if match:
            alters[match.group(1)] = float(match.group(2))
    draws = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["draw"]:
            draws[words[1]] = float(words[2])
    return alters, draws, spicerun.measures(log)["supply"]


def listing(*device_lines):
    return "\n".join(["Circuit: * test", spicerun.LISTING_BEGIN] + list(device_lines) +
                     ["   107 : .end", spicerun.LISTING_END, "ngspice-45 done", ""])


# the same device in two decks

def test_lane_and_block_decks_give_the_clock_path_the_same_offsets(cor, tmp_path):
    lane_alters, lane_draws, lane_current = run(lane_like(cor, 11), tmp_path, "lane")
    block_alters, block_draws, block_current = run(block_like(cor, 11), tmp_path, "block")
    _, _, nominal_current = run(block_like(cor, None), tmp_path, "nominal")

    for device in ("npair_p[1]", "nbias"):
        assert lane_alters["n.xrx.xdelay." + device] == block_alters["n.xdelay." + device]
        assert lane_alters["n.xrx.xdelay." + device] != 0
    assert lane_draws["n.xrx.xdelay.nbias"] == pytest.approx(block_alters["n.xdelay.nbias"], rel=1e-5)
    assert block_draws["n.xdelay.nbias"] == lane_draws["n.xrx.xdelay.nbias"]

    # the draw reaches the model: both decks carry the same current, the nominal another
    assert lane_current == pytest.approx(block_current, rel=1e-6)
    assert abs(lane_current - nominal_current) > 1e-3 * abs(nominal_current)


def test_the_two_dies_draw_apart(cor, tmp_path):
    alters, draws, _ = run(lane_like(cor, 11), tmp_path, "lane")
    assert alters["n.xrx.xdelay.nbias"] != alters["n.xtx.xdelay.nbias"]
    assert draws["n.xtx.xdelay.nbias"] == pytest.approx(alters["n.xtx.xdelay.nbias"], rel=1e-5)


def test_bench_device_and_kit_cell_get_no_alter(cor, tmp_path):
    alters, draws, _ = run(lane_like(cor, 11), tmp_path, "lane")
    assert sorted(alters) == ["n.xrx.xdelay.nbias", "n.xrx.xdelay.npair_p[1]",
                              "n.xtx.xdelay.nbias", "n.xtx.xdelay.npair_p[1]"]
    assert draws["nbench"] == 0 and draws["n.xkit.nk"] == 0


def test_without_roots_every_carrying_device_draws_but_the_kit_cell(cor, tmp_path):
    alters, draws, _ = run(lane_like(cor, 11, roots=None), tmp_path, "whole")
    assert "nbench" in alters and "n.xkit.nk" not in alters
    assert len(alters) == 5
    assert draws["nbench"] != 0


def test_seed_changes_every_offset(cor, tmp_path):
    first, _, _ = run(block_like(cor, 11), tmp_path, "seed11")
    second, _, _ = run(block_like(cor, 12), tmp_path, "seed12")
    assert sorted(first) == sorted(second)
    assert all(first[device] != second[device] for device in first)


def test_without_seed_the_deck_asks_for_no_draw(cor):
    text = block_like(cor, None)
    assert spicerun.read_request(text) is None
    assert spicerun.MISMATCH_OFF in text
    assert spicerun.with_mismatch(text, "/nonexistent", "plain") == text


# keys and draws

@pytest.mark.parametrize("path, roots, key", [
    ("xrx.xdelay.npair_p[63]", LANE_ROOTS, "rx/xdelay.npair_p[63]"),
    ("xdelay.npair_p[63]", BLOCK_ROOTS, "rx/xdelay.npair_p[63]"),
    ("XTX.xser.n1", LANE_ROOTS, "tx/xser.n1"),
    ("xtxflop0.n1", LANE_ROOTS, None),
    ("nbench", LANE_ROOTS, None),
    ("nbench", spicerun.WHOLE_DECK, "deck/nbench"),
])
def test_key_is_the_path_below_the_root(path, roots, key):
    assert spicerun.mismatch_key(path, roots) == key


@pytest.mark.parametrize("roots", [{"x.": "outer", "x.y.": "inner"}, {"x.y.": "inner", "x.": "outer"}])
def test_longest_prefix_wins_in_either_order(roots):
    assert spicerun.mismatch_key("x.y.n1", roots) == "inner/n1"
    assert spicerun.mismatch_key("x.z.n1", roots) == "outer/z.n1"


def test_instance_path_drops_the_type_prefix():
    assert spicerun.instance_path("n.xrx.xdelay.n1") == "xrx.xdelay.n1"
    assert spicerun.instance_path("nbench") == "nbench"


def test_draw_is_pinned():
    # a change of this value moves every offset of every bench
    assert spicerun.standard_normal(11, "rx/xdelay.npair_p[63]") == pytest.approx(PINNED, abs=1e-12)
    assert spicerun.standard_normal(11, "rx/xdelay.npair_p[63]") != spicerun.standard_normal(
        11, "rx/xdelay.npair_p[62]")


def test_draws_are_standard_normal():
    draws = np.array([spicerun.standard_normal(3, "deck/n%d" % k) for k in range(20000)])
    assert abs(draws.mean()) < 0.03
    assert draws.std() == pytest.approx(1.0, abs=0.03)
    assert np.mean(np.abs(draws) < 1) == pytest.approx(0.6827, abs=0.015)
    assert np.mean(draws > 2) == pytest.approx(0.0228, abs=0.005)


def test_sigma_falls_with_the_root_of_the_fins():
    count = 4000
    devices = [("n.xrx.a%d" % k, 1.0, SIGMA) for k in range(count)]
    devices += [("n.xrx.b%d" % k, 4.0, SIGMA / 2) for k in range(count)]
    values = {}
    for line in spicerun.mismatch_alters(devices, 5, SIGMA, LANE_ROOTS):
        words = line.split()
        values[words[1]] = float(words[-1])
    one = np.array([values["n.xrx.a%d" % k] for k in range(count)])
    four = np.array([values["n.xrx.b%d" % k] for k in range(count)])
    assert one.std() == pytest.approx(SIGMA, rel=0.05)
    assert four.std() == pytest.approx(SIGMA / 2, rel=0.05)


def test_listing_of_the_stand_in_deck():
    devices = spicerun.listed_devices((CASES / "mismatch_listing.log").read_text())
    assert devices == [
        ("n.xrx.xdelay.npair_p[1]", 4.0, 0.0125),
        ("n.xrx.xdelay.nbias", 2.0, pytest.approx(SIGMA / math.sqrt(2), rel=1e-12)),
        ("nbench", 1.0, SIGMA),
    ]
    lines = spicerun.mismatch_alters(devices, 11, SIGMA, LANE_ROOTS)
    assert [line.split()[1] for line in lines] == ["n.xrx.xdelay.npair_p[1]", "n.xrx.xdelay.nbias"]
    assert float(lines[0].split()[-1]) == pytest.approx(
        0.0125 * spicerun.standard_normal(11, "rx/xdelay.npair_p[1]"), rel=1e-6)


def test_mismatch_vt_argument_against_nfin_raises():
    with pytest.raises(BenchError, match="lists sigma"):
        spicerun.mismatch_alters([("n.xrx.n1", 4.0, SIGMA)], 11, SIGMA, LANE_ROOTS)


def test_no_device_below_the_roots_raises():
    with pytest.raises(BenchError, match="below the die roots"):
        spicerun.mismatch_alters([("nbench", 1.0, SIGMA)], 11, SIGMA, LANE_ROOTS)


# a missing or garbled pre-pass

GOOD = "    97 : n.xrx.n1 a b c c nmos_rvt l=20n nfin=4 delvtrand=    1.25e-02   "


@pytest.mark.parametrize("text", [
    "",
    listing(GOOD).replace(spicerun.LISTING_END, ""),
    listing(GOOD).replace(spicerun.LISTING_BEGIN, ""),
    listing(GOOD) + spicerun.LISTING_BEGIN + "\n",
    listing(),
    listing("   105 : n.xkit.nk out in 0 0 nmos_rvt l=20n nfin=2"),
    listing(GOOD.replace("1.25e-02", "1.25e-")),
    listing(GOOD.replace("1.25e-02", "")),
    listing(GOOD.replace("nfin=4 ", "")),
    listing(GOOD.replace("nfin=4", "nfin=nan")),
    listing(GOOD.replace("nfin=4", "nfin=0")),
    listing(GOOD, GOOD),
    "Error: unknown subckt: toy_rx\n" + listing(GOOD),
])
def test_missing_or_garbled_listing_raises(text):
    with pytest.raises(BenchError):
        spicerun.listed_devices(text)


def test_the_good_line_alone_is_read():
    assert spicerun.listed_devices(listing(GOOD)) == [("n.xrx.n1", 4.0, 0.0125)]


def stand_in(folder, log):
    """An ngspice on PATH that prints LOG and exits 0."""
    folder.mkdir()
    (folder / "listing.log").write_text(log)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat '%s'\nexit 0\n" % (folder / "listing.log"))
    script.chmod(0o755)
    return str(folder) + os.pathsep + os.environ.get("PATH", "")


def test_cut_pre_pass_fails_the_run(cor, tmp_path, monkeypatch):
    cut = (CASES / "mismatch_listing.log").read_text().split(spicerun.LISTING_END)[0]
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", cut))
    with pytest.raises(BenchError, match="missing or cut"):
        spicerun.run(block_like(cor, 11), tmp_path, "block")


def test_garbled_request_raises(cor):
    text = block_like(cor, 11).replace('"seed": 11', '"seed": eleven')
    with pytest.raises(BenchError, match="garbled mismatch request"):
        spicerun.read_request(text)


def test_deck_without_control_block_raises(cor):
    text = spicerun.includes(cor, levels=[], seed=11) + "\nVin in 0 0\n.end\n"
    with pytest.raises(BenchError, match="control block"):
        spicerun.listing_deck(text)


@pytest.mark.parametrize("roots", [{}, {"xrx.": ""}, {"xrx.": "r/x"}])
def test_bad_roots_raise(cor, roots):
    with pytest.raises(BenchError, match="die roots"):
        spicerun.includes(cor, levels=[], seed=11, roots=roots)


def test_corner_without_sigma_raises(cor):
    del cor["vt_sigma_fin"]
    with pytest.raises(BenchError, match="vt_sigma_fin"):
        spicerun.includes(cor, levels=[], seed=11)


def test_listing_deck_flips_the_switch_and_drops_the_analysis(cor):
    text = spicerun.listing_deck(block_like(cor, 11))
    assert spicerun.MISMATCH_ON in text and spicerun.MISMATCH_OFF not in text
    assert "listing e" in text and "\nop\n" not in text


def test_two_switches_raise(cor):
    text = block_like(cor, 11).replace(".end\n", spicerun.MISMATCH_OFF + "\n.end\n")
    with pytest.raises(BenchError, match="mismatch switches"):
        spicerun.listing_deck(text)


def test_positional_seed_still_asks_for_a_draw(cor):
    text = spicerun.deck(cor, "positional", "Vin in 0 0", ["op"], [], (), 7)
    assert spicerun.read_request(text) == (7, SIGMA, spicerun.WHOLE_DECK)
