"""Calibration codes from the RTL sequencer, answered by the transistor replica's comparators."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calrtl  # noqa: E402
import spicerun  # noqa: E402
from measure import BenchError  # noqa: E402

BITS = 6
CAL_PERIOD = 2e-9
CAL_EDGES = 2
STEP = 2e-12

# The codes are static from time zero, so the operating point already holds the replica and
# the ladder settled and the first edge can come early. Edges stay a full period apart, so the
# kickback of one decision has decayed as before when the next one is taken.
CAL_START = 100e-12
# The comparator resolves within 50 ps of its edge at ss and the latch then holds the result.
SAMPLE_AFTER = 300e-12
LEVELS = ["tx_driver.sp", "tx_cal.sp"]


def decision(values, vdd):
    """One logic decision from the comparator output sampled before each late clock edge.

    Every sample must be a clean level and all must agree; anything else raises.
    """
    if not values:
        raise BenchError("no comparator samples")
    bits = []
    for value in values:
        if value is None:
            raise BenchError("comparator sample missing")
        if value > 0.8 * vdd:
            bits.append(1)
        elif value < 0.2 * vdd:
            bits.append(0)
        else:
            raise BenchError("comparator output %.3f V is not a logic level" % value)
    if len(set(bits)) != 1:
        raise BenchError("comparator decisions disagree: %s" % bits)
    return bits[0]


def sample_names():
    # the first edge after start-up is skipped
    return ["cmp%d" % edge for edge in range(2, CAL_EDGES + 1)]


def sample_times():
    """Sample time of each decision, SAMPLE_AFTER past its rising cal_ck edge."""
    return [CAL_START + (edge - 1) * CAL_PERIOD + SAMPLE_AFTER for edge in range(2, CAL_EDGES + 1)]


def stop_time():
    return sample_times()[-1] + 10 * STEP


def code_sources(prefix, code):
    return "\n".join("v%s%d %s%d 0 %s" % (prefix, bit, prefix, bit, "{vdd}" if (code >> bit) & 1 else "0")
                     for bit in range(BITS))


def replica_deck(cor, rep_dir, pu, pd, probe):
    period = CAL_PERIOD
    samples = "\n".join("meas tran %s find v(%s) at=%g" % (name, probe, at)
                        for name, at in zip(sample_names(), sample_times()))
    return """tx_cal replica step
%(includes)s
.option klu

vsup vdd 0 {vdd}
vgnd vss 0 0
vdir rep_dir 0 %(dir)s
%(pu)s
%(pd)s

* cal_ck with real edges through a source resistance
vck ck_source 0 pulse(0 {vdd} %(delay)g 30p 30p %(width)g %(period)g)
rck ck_source cal_ck 100

* precision 50 ohm to mid-rail; not spread with the corner
rcal cal_pad half 50
vhalf half 0 {vdd/2}
xpad cal_pad vss pad_esd

xcal cal_pad rep_dir cal_ck cmp_hi cmp_lo rp5 rp4 rp3 rp2 rp1 rp0 rn5 rn4 rn3 rn2 rn1 rn0 vdd vss tx_cal

* The comparator tails float while cal_ck is low, so the operating point stalled in gmin and
* source stepping at tt and at some ff codes, and at ss and 0 C with a 1 Tohm shunt. Nodesets
* on the tails and on the output latches, which hold either state, and a 10 Gohm shunt on every
* node (under 70 pA) get it through at every corner.
.option rshunt=1e10
.nodeset v(xcal.xhi.tail)={0.75*vdd} v(xcal.xlo.tail)=0
.nodeset v(xcal.xhi.q)={vdd} v(xcal.xhi.qb)=0 v(xcal.xlo.q)={vdd} v(xcal.xlo.qb)=0
.tran %(step)g %(stop)g

.control
run
%(samples)s
.endc
.end
""" % {
        "includes": spicerun.includes(cor, levels=LEVELS),
        "dir": "{vdd}" if rep_dir else "0",
        "pu": code_sources("rp", pu),
        "pd": code_sources("rn", pd),
        "delay": CAL_START,
        "width": period / 2 - 30e-12,
        "period": period,
        "step": STEP,
        "stop": stop_time(),
        "samples": samples,
    }


def replica_decision(cor, folder, rep_dir, pu, pd):
    probe = "cmp_hi" if rep_dir else "cmp_lo"
    name = "cal_%s_pu%02d_pd%02d" % ("hi" if rep_dir else "lo", pu, pd)
    log = spicerun.run(replica_deck(cor, rep_dir, pu, pd, probe), folder, name)
    found = spicerun.measures(log)
    return decision([found.get(key) for key in sample_names()], cor["vdd"])


def steps_of(trials):
    """(side, code, decision) of each trial, as the search logs print them."""
    return [("pu", pu, decision) if rep_dir else ("pd", pd, decision) for (rep_dir, pu, pd), decision in trials]


def sequencer_codes(result):
    """Driver codes from the sequencer's result; a failed calibration raises with its reason."""
    if result["cal_fail"]:
        ends = ["%s search ended at code %d" % (side, result["found_" + side]) for side in ("pu", "pd")
                if result["found_" + side] in (0, (1 << BITS) - 1)]
        raise BenchError("calibration failed: %s" % (", ".join(ends) or "no search ended at a range end"))
    return result["pu_code"], result["pd_code"]


def find_codes(cor, folder):
    """The RTL sequencer's search, each trial decided by a transistor run of the replica."""
    work = Path(folder) / "calrtl"
    binary = calrtl.build(work)
    result = calrtl.search(lambda rep_dir, pu, pd: replica_decision(cor, folder, rep_dir, pu, pd), binary, work)
    pu, pd = sequencer_codes(result)
    return pu, pd, steps_of(result["trials"])


def driver_deck(cor, pu, pd, loads):
    return """tx_driver at fixed codes
%(includes)s

* without the shunt the ff operating point with 50 ohm loads ran for minutes in gmin stepping
.option klu rshunt=1e12

vsup vdd 0 {vdd}
vgnd vss 0 0
vhigh din_high 0 {vdd}
vlow din_low 0 0
%(pu)s
%(pd)s
xhigh din_high pad_high pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 vdd vss tx_driver
xlow din_low pad_low pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 vdd vss tx_driver
%(loads)s

.control
op
%(prints)s
.endc
.end
""" % {
        "includes": spicerun.includes(cor, levels=["tx_driver.sp"]),
        "pu": code_sources("pu", pu),
        "pd": code_sources("pd", pd),
        "loads": loads[0],
        "prints": loads[1],
    }


def driver_dc(cor, folder, pu, pd, loads, name, values):
    """Run the DC driver deck with LOADS and return the printed VALUES in order."""
    log = spicerun.run(driver_deck(cor, pu, pd, loads), folder, "%s_pu%02d_pd%02d" % (name, pu, pd))
    found = spicerun.measures(log)
    missing = [value for value in values if value not in found]
    if missing:
        raise BenchError("%s: %s not printed" % (name, ", ".join(missing)))
    return tuple(found[value] for value in values)


def driver_impedance(cor, folder, pu, pd):
    """Pull-up impedance with the pad held at 3/4 VDD and pull-down at 1/4 VDD (DC)."""
    loads = ("vforce_high pad_high 0 {0.75*vdd}\nvforce_low pad_low 0 {0.25*vdd}",
             "let zpu = 0.25*v(vdd)/i(vforce_high)\nlet zpd = -0.25*v(vdd)/i(vforce_low)\nprint zpu zpd")
    z_pu, z_pd = driver_dc(cor, folder, pu, pd, loads, "driver_z", ("zpu", "zpd"))
    if not (z_pu > 0 and z_pd > 0):
        raise BenchError("driver impedance %g, %g ohm: legs driven the wrong way" % (z_pu, z_pd))
    return z_pu, z_pd


def driver_levels(cor, folder, pu, pd):
    """High and low pad levels into 50 ohm to mid-rail (DC)."""
    loads = ("rload_high pad_high half 50\nrload_low pad_low half 50\nvhalf half 0 {vdd/2}",
             "let level_high = v(pad_high)\nlet level_low = v(pad_low)\nprint level_high level_low")
    return driver_dc(cor, folder, pu, pd, loads, "driver_levels", ("level_high", "level_low"))


def main():
    cor = spicerun.corner()
    folder = cor["dir"]
    pu, pd, steps = find_codes(cor, folder)
    for side, code, out in steps:
        print("# %s code %2d comparator %d" % (side, code, out))
    z_pu, z_pd = driver_impedance(cor, folder, pu, pd)
    high, low = driver_levels(cor, folder, pu, pd)
    print("pu_code = %d" % pu)
    print("pd_code = %d" % pd)
    print("pullup_ohm = %.2f" % z_pu)
    print("pulldown_ohm = %.2f" % z_pd)
    print("midpoint_offset_mv = %.2f" % (1e3 * ((high + low) / 2 - cor["vdd"] / 2)))


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print("calsearch: %s" % err, file=sys.stderr)
        sys.exit(1)
