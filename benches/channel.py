"""Channel bench: trace loss, far-end crosstalk, pulse check and p0/H0."""

import sys

import measure
import spicerun
from measure import EDGE, NYQUIST, UI

PULSE_DELAY = 20e-12
AC_STEP = 50e6
AC_STOP = 20e9
TRAN_STEP = 0.5e-12
TRAN_STOP = 0.6e-9
SETTLE = 0.15e-9

# The trace settles within 1 ns, so a 10 ns window is ample. The grid runs to 200 GHz
# because a cut at 100 GHz makes the inverse FFT ring by about 2% of the pulse peak.
FFT_STEP = 100e6
FFT_STOP = 200e9

LEVELS = ["chan_long.sp", "chan_short.sp"]
AC_VECTORS = ["long", "fext1", "fext2", "short", "long_pads"]

# The port resistors stand for the bench's precision 50 Ohm and are not spread.
LONG_VICTIM = """Vlong slong 0 dc 0 ac 1
Rlong_s slong tlong 50
Xlong tlong rlong la1t la1r la2t la2r 0 chan_long
Rlong_r rlong 0 50
Rlong_1t la1t 0 50
Rlong_1r la1r 0 50
Rlong_2t la2t 0 50
Rlong_2r la2r 0 50
"""

AC_BODY = """* long victim
{long_victim}
* aggressor 1 to the victim far end
Vfa sfa 0 dc 0 ac 1
Rfa_s sfa fa1t 50
Xfa tfa rfa fa1t fa1r fa2t fa2r 0 chan_long
Rfa_t tfa 0 50
Rfa_r rfa 0 50
Rfa_1r fa1r 0 50
Rfa_2t fa2t 0 50
Rfa_2r fa2r 0 50

* aggressor 2 to the victim far end
Vfb sfb 0 dc 0 ac 1
Rfb_s sfb fb2t 50
Xfb tfb rfb fb1t fb1r fb2t fb2r 0 chan_long
Rfb_t tfb 0 50
Rfb_r rfb 0 50
Rfb_1t fb1t 0 50
Rfb_1r fb1r 0 50
Rfb_2r fb2r 0 50

* short trace
Vshort sshort 0 dc 0 ac 1
Rshort_s sshort tshort 50
Xshort tshort rshort 0 chan_short
Rshort_r rshort 0 50

* long victim with its pads
Vpads spads 0 dc 0 ac 1
Rpads_s spads tpads 50
Xpad_tx tpads 0 pad_esd
Xpads tpads rpads pa1t pa1r pa2t pa2r 0 chan_long
Xpad_rx rpads 0 pad_esd
Rpads_r rpads 0 50
Rpads_1t pa1t 0 50
Rpads_1r pa1r 0 50
Rpads_2t pa2t 0 50
Rpads_2r pa2r 0 50
"""

TRAN_BODY = """* bare trace, 1 V pulse into 50 Ohm ports
Vbare sbare 0 pulse(0 1 {delay} {edge} {edge} {flat} 1)
Rbare_s sbare tbare 50
Xbare tbare rbare ba1t ba1r ba2t ba2r 0 chan_long
Rbare_r rbare 0 50
Rbare_1t ba1t 0 50
Rbare_1r ba1r 0 50
Rbare_2t ba2t 0 50
Rbare_2r ba2r 0 50

* pulse through pads to 50 Ohm at mid-rail
Vmid mid 0 {{vdd/2}}
Vpulse spulse 0 pulse(0 {{vdd}} {delay} {edge} {edge} {flat} 1)
Rpulse_s spulse tpulse 50
Xpulse_padt tpulse 0 pad_esd
Xpulse tpulse rpulse pu1t pu1r pu2t pu2r 0 chan_long
Xpulse_padr rpulse 0 pad_esd
Rpulse_r rpulse mid 50
Rpulse_1t pu1t 0 50
Rpulse_1r pu1r 0 50
Rpulse_2t pu2t 0 50
Rpulse_2r pu2r 0 50

* long step through the same path
Vstep sstep 0 pulse(0 {{vdd}} {delay} {edge} {edge} 1 2)
Rstep_s sstep tstep 50
Xstep_padt tstep 0 pad_esd
Xstep tstep rstep st1t st1r st2t st2r 0 chan_long
Xstep_padr rstep 0 pad_esd
Rstep_r rstep mid 50
Rstep_1t st1t 0 50
Rstep_1r st1r 0 50
Rstep_2t st2t 0 50
Rstep_2r st2r 0 50
"""


def ac_columns():
    return ["%s_%s" % (name, part) for name in AC_VECTORS for part in ("re", "im")]


def ac_run(cor, folder):
    points = int(round(AC_STOP / AC_STEP)) + 1
    control = ["ac lin %d 0 %g" % (points, AC_STOP)]
    for name, node in zip(AC_VECTORS, ["rlong", "rfa", "rfb", "rshort", "rpads"]):
        control += ["let %s_re = real(2*v(%s))" % (name, node),
                    "let %s_im = imag(2*v(%s))" % (name, node)]
    control.append("wrdata channel_ac.dat %s" % " ".join(ac_columns()))
    deck = spicerun.deck(cor, "channel ac, 50 Ohm ports, 1 V source on each driven port",
                         AC_BODY.format(long_victim=LONG_VICTIM), control, levels=LEVELS)
    spicerun.run(deck, folder, "channel_ac")
    data = spicerun.read_wrdata(folder / "channel_ac.dat", ac_columns(), rows=points)
    transfer = {name: data[name + "_re"] + 1j * data[name + "_im"] for name in AC_VECTORS}
    return data["scale"], transfer


def fft_run(cor, folder):
    points = int(round(FFT_STOP / FFT_STEP)) + 1
    control = ["ac lin %d 0 %g" % (points, FFT_STOP),
               "let long_re = real(2*v(rlong))",
               "let long_im = imag(2*v(rlong))",
               "wrdata channel_fft.dat long_re long_im"]
    deck = spicerun.deck(cor, "channel fft, bare long trace between 50 Ohm ports",
                         LONG_VICTIM, control, levels=LEVELS)
    spicerun.run(deck, folder, "channel_fft")
    data = spicerun.read_wrdata(folder / "channel_fft.dat", ["long_re", "long_im"], rows=points)
    return data["scale"], data["long_re"] + 1j * data["long_im"]


def tran_run(cor, folder):
    body = TRAN_BODY.format(delay=PULSE_DELAY, edge=EDGE, flat=UI - EDGE)
    tran, write = spicerun.transient(TRAN_STEP, TRAN_STOP, ["bare", "v(rpulse)", "v(rstep)"],
                                     "channel_tran.dat", uic=False)
    control = [tran, "let bare = 2*v(rbare)", write]
    deck = spicerun.deck(cor, "channel pulse, bare trace against its ac response, p0/H0 through the pads",
                         body, control, levels=LEVELS)
    spicerun.run(deck, folder, "channel_tran")
    data = spicerun.read_wrdata(folder / "channel_tran.dat", ["bare", "pulse", "step"],
                                stop=TRAN_STOP)
    return data["scale"], data["bare"], data["pulse"], data["step"]


def main():
    cor = spicerun.corner()
    folder = cor["dir"]

    freq, transfer = ac_run(cor, folder)
    print("long_loss_db = %.4f" % measure.loss_db(freq, transfer["long"], NYQUIST))
    for name in ("fext1", "fext2"):
        print("fext_db = %.4f" % -measure.loss_db(freq, transfer[name], NYQUIST))
    print("short_loss_db = %.4f" % measure.loss_db(freq, transfer["short"], NYQUIST))
    print("long_loss_pads_db = %.4f" % measure.loss_db(freq, transfer["long_pads"], NYQUIST))

    fft_freq, fft_transfer = fft_run(cor, folder)
    time, bare, pulse, step = tran_run(cor, folder)
    ref_time, ref = measure.fft_pulse(fft_freq, fft_transfer, UI, EDGE, PULSE_DELAY)
    print("pulse_error_pct = %.3f" % measure.pulse_error_pct(time, bare, ref_time, ref))
    share = measure.main_cursor_share(time, pulse, time, step, UI, SETTLE)
    print("p0_over_h0 = %.4f" % share)
    print("cpu_s = %.1f" % spicerun.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (measure.BenchError, OSError) as err:
        print("channel bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
