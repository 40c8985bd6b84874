import math

from model.fit import KELVIN, SOURCE_KELVIN

FIT_START_HZ = 1.74e9
FIT_STOP_HZ = 3.14e9
FIT_POINTS = 29
TONE_HZ = 2.44e9
TONE_STEP_S = 8e-9
TONE_RAMP_S = 2e-9
TONE_EDGE_S = 0.2e-9
TONE_STEPS_DBM = (-40.0, -24.0, -20.0)
TWO_TONE_HZ = (2.440e9, 2.441e9)
TWO_TONE_DBM = -30.0
TWO_TONE_SETTLE_S = 20e-9
TWO_TONE_WINDOW_S = 1e-6
TRANSISTORS = "xlna rfin rfout en en vdd 0 0 lna"
TRANSISTORS_LOW = "xlna rfin rfout en gain vdd 0 0 lna"
MODEL = "nlna rfin rfout lna_model"
MODEL_LOW = "nlna rfin rfout lna_model_low"


def emf_peak(dbm, source_ohm=50.0):
    """Peak EMF of a source that makes dbm of available power."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def application(application, dut, source="vsrc src 0 dc 0 ac 1"):
    a = application
    # Lg is drawn with its series loss as the inductor subcircuit draws it, and named so that .noise reports its share.
    return f"""* application circuit
{source}
rsrc src pad {a.source_ohm:g} dtemp={SOURCE_KELVIN - KELVIN - a.temperature_c:.6g}
lg pad lgloss {a.l_g:.6g}
rlg lgloss sense {a.r_g:.6g}
vsense sense rfin 0
{dut}
rload rfout 0 {a.load_ohm:g} noisy=0
iout 0 rfout dc 0 ac 0
"""


def _transistor_head(title, header, netlist, top):
    return f"""{title}
.include {header}
.include {netlist}
.include {top}
.option sparse

* supply and enable
vdd vdd 0 {{vdd}}
ren en vdd 1k
"""


def _model_head(title, parameters, app):
    # the corner's temperature, which sets the noise of Lg's loss and, through dtemp, holds the source at 290 K
    return f"""{title}
.temp {app.temperature_c:g}
{parameters.model_card()}
"""


def _small_signal_control(two_port=False):
    # in low gain the reverse run also records the input side, which with the forward run gives the whole two-port
    reverse = "v(rfout) v(rfin) i(vsense)" if two_port else "v(rfout)"
    sweep = f"lin {FIT_POINTS} {FIT_START_HZ:.6g} {FIT_STOP_HZ:.6g}"
    # .noise runs first so that its spectra are plot noise1, and the reverse run drives 1 A into RFOUT with the EMF at zero
    return f""".control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsrc {sweep} 1
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum onoise_rsrc onoise_rlg
ac {sweep}
wrdata forward.dat v(rfin) i(vsense) v(rfout)
alter vsrc acmag=0
alter iout acmag=1
ac {sweep}
wrdata reverse.dat {reverse}
.endc
.end
"""


def transistor_small_signal(header, netlist, top, app):
    return (_transistor_head("* LNA model fit: transistors, small signal and noise", header, netlist, top)
            + "\n" + application(app, TRANSISTORS) + "\n" + _small_signal_control())


def model_small_signal(parameters, app):
    return (_model_head("* LNA model: small signal and noise", parameters, app)
            + "\n" + application(app, MODEL) + "\n" + _small_signal_control())


def transistor_low_gain(header, netlist, top, app):
    return (_transistor_head("* LNA model fit: transistors in low gain, small signal and noise", header, netlist, top)
            + "rgain gain 0 1k\n\n" + application(app, TRANSISTORS_LOW) + "\n" + _small_signal_control(two_port=True))


def model_low_gain(parameters, app):
    return (_model_head("* LNA model in low gain: small signal and noise", parameters, app)
            + "\n" + application(app, MODEL_LOW) + "\n" + _small_signal_control(two_port=True))


def _tone_source(app):
    # staircase of available power, the first step the small-signal reference
    points = ["0 0", f"{TONE_RAMP_S:.4g} 0"]
    start = TONE_RAMP_S
    for dbm in TONE_STEPS_DBM:
        level = emf_peak(dbm, app.source_ohm)
        points.append(f"{start + TONE_EDGE_S:.4g} {level:.6g}")
        start += TONE_STEP_S
        points.append(f"{start:.4g} {level:.6g}")
    source = (f"venvelope envelope 0 pwl({' '.join(points)})\n"
              f"btone src 0 v=v(envelope)*sin({2 * math.pi * TONE_HZ:.8g}*time)")
    return source, f"""
.control
tran 2p {start:.4g} 0 4p
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(envelope) v(rfout)
.endc
.end
"""


def transistor_tone(header, netlist, top, app):
    # KLU, which the .noise decks cannot use, solves the extracted core's transient about three times faster
    source, control = _tone_source(app)
    return (_transistor_head("* LNA model fit: transistors, stepped tone at 2.44 GHz", header, netlist, top)
            + ".option klu\n\n" + application(app, TRANSISTORS, source) + control)


def model_tone(parameters, app):
    source, control = _tone_source(app)
    return _model_head("* LNA model: stepped tone at 2.44 GHz", parameters, app) + "\n" + application(app, MODEL, source) + control


def model_two_tone(parameters, app, dbm=TWO_TONE_DBM):
    level = emf_peak(dbm, app.source_ohm)
    first, second = (2 * math.pi * f for f in TWO_TONE_HZ)
    stop = TWO_TONE_SETTLE_S + TWO_TONE_WINDOW_S
    # The tones rise over 5 ns so that the tanks start without a kick.
    source = (f"btone src 0 v={level:.6g}*min(time/5n,1)*(sin({first:.10g}*time)+sin({second:.10g}*time))")
    return (_model_head("* LNA model: two tones 1 MHz apart at 2.44 GHz", parameters, app)
            + "\n" + application(app, MODEL, source) + f"""
.control
tran 5p {stop:.6g} 0 10p
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat v(rfout)
.endc
.end
""")


def model_wide(parameters, app, start_hz=0.1e9, stop_hz=12.1e9, per_decade=200):
    return (_model_head("* LNA model: S-parameters, wide sweep", parameters, app) + f"""
vport1 pad 0 dc 0 ac 1 portnum 1 z0 {app.source_ohm:g}
lg pad lgloss {app.l_g:.6g}
rlg lgloss rfin {app.r_g:.6g}
{MODEL}
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 {app.load_ohm:g}

.control
sp dec {per_decade} {start_hz:.6g} {stop_hz:.6g}
let Rbase = {app.source_ohm:g}
wrs2p wide.s2p
.endc
.end
""")
