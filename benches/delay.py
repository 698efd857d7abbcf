"""Delay bench: RX clock path from the pad to the sampler clock, every code of rx_delay."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

PERIOD = 125e-12            # 8 GHz forwarded clock
EDGE = 25e-12
PAD_SWING = 0.25            # forwarded clock at the terminated pad, peak to peak
SOURCE_OHM = 50
TERM_OHM = 50
START = 200e-12             # clock starts from its low level here
SETTLE = 3.5e-9             # code 0 held this long after the start
WINDOW = 6 * PERIOD         # each later code; longer than the slowest path plus a period
CODES = 64
MAX_STEP = 1e-12
PROBES = ["pad", "rxo", "xdelay.n8", "xdelay.n16", "xdelay.n24", "dly", "ck", "ckb"]


def code_start(code):
    return START + SETTLE + (code - 1) * WINDOW if code else 0.0


def code_pwl(bit, vdd):
    """PWL source text for one code line walking 0 to 63."""
    points = ["0 0"]
    level = 0
    for code in range(1, CODES):
        new = (code >> bit) & 1
        if new != level:
            start = code_start(code)
            points.append("%.5e %g" % (start, level * vdd))
            points.append("%.5e %g" % (start + 10e-12, new * vdd))
            level = new
    return "pwl(%s)" % " ".join(points)


def deck(cor):
    vdd = cor["vdd"]
    mid = vdd / 2
    low, high = mid - PAD_SWING, mid + PAD_SWING
    stop = code_start(CODES - 1) + WINDOW
    codes = "\n".join("vc%d c%d 0 %s" % (bit, bit, code_pwl(bit, vdd)) for bit in range(6))
    return """* rx clock path delay walk, corner {name}
{includes}

vdd vdd 0 {vdd}
vmid mid 0 {mid}

* forwarded clock at the terminated pad
vclk src 0 pulse({low} {high} {start} {edge} {edge} {width} {period})
rsrc src pad {source_ohm}
rterm pad mid {term_ohm}
xpad pad 0 pad_esd

* code walk
{codes}

* clock path
xclkrx pad rxo vdd 0 rx_clkrx
xdelay rxo dly c5 c4 c3 c2 c1 c0 vdd 0 rx_delay
xclkbuf dly ck ckb vdd 0 rx_clkbuf

* loads: a sampler on each phase and the first RX divider
vdin din 0 {din}
xsck din mid ck qck qbck vdd 0 rx_sampler
xsckb din mid ckb qckb qbckb vdd 0 rx_sampler
xdiv ck ckb 0 q qb vdd 0 div2

* The operating point does not converge: the receiver holds every inverter of the
* delay line at its trip point. We start from zero with uic instead, which also
* powers up the AC-coupled receiver with the clock and so covers its settling.
.control
set wr_singlescale
tran {step} {stop} 0 {step} uic
wrdata waves.txt {probes}
.endc
.end
""".format(
        name=cor["name"], includes=spicerun.includes(cor, levels=[]), vdd=vdd, mid=mid,
        low=low, high=high, start=START, edge=EDGE, width=PERIOD / 2 - EDGE, period=PERIOD,
        source_ohm=SOURCE_OHM, term_ohm=TERM_OHM, codes=codes, din=mid + 0.02,
        step=MAX_STEP, stop=stop, probes=" ".join("v(%s)" % p for p in PROBES))


def simulate(cor, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.run(deck(cor), folder, "delay")
    data = spicerun.read_wrdata(folder / "waves.txt", PROBES)
    return data["scale"], data


def walk(time, data, vdd):
    """Pad to CK delay (s) at every code, and code 0's CK duty and CK/CKB skew."""
    mid = vdd / 2
    pad_rise = measure.crossings(time, data["pad"], mid, "rise")

    # code 0 from its last settled edges, eight delay stages at a time. The
    # whole path is several periods long, while each section is shorter than
    # one at every corner, so the next edge is the right one.
    settled = START + SETTLE - 4 * PERIOD
    window = time <= START + SETTLE
    first = 0.0
    taps = ["pad", "rxo", "xdelay.n8", "xdelay.n16", "xdelay.n24", "dly", "ck"]
    for source, target in zip(taps[:-1], taps[1:]):
        first += measure.delay(time[window], data[source][window], data[target][window],
                                 mid, mid, after=settled)
    delays = [first]

    ck_rise = measure.crossings(time, data["ck"], mid, "rise")
    for code in range(1, CODES):
        start, stop = code_start(code), code_start(code) + WINDOW
        # the code lines kick the delay nodes, so take the last edge that
        # still arrives inside the window, not the first one after the change
        launched = pad_rise[(pad_rise >= start) & (pad_rise + delays[-1] + PERIOD / 4 < stop)]
        if not launched.size:
            raise measure.BenchError("no pad edge in the window of code %d" % code)
        edge = launched[-1]
        arrival = ck_rise[np.argmin(np.abs(ck_rise - (edge + delays[-1])))]
        if abs(arrival - edge - delays[-1]) > PERIOD / 4:
            raise measure.BenchError("code %d: no CK edge near the last delay" % code)
        delays.append(arrival - edge)

    duty_early = measure.duty(time[time <= START + 3e-9], data["ck"][time <= START + 3e-9],
                                mid, after=START + 2.5e-9)
    duty_settled = measure.duty(time[window], data["ck"][window], mid, after=START + 3e-9)
    skew = measure.skew(time[window], data["ck"][window], data["ckb"][window], mid, after=settled)
    return np.array(delays), {"duty_early": duty_early, "duty": duty_settled, "skew": skew}


def delay_table(cor, folder):
    """Clock path delay in seconds, pad crossing to CK crossing, for codes 0 to 63."""
    time, data = simulate(cor, folder)
    return walk(time, data, cor["vdd"])[0]


def main():
    cor = spicerun.corner()
    time, data = simulate(cor, cor["dir"])
    delays, clock = walk(time, data, cor["vdd"])
    figures = measure.table_figures(delays * 1e12)
    for name in ("range_ui", "max_step_ui", "min_step_ui"):
        print("%s = %.4f" % (name, figures[name]))
    print("insertion_ps = %.2f" % (delays[0] * 1e12))
    print("duty_pct = %.2f" % (100 * clock["duty"]))
    print("duty_shift_after_3ns_pct = %.2f" % (100 * (clock["duty_early"] - clock["duty"])))
    print("skew_ps = %.2f" % (clock["skew"] * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (measure.BenchError, measure.BenchError) as error:
        print("delay bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
