"""TX clock bench: forwarded-clock path from the 8 GHz input to the pad, UI symmetry and pre-driver overlap."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from calsearch import find_codes  # noqa: E402
from measure import EDGE, UI  # noqa: E402

SOURCE_OHM = 50
LOAD_OHM = 50
MAX_STEP = 0.5e-12
RESET = 300e-12
SETTLE = 3e-9               # the AC-coupled buffer input settles within a few ns of clock start
CYCLES = 8                  # clock cycles measured after SETTLE
STOP = SETTLE + CYCLES * 2 * UI + 20e-12
WEIGHTS = (32, 16, 8, 4, 2, 1)
ALL_ON = 63
LEVELS = ["tx_driver.sp"]

# A leg counts as on once its gate is past the leg FinFET's threshold: the gate voltage at which
# one fin carries 100 nA times Weff/L with its drain at the far rail (Weff = 2 Hfin + Tfin =
# 70.5 nm, L = 20 nm), found at the corner by a DC sweep.
THRESHOLD_AMPS = 100e-9 * 70.5 / 20


def code_pins(code):
    return " ".join("hi" if (code >> bit) & 1 else "0" for bit in reversed(range(6)))


def body(cor, pu, pd, wire="{cwire}"):
    vdd = cor["vdd"]
    return "\n".join([
        ".option klu",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vmid mid 0 {vdd/2}",
        "Vrst rst 0 PWL(0 %g %gp %g %gp 0)" % (vdd, RESET * 1e12, vdd, (RESET + EDGE) * 1e12),
        "",
        "* bench clock, 8 GHz through 50 Ohm with 15 ps edges, as in the lane",
        "Vck8 ck8_source 0 PULSE(0 %g 0 %gp %gp %gp %gp)"
        % (vdd, EDGE * 1e12, EDGE * 1e12, (UI - EDGE) * 1e12, 2 * UI * 1e12),
        "Rck8 ck8_source ck8 %d" % SOURCE_OHM,
        "",
        "* the three buffers on ck8 as in the serializer, the divider and data mux as loads",
        "Xbuf_div ck8 c8 c8b vdd 0 tx_clkbuf",
        "Xdiv c8 c8b rst c4 c4b vdd 0 div2",
        "Xbuf_mux ck8 m8 m8b vdd 0 tx_clkbuf",
        "Xmux_data vdd 0 m8b m8 dout vdd 0 tx_mux2",
        "Cdout dout 0 %s" % wire,
        "Xbuf_fwd ck8 ck8o ck8ob vdd 0 tx_clkbuf",
        "",
        "* forwarded clock: mux with a held high and b low, driver, pad and a 50 Ohm load",
        "Xmux_clock vdd 0 ck8ob ck8o fwd vdd 0 tx_mux2",
        "Cfwd fwd 0 %s" % wire,
        "Xdrv fwd pad %s %s vdd 0 tx_driver" % (code_pins(pu), code_pins(pd)),
        "Xpad pad 0 pad_esd",
        "Rload pad mid %d" % LOAD_OHM,
    ])


def thresholds(cor, folder):
    """Gate-source thresholds of the leg FinFETs, nmos_lvt and pmos_lvt, at the corner."""
    text = spicerun.deck(cor, "leg FinFET thresholds", "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vg g 0 0",
        "Egp gp 0 vdd g 1",
        "Vdn vdd dn 0",
        "Vdp vdd sp 0",
        "Nn dn g 0 0 nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt(1)}",
        "Np 0 gp sp sp pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt(1)}",
    ]), ["dc Vg 0 %g 1m" % cor["vdd"],
         "wrdata thresholds.dat i(Vdn) i(Vdp)"], levels=[])
    spicerun.run(text, folder, "thresholds")
    data = spicerun.read_wrdata(Path(folder) / "thresholds.dat", ["n", "p"])
    gate = data["scale"]
    return (measure.threshold_crossing(gate, data["n"], THRESHOLD_AMPS),
            measure.threshold_crossing(gate, data["p"], THRESHOLD_AMPS))


def gate_probes():
    probes = []
    for weight in WEIGHTS:
        probes += ["v(xdrv.x%d.gp)" % weight, "v(xdrv.x%d.gn)" % weight]
    return probes


def simulate(cor, folder, name, pu, pd, probes, wire="{cwire}"):
    control = spicerun.transient(MAX_STEP, STOP, probes, name + ".dat")
    text = spicerun.deck(cor, "TX clock path, codes %d/%d" % (pu, pd), body(cor, pu, pd, wire),
                         control, levels=LEVELS)
    spicerun.run(text, folder, name)
    data = spicerun.read_wrdata(Path(folder) / (name + ".dat"), probes)
    data["time"] = data.pop("scale")
    return data


def late(data):
    keep = data["time"] > SETTLE
    return {name: wave[keep] for name, wave in data.items()}


def run(cor, folder, pu, pd, wire="{cwire}"):
    """Clock path at codes PU/PD and every segment at 63/63: note lines and figures.

    WIRE is the load of the mux outputs that the bench draws, the data mux's and the
    forwarded clock's, which join the mux to the driver.
    """
    vdd = cor["vdd"]
    notes = []
    vtn, vtp = thresholds(cor, folder)
    notes.append("leg thresholds: nmos_lvt %.3f V, pmos_lvt %.3f V" % (vtn, vtp))

    # clock path at the given codes
    probes = ["v(fwd)", "v(pad)"] + gate_probes()
    data = late(simulate(cor, folder, "txclock_path", pu, pd, probes, wire))
    time, pad = data["time"], data["v(pad)"]
    middle = (pad.max() + pad.min()) / 2
    asymmetry = {}
    for name, wave, level in (("mux", data["v(fwd)"], vdd / 2), ("pad", pad, middle)):
        high, low = measure.clock_uis(time, wave, level)
        asymmetry[name] = high - low
        notes.append("%s output: high %.2f ps, low %.2f ps" % (name, high * 1e12, low * 1e12))

    # pad delays from the mux output, and 20 to 80% edges
    delay_rise, delay_fall = measure.edge_delays(time, data["v(fwd)"], vdd / 2, pad, middle)
    rise_time, fall_time = measure.transition_times(time, pad)

    # Legs of different segments meet at the pad, so at the calibrated codes every enabled
    # pull-up is judged against every enabled pull-down.
    gates_pu = [data["v(xdrv.x%d.gp)" % weight] for weight in WEIGHTS if pu & weight]
    gates_pd = [data["v(xdrv.x%d.gn)" % weight] for weight in WEIGHTS if pd & weight]
    rising, falling = measure.driver_overlap(time, gates_pu, gates_pd, vdd - vtp, vtn)
    notes.append("whole driver at codes %d/%d: overlap %.2f ps on the rising pad edge, %.2f ps on"
                 " the falling" % (pu, pd, rising * 1e12, falling * 1e12))
    worst = max((rising, "whole driver", "rising"), (falling, "whole driver", "falling"))

    # every segment switching, codes 63/63
    data = late(simulate(cor, folder, "txclock_segments", ALL_ON, ALL_ON, gate_probes(), wire))
    for weight in WEIGHTS:
        gp, gn = data["v(xdrv.x%d.gp)" % weight], data["v(xdrv.x%d.gn)" % weight]
        rising, falling = measure.leg_overlap(data["time"], gp, gn, vdd - vtp, vtn)
        notes.append("segment %2d: overlap %.2f ps on the rising pad edge, %.2f ps on the falling"
                     % (weight, rising * 1e12, falling * 1e12))
        worst = max(worst, (rising, "segment %d" % weight, "rising"),
                    (falling, "segment %d" % weight, "falling"))
    notes.append("worst overlap: %s, %s edge" % worst[1:])

    figures = {
        "ui_asymmetry_mux_ps": abs(asymmetry["mux"] * 1e12),
        "ui_asymmetry_pad_ps": abs(asymmetry["pad"] * 1e12),
        "ui_asymmetry_ps": max(abs(value) for value in asymmetry.values()) * 1e12,
        "overlap_ps": worst[0] * 1e12,
        "pad_delay_rise_ps": delay_rise * 1e12,
        "pad_delay_fall_ps": delay_fall * 1e12,
        "pad_rise_time_ps": rise_time * 1e12,
        "pad_fall_time_ps": fall_time * 1e12,
    }
    return notes, figures


def main():
    cor = spicerun.corner()
    pu, pd = find_codes(cor, cor["dir"] / "cal")[:2]
    notes, figures = run(cor, cor["dir"], pu, pd)
    for note in notes:
        print("# " + note)
    for name, value in figures.items():
        print("%s = %.2f" % (name, value))
    print("pu_code = %d" % pu)
    print("pd_code = %d" % pd)
    print("cpu_s = %.1f" % spicerun.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (measure.BenchError) as error:
        print("txclock: %s" % error, file=sys.stderr)
        sys.exit(1)
