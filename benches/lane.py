"""Lane bench: PRBS7 words through the transistor TX, the long channel and the transistor RX.

Until the logic exists, calsearch's binary search on the transistor replica stands in
for its calibration sequencer, and the delay code is chosen here, in place of its eye
trainer, from the clock path's delay per code and a transistor run of the TX die that
places the data eye and the forwarded clock at the RX pads.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import prbs  # noqa: E402
import spicerun  # noqa: E402
from calsearch import driver_impedance, find_codes  # noqa: E402
from delay import delay_table  # noqa: E402

UI = 62.5e-12
BIT_RATE = 1 / UI
WORD = 8 * UI               # TX and RX ck2 period
EDGE = 15e-12
SOURCE_OHM = 50
MAX_STEP = 1e-12
FLOP = "DFFHQNx1_ASAP7_75t_R"
LOAD = "INVx1_ASAP7_75t_R"

DATA_SEED = 0x5A
AGGRESSOR_SEEDS = (0x2B, 0x4D)

RESET = 2e-9                # rst falls here, after the AC-coupled clock inputs settle
CODE_LOAD = 0.5e-9          # code_ld rises here, once the supplies are up
TX_LATENCY_MAX = 1.3e-9     # flop launch to sampler input, an upper bound
RX_LATENCY_MAX = 1.4e-9     # sampler input to the RX word flops, an upper bound
APERTURE = 4.5e-12          # StrongARM decision instant after its clock crossing, tt and ss
EYE_BITS = 48               # late part of the lane run that places the first bit
COMPARE_BITS = 127 + 24     # one PRBS7 period and the words cut at either end
SETTLED = 2e-12             # sampler clock edges this close to their final grid


# deck parts

def bits_of(code, width=6):
    if not 0 <= code < 1 << width:
        raise ValueError("code %d out of range" % code)
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def level(bit):
    return "hi" if bit else "0"


def code_pins(*codes):
    """Static code inputs, MSB first, tied to the bench supply or ground."""
    return " ".join(level(b) for code in codes for b in bits_of(code))


def pwl(name, node, starts, bits, high, edge=EDGE):
    """PWL source holding bits[k] from starts[k], with EDGE ramps centred on each start."""
    points = [(0.0, high * bits[0])]
    for start, previous, bit in zip(starts[1:], bits[:-1], bits[1:]):
        if bit != previous:
            points += [(start - edge / 2, high * previous), (start + edge / 2, high * bit)]
    pairs = ["%.3fp %.4g" % (t * 1e12, v) for t, v in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "%s %s 0 PWL(%s)" % (name, node, "\n+ ".join(rows))


def common(cor):
    vdd = cor["vdd"]
    return "\n".join([
        ".option klu",
        "",
        "* supplies: TX and RX IP alone on vdd_tx and vdd_rx",
        "Vtx vdd_tx 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "Vbench hi 0 {vdd}",
        "Vmid mid 0 {vdd/2}",
        "",
        "* bench clock, 8 GHz through 50 Ohm with 15 ps edges",
        "Vck8 ck8_source 0 PULSE(0 %g 0 %gp %gp %gp %gp)"
        % (vdd, EDGE * 1e12, EDGE * 1e12, (UI - EDGE) * 1e12, 2 * UI * 1e12),
        "Rck8 ck8_source ck8 %d" % SOURCE_OHM,
        "Vrst rst 0 PWL(0 %g %gp %g %gp 0)" % (vdd, RESET * 1e12, vdd, (RESET + EDGE) * 1e12),
    ])


def calibration_port(cor):
    return "\n".join([
        "* calibration port: precision 50 Ohm to mid-rail, comparators clocked at 500 MHz",
        "Rcal cal_pad mid 50",
        "Vcalck cal_ck_source 0 PULSE(0 %g 0 %gp %gp %gp 2000p)"
        % (cor["vdd"], EDGE * 1e12, EDGE * 1e12, 1000 - EDGE * 1e12),
        "Rcalck cal_ck_source cal_ck %d" % SOURCE_OHM,
        "Xload_hi 0 hi cmp_hi cmp_hi_load %s" % LOAD,
        "Xload_lo 0 hi cmp_lo cmp_lo_load %s" % LOAD,
        "Xload_ck500 0 hi ck500_tx ck500_tx_load %s" % LOAD,
    ])


def tx(codes, vdd):
    pins = code_pins(*codes)
    return "\n".join([
        "* TX die, driver and replica on the calibrated codes, replica driving high",
        "* The driver codes are loaded once, well ahead of reset.",
        "Vcode_ld code_ld 0 PWL(0 0 %gp 0 %gp %g)" % (CODE_LOAD * 1e12, (CODE_LOAD + EDGE) * 1e12, vdd),
        "Xtx ck8 rst d0 d1 d2 d3 d4 d5 d6 d7 %s code_ld\n+ %s hi cal_ck txd_pad txc_pad cal_pad"
        " cmp_hi cmp_lo ck2_tx ck500_tx vdd_tx 0 sastune_tx" % (pins, pins),
    ])


def tx_flops(words, edges, vdd):
    """Kit flops on TX ck2 launching WORDS, D changing half a cycle before each edge."""
    lines = ["* word flops on TX ck2; QN is inverted, so D carries the complement"]
    starts = np.concatenate(([0.0], edges[:-1] + WORD / 2))
    for k in range(8):
        lines.append(pwl("Vd%d" % k, "dflop%d" % k, starts, 1 - words[:, k], vdd))
        lines.append("Xtxflop%d 0 hi ck2_tx dflop%d d%d %s" % (k, k, k, FLOP))
    return "\n".join(lines)


def channels(aggressors, vdd):
    lines = [
        "* data trace, both aggressors switching through 50 Ohm, far ends at mid-rail",
        "Xdata_trace txd_pad rxd_pad a1tx a1rx a2tx a2rx 0 chan_long",
    ]
    for k, (starts, bits) in enumerate(aggressors, start=1):
        lines += [
            pwl("Va%d" % k, "a%dsource" % k, starts, bits, vdd),
            "Ra%dnear a%dsource a%dtx 50" % (k, k, k),
            "Ra%dfar a%drx mid 50" % (k, k),
        ]
    lines += [
        "",
        "* forwarded clock trace, its neighbours quiet and terminated",
        "Xclock_trace txc_pad rxc_pad c1tx c1rx c2tx c2rx 0 chan_long",
        "Rc1near c1tx mid 50",
        "Rc1far c1rx mid 50",
        "Rc2near c2tx mid 50",
        "Rc2far c2rx mid 50",
    ]
    return "\n".join(lines)


def rx(codes, delay_code):
    return "\n".join([
        "* RX die, termination on the TX codes",
        "Xrx rxd_pad rxc_pad rst hi %s\n+ %s q0 q1 q2 q3 q4 q5 q6 q7 ck2_rx ck500_rx"
        " vdd_rx 0 sastune_rx" % (code_pins(*codes), code_pins(delay_code)),
        "Xload_ck500rx 0 hi ck500_rx ck500_rx_load %s" % LOAD,
        "",
        "* word flops on RX ck2",
    ] + ["Xrxflop%d 0 hi ck2_rx q%d qn%d %s" % (k, k, k, FLOP) for k in range(8)])


def deck(cor, name, body, stop, probes):
    return "\n".join([
        "* %s, %s corner" % (name, cor["name"]),
        spicerun.includes(cor),
        ".include kit_cells.sp",
        "",
        body,
        "",
        ".save %s" % " ".join(probes),
        "",
        "* The operating point does not converge with the self-biased clock receivers at",
        "* their trip points, so the run starts from zero with uic and powers the lane up.",
        ".control",
        "set wr_singlescale",
        "tran 1p %gp 0 %gp uic" % (stop * 1e12, MAX_STEP * 1e12),
        "wrdata %s.dat %s" % (name, " ".join(probes)),
        ".endc",
        ".end",
        "",
    ])


def simulate(cor, folder, name, body, stop, probes):
    text = deck(cor, name, body, stop, probes)
    spicerun.run(text, folder, name)
    data = spicerun.read_wrdata(Path(folder) / ("%s.dat" % name), probes)
    data["time"] = data.pop("scale")
    return data


# timing helpers

def crossings(time, v, threshold):
    rising = measure.rising_edges(time, v, threshold)
    falling = measure.rising_edges(time, -v, -threshold)
    return np.sort(np.concatenate((rising, falling)))


def aggressor_patterns(phase, stop, quiet=False):
    count = int(stop / UI) + 2
    starts = phase - UI + UI * np.arange(count)
    starts[0] = 0.0
    if quiet:
        return [(starts, np.zeros(count, dtype=int)) for _ in AGGRESSOR_SEEDS]
    return [(starts, prbs.prbs7(count, seed)) for seed in AGGRESSOR_SEEDS]


# runs

def tx_timing(cor, folder, codes):
    """TX ck2 grid after reset, and the data eye and forwarded clock at the RX pads.

    The TX die runs with its data inputs held at 0101 0101, so that the data toggles
    every UI, into both traces and the RX pads with their pad_esd and rx_term. The
    word flops and the RX clock path are left out. Returns the first ck2 edge after
    reset, the phase (mod 1 UI) of the data edges at txd_pad for the aggressors, the
    data eye centre at rxd_pad and the forwarded clock's rising crossing at rxc_pad,
    each as a phase modulo 1 UI.
    """
    vdd = cor["vdd"]
    stop = RESET + 2e-9
    codes_text = code_pins(*codes)
    body = "\n\n".join([
        common(cor),
        calibration_port(cor),
        "* word inputs held at alternating bits, d0 leaves first",
        "\n".join("Vd%d d%d 0 %s" % (k, k, "{vdd}" if k % 2 else "0") for k in range(8)),
        tx(codes, cor["vdd"]),
        channels(aggressor_patterns(0.0, stop, quiet=True), vdd),
        "* RX pads and termination",
        "Xrxpad_data rxd_pad 0 pad_esd",
        "Xrxpad_clock rxc_pad 0 pad_esd",
        "Xrxterm_data rxd_pad hi %s vdd_rx 0 rx_term" % codes_text,
        "Xrxterm_clock rxc_pad hi %s vdd_rx 0 rx_term" % codes_text,
    ])
    probes = ["v(ck2_tx)", "v(txd_pad)", "v(rxd_pad)", "v(rxc_pad)"]
    data = simulate(cor, folder, "tx_timing", body, stop, probes)
    time = data["time"]

    edges = measure.rising_edges(time, data["v(ck2_tx)"], vdd / 2)
    edges = edges[edges > RESET]
    if edges.size < 3:
        raise measure.MeasureError("TX ck2 has %d rising edges after reset" % edges.size)
    periods = np.diff(edges[-3:])
    if np.abs(periods - WORD).max() > 2e-12:
        raise measure.MeasureError("TX ck2 periods %s ps, not 500 ps" % np.round(periods * 1e12, 1))
    phase = measure.phase_of(edges[-3:], WORD)
    first = phase + WORD * math.ceil((edges[0] - WORD / 2 - phase) / WORD)

    late = time > stop - 0.75e-9
    phases = []
    for probe in ("v(txd_pad)", "v(rxd_pad)"):
        pad = data[probe][late]
        toggles = crossings(time[late], pad, (pad.max() + pad.min()) / 2)
        if toggles.size < 8:
            raise measure.MeasureError("%s does not toggle with alternating data" % probe)
        phases.append(measure.phase_of(toggles, UI))
    clock = data["v(rxc_pad)"][late]
    clock_rise = measure.rising_edges(time[late], clock, (clock.max() + clock.min()) / 2)
    if clock_rise.size < 4:
        raise measure.MeasureError("the forwarded clock at rxc_pad has %d rising edges"
                                   % clock_rise.size)
    eye_centre = (phases[1] + UI / 2) % UI
    return first, phases[0], eye_centre, measure.phase_of(clock_rise, UI)


def lane_body(cor, codes, delay_code, words, edges, aggressors):
    return "\n\n".join([
        common(cor),
        calibration_port(cor),
        tx(codes, cor["vdd"]),
        tx_flops(words, edges, cor["vdd"]),
        channels(aggressors, cor["vdd"]),
        rx(codes, delay_code),
    ])


def stimulus(first_edge, pad_phase, stop):
    count = int(math.ceil((stop - first_edge) / WORD)) + 1
    edges = first_edge + WORD * np.arange(count)
    sent = prbs.prbs7(8 * count, DATA_SEED)
    return sent, prbs.words(sent), edges, aggressor_patterns(pad_phase, stop)


def main():
    cor = spicerun.corner()
    root = cor["dir"]
    runs = root / "runs"
    vdd = cor["vdd"]

    # calibration and clock path
    print("calibration: calsearch binary search on the transistor replica, standing in"
          " for the logic's sequencer")
    codes = tuple(find_codes(cor, root / "cal")[:2])
    pullup, pulldown = driver_impedance(cor, root / "impedance", *codes)
    delays = np.asarray(delay_table(cor, root / "delay"), dtype=float)
    if delays.shape != (64,):
        raise measure.MeasureError("delay table has %s entries, not 64" % (delays.shape,))

    spicerun.write_spiceinit(runs)
    spicerun.kit_cells_extracted([FLOP, LOAD], runs)
    first_edge, pad_phase, centre, clock_phase = tx_timing(cor, runs, codes)

    # The logic's trainer will walk the code up to the first eye. Until it exists the
    # code comes from the clock path's delay per code and the TX die run.
    arrival = clock_phase + delays[0] + APERTURE
    delay_code, miss = measure.nearest_code(arrival, delays, centre, UI)
    print("trainer stand-in: sampling instant %.1f ps from the data eye centre at code 0;"
          " code %d leaves %.1f ps" % (((arrival - centre + UI / 2) % UI - UI / 2) * 1e12,
                                       delay_code, miss * 1e12))

    # lane at the chosen code
    stop = first_edge + TX_LATENCY_MAX + RX_LATENCY_MAX + COMPARE_BITS * UI
    sent, words, edges, aggressors = stimulus(first_edge, pad_phase, stop)
    probes = ["v(xrx.din)", "v(xrx.vref)", "v(xrx.ck)", "v(ck2_rx)", "i(vtx)", "i(vrx)"]
    probes += ["v(qn%d)" % k for k in range(8)]
    data = simulate(cor, runs, "lane", lane_body(cor, codes, delay_code, words, edges, aggressors),
                    stop, probes)
    time = data["time"]

    settle = measure.settled_from(measure.rising_edges(time, data["v(xrx.ck)"], vdd / 2), 2 * UI,
                                   SETTLED)
    din = data["v(xrx.din)"]
    late = time > stop - (EYE_BITS + 1) * UI
    vref = float(data["v(xrx.vref)"][late].mean())

    # The first bit is placed from the last EYE_BITS, short of a PRBS7 period, then moved
    # back by whole periods to the one launch that the TX latency allows. The eye and
    # energy start 8 UI after it.
    found = measure.eye(time, din, UI, sent, vref, t_start=stop - (EYE_BITS + 1) * UI,
                        t_stop=stop - UI).first_centre
    first_centre = measure.first_launch(found, first_edge, TX_LATENCY_MAX, prbs.PERIOD * UI)
    window = time > first_centre + 8 * UI
    vref = float(data["v(xrx.vref)"][window].mean())
    eye = measure.eye(time, din, UI, sent, vref, t_start=first_centre + 8 * UI, t_stop=stop - UI)

    capture = max(first_centre, settle) + RX_LATENCY_MAX
    after = time > capture - WORD / 2
    flops = np.array([data["v(qn%d)" % k][after] for k in range(8)])
    captured = measure.sample_flops(time[after], flops, data["v(ck2_rx)"][after], vdd)
    errors, compared, lag = measure.align(measure.words_to_bits(captured), sent)
    word_edges = measure.rising_edges(time[after], data["v(ck2_rx)"][after], vdd / 2)
    latency = word_edges[0] - (first_centre + lag * UI)

    clock = measure.rising_edges(time[time > settle], data["v(xrx.ck)"][time > settle], vdd / 2)
    offset = (measure.phase_of(clock + APERTURE - eye.centre_ui * UI, UI) + UI / 2) % UI - UI / 2

    measure.plot_eye(eye, root / "eye.png", "lane, %s corner, delay code %d: %.0f mV, %.2f UI"
                     % (cor["name"], delay_code, eye.height_mv, eye.width_ui))
    powers = [-vdd * data["i(vtx)"], -vdd * data["i(vrx)"]]
    energy = measure.energy_pj_per_bit(time, powers, first_centre + 8 * UI, time[-1], BIT_RATE)

    print("sampling instant %.1f ps from the eye centre at the sampler input" % (offset * 1e12))
    print("vref %.1f mV over the eye window" % (vref * 1e3))
    print("sampler input to word flop: %.2f ns for the first bit of a word" % (latency * 1e9))
    print("received bits trail the sent ones by %d" % lag)
    print("bits simulated: %d UI, of which %d compared" % (round(stop / UI), compared))
    print("errors = %d" % errors)
    print("bits = %d" % compared)
    print("eye_height_mv = %.2f" % eye.height_mv)
    print("eye_width_ui = %.4f" % eye.width_ui)
    print("energy_pj_per_bit = %.4f" % energy)
    print("pu_code = %d" % codes[0])
    print("pd_code = %d" % codes[1])
    print("dly_code = %d" % delay_code)
    print("pullup_ohm_driver = %.2f" % pullup)
    print("pulldown_ohm_driver = %.2f" % pulldown)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, ValueError) as error:
        print("lane: %s" % error, file=sys.stderr)
        sys.exit(1)
