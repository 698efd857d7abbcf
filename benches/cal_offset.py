"""Input offset of the two calibration comparators, with mismatch, over fixed seeds."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calsearch  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import BenchError  # noqa: E402

SEEDS = range(1, 11)
SPAN = 0.016
STEPS = 10
CAL_PERIOD = calsearch.CAL_PERIOD
CAL_START = calsearch.CAL_START
SAMPLE_AT = calsearch.sample_times()[-1]
STEP = calsearch.STEP
SIDES = ("hi", "lo")

# Each comparator sees what it sees in tx_cal: the ladder tap on one input, and on the other
# the pad (50 ohm to mid-rail against the replica, 25 ohm) behind 750 ohm and 500 fF.
BODY = """
vsup vdd 0 {vdd}
vgnd vss 0 0
vck ck_source 0 pulse(0 {vdd} %(start)g 30p 30p %(width)g %(period)g)
rck ck_source cal_ck 100
xladder vhi vlo vdd vss cal_ladder

vpad_hi src_hi 0 {0.75*vdd}
rpad_hi src_hi pad_hi 25
rhi pad_hi in_hi {750*rfactor}
chi in_hi vss {500f*cfactor}
cwhi in_hi vss {cwire}
vpad_lo src_lo 0 {0.25*vdd}
rpad_lo src_lo pad_lo 25
rlo pad_lo in_lo {750*rfactor}
clo in_lo vss {500f*cfactor}
cwlo in_lo vss {cwire}

xhi in_hi vhi cal_ck cmp_hi vdd vss cal_cmp_p
xlo in_lo vlo cal_ck cmp_lo vdd vss cal_cmp

* The tails float while cal_ck is low. At ss and 0 C the operating point failed with a 1 Tohm
* shunt; 10 Gohm (under 70 pA a node) and these nodesets converge.
.option klu rshunt=1e10
.nodeset v(xhi.tail)={0.75*vdd} v(xlo.tail)=0
""" % {"start": CAL_START, "width": CAL_PERIOD / 2 - 30e-12, "period": CAL_PERIOD}


def control():
    """Bisection of both inputs at once in one ngspice run, two cal_ck edges a try."""
    lines = ["let span = %g" % SPAN]
    for side in SIDES:
        lines += ["let %s_low = -span" % side, "let %s_high = span" % side,
                  "let %s_try = 0" % side, "let %s_ref = 0" % side, "let %s_src = 0" % side]
    lines += ["let step = 0", "op"]
    for side in SIDES:
        lines += ["let %s_ref = v(v%s)" % (side, side), 'echo "ref_%s $&%s_ref"' % (side, side)]
    lines += ["while step < %d" % STEPS]
    for side in SIDES:
        lines += ["  let %s_try = (%s_low + %s_high) / 2" % (side, side, side),
                  "  let %s_src = %s_ref + %s_try" % (side, side, side),
                  "  alter vpad_%s dc = $&%s_src" % (side, side)]
    lines += ["  tran %g %g" % (STEP, SAMPLE_AT + 10 * STEP)]
    for side in SIDES:
        # no default for the decision: a failed measure leaves no vector and ends the run
        lines += ["  meas tran out_%s find v(cmp_%s) at=%g" % (side, side, SAMPLE_AT),
                  '  echo "try_%s $&step $&%s_try $&out_%s"' % (side, side, side),
                  "  if out_%s > v(vdd)[0] / 2" % side,
                  "    let %s_high = %s_try" % (side, side),
                  "  else",
                  "    let %s_low = %s_try" % (side, side),
                  "  end"]
    lines += ["  let step = step + 1", "end"]
    return lines


def trips(log, vdd):
    """Offset of each comparator from the tries echoed in LOG."""
    found = {}
    for side in SIDES:
        steps = []
        for line in log.splitlines():
            words = line.split()
            if words and words[0] == "try_%s" % side:
                if len(words) != 4:
                    raise BenchError("garbled line %r" % line)
                steps.append((float(words[2]), float(words[3])))
        if len(steps) != STEPS:
            raise BenchError("%s: %d of %d bisection steps" % (side, len(steps), STEPS))
        found[side] = measure.bisect_trip(steps, SPAN, vdd)
    return found


def main():
    cor = spicerun.corner()
    offsets = {side: [] for side in SIDES}
    for seed in SEEDS:
        deck = spicerun.deck(cor, "calibration comparator offset, seed %d" % seed, BODY, control(),
                             levels=[], seed=seed)
        log = spicerun.run(deck, cor["dir"], "offset_seed%02d" % seed)
        found = trips(log, cor["vdd"])
        print("# seed %d" % seed)
        for side in SIDES:
            offsets[side].append(found[side])
            print("%s_offset_mv = %.3f" % (side, 1e3 * found[side]))
    for side in SIDES:
        print("%s_sigma_mv = %.3f" % (side, 1e3 * measure.sample_sigma(offsets[side])))
        print("%s_mean_mv = %.3f" % (side, 1e3 * sum(offsets[side]) / len(offsets[side])))
    print("seeds = %d" % len(SEEDS))
    print("cpu_s = %.1f" % spicerun.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.BenchError) as err:
        print("cal_offset: %s" % err, file=sys.stderr)
        sys.exit(1)
