import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from collections import defaultdict

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

# The kit's PCell library writes and deletes fixed file names in the temporary folder as it loads, so two
# builds at once, as in the planted faults, delete each other's files. Each build takes a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="lna_core_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0),
}
CUTS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
        "via4": ("metal4", "metal5")}
CUT = 0.19
CUT_PITCH = 0.48
EDGE = 0.05


def sizes():
    text = open(os.path.join(os.path.dirname(__file__), "..", "circuits", "sizes.spice")).read()
    values = {}
    for name, value in re.findall(r"(\w+)=([0-9.eE+-]+[a-zA-Z]*)", text):
        number = re.match(r"[0-9.eE+-]+", value).group()
        scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}.get(value[len(number):], 1)
        values[name] = float(number) * scale
    return values


SIZES = sizes()


def mim_side(farad):
    return round(math.sqrt(farad / SIZES["mim_density"]) * 1e6, 2)


# Each block is a list placed left to right in one row group, 3 um apart. A
# substrate group has a vss tap rail under it and the nwell group a vdd one, and
# a terminal on the rail's net is strapped to it. Every other terminal rises on
# Metal3 to its net's Metal4 track in the channel above the row, and each MIM
# plate drops to its track on Metal5. A transistor's fingers are w / ng wide.
def mos(name, pcell, w, l, ng, d, g, s):
    return dict(kind="mos", name=name, pcell=pcell, w=w, l=l, ng=ng, d=d, g=g, s=s)


def dummy(pcell, w, l, ng=1):
    return dict(kind="dummy", pcell=pcell, w=w, l=l, ng=ng)


def ring(side):
    return dict(kind="ring", side=side)


def resistors(pcell, w, l, chains, pitch, order):
    return dict(kind="resistors", pcell=pcell, w=w, l=l, chains=chains, pitch=pitch, order=order)


m1_finger = SIZES["m1_w"] / SIZES["m1_ng"] * 1e6
m3_finger = SIZES["m3_w"] / SIZES["m3_ng"] * 1e6
unit = f"{m1_finger:g}u"

# the mirror units of 5 um at l 1 um share the gate vp in one row
MIRROR = [
    dummy("pmosHV", "5u", "1u"),
    mos("xpb", "pmosHV", "10u", "1u", 2, "vp", "vp", "vdd"),
    mos("xpa", "pmosHV", "10u", "1u", 2, "vc", "vp", "vdd"),
    mos("xst", "pmosHV", "5u", "1u", 1, "t", "vp", "vdd"),
    mos("xp5", "pmosHV", "5u", "1u", 1, "vb3", "vp", "vdd"),
    mos("xp4", "pmosHV", "100u", "1u", 20, "vb1", "vp", "vdd"),
    dummy("pmosHV", "5u", "1u"),
]

# The start detector of lna_control stands at the left end of the row, its pull-up and NMOS before the
# mirror's well and its PMOS after the mirror, so that it adds no length to the nets of the control block.
START_PMOS = [
    mos("xstartcopy", "pmosHV", "1u", "4u", 1, "startbias", "vp", "vdd"),
    mos("xstartedp", "pmosHV", "1u", "0.45u", 1, "started", "starting", "vdd"),
    mos("xsettleq", "pmosHV", "1u", "0.45u", 1, "settle", "started", "vdd"),
]
START_NMOS = [
    mos("xstartdiode", "nmosHV", "1u", "2u", 1, "startbias", "startbias", "vss"),
    mos("xstartv", "nmosHV", "8u", "1u", 1, "startm", "startbias", "vss"),
    mos("xstartn", "nmosHV", "2u", "1u", 1, "starting", "vp", "startm"),
    mos("xstartedn", "nmosHV", "0.5u", "0.45u", 1, "started", "starting", "vss"),
]

# the reference's starve pull and start-up, and the divider switches
BIAS_PMOS = [
    mos("xoff", "pmosHV", "1u", "0.45u", 1, "vp", "ens", "vdd"),
    mos("xstp", "pmosHV", "0.5u", "0.45u", 1, "t", "ens", "vdd"),
    mos("xsu", "pmosHV", "1u", "0.45u", 1, "vc", "t", "vdd"),
    mos("xgsw", "pmosHV", "4u", "0.45u", 1, "vgd", "enb", "vdd"),
    mos("xdsw", "pmosHV", "10u", "0.45u", 1, "vdiv", "enb", "vdd"),
    mos("xvb1up", "pmosHV", "0.5u", "20u", 1, "vb1", "ens", "vdd"),
]

# The control block's devices take the names and nets of lna_control, and those of a
# trigger the instance's name before their own. The feedback devices xp3 and xn3 list
# their supply terminal as the drain, so that its wide riser clears the gate pad at the
# left of the device.
def trigger_pmos(instance, out):
    pm, filtered = f"{instance}_pm", f"{instance}_filtered"
    return [mos(f"{instance}_xp1", "pmosHV", "1u", "2u", 1, pm, filtered, "vdd"),
            mos(f"{instance}_xp2", "pmosHV", "1u", "2u", 1, out, filtered, pm),
            mos(f"{instance}_xp3", "pmosHV", "0.5u", "8u", 1, "vss", out, pm)]


def trigger_nmos(instance, out):
    nm, filtered = f"{instance}_nm", f"{instance}_filtered"
    return [mos(f"{instance}_xn1", "nmosHV", "0.5u", "4u", 1, nm, filtered, "vss"),
            mos(f"{instance}_xn2", "nmosHV", "0.5u", "4u", 1, out, filtered, nm),
            mos(f"{instance}_xn3", "nmosHV", "0.5u", "16u", 1, "vdd", out, nm)]


CONTROL_PMOS = [
    *trigger_pmos("xen", "enout"),
    mos("xenap", "pmosHV", "1u", "0.45u", 1, "enbuf", "enout", "vdd"),
    mos("xenbp", "pmosHV", "4u", "0.45u", 1, "enb", "enbuf", "vdd"),
    mos("xensp", "pmosHV", "4u", "0.45u", 1, "ens", "enb", "vdd"),
    mos("xenb2p", "pmosHV", "1u", "0.45u", 1, "enb2", "ens", "vdd"),
    *trigger_pmos("xgain", "gainout"),
    mos("xgnap1", "pmosHV", "2u", "0.45u", 1, "gainm", "gainout", "vdd"),
    mos("xgnap2", "pmosHV", "2u", "0.45u", 1, "gainmm", "strong", "gainm"),
    mos("xgnap3", "pmosHV", "2u", "0.45u", 1, "gainbuf", "cmp", "gainmm"),
    mos("xstrongbrs", "pmosHV", "1u", "0.45u", 1, "strongbrs", "enb", "vdd"),
    mos("xsbp1", "pmosHV", "2u", "0.45u", 1, "strongm1", "gainout", "vdd"),
    mos("xsbp3", "pmosHV", "2u", "0.45u", 1, "strong", "strongb", "strongm1"),
    mos("xsnp1", "pmosHV", "2u", "0.45u", 1, "strongbm", "cmp", "vdd"),
    mos("xsnp2", "pmosHV", "2u", "0.45u", 1, "strongb", "strong", "strongbm"),
    mos("xsettlep", "pmosHV", "1u", "0.45u", 1, "settle", "ens", "vdd"),
    mos("xct", "pmosHV", "8u", "1u", 1, "ctail", "vp", "vdd"),
    dummy("pmosHV", "8u", "2u"),
    mos("xcpp", "pmosHV", "8u", "2u", 1, "cdiode", "peak", "ctail"),
    mos("xcpl", "pmosHV", "8u", "2u", 1, "cmp", "level", "ctail"),
    dummy("pmosHV", "8u", "2u"),
    mos("xstopp1", "pmosHV", "2u", "0.45u", 1, "stop", "enbuf", "vdd"),
    mos("xstopp2", "pmosHV", "2u", "0.45u", 1, "stop", "gainbuf", "vdd"),
    mos("xlowp1", "pmosHV", "4u", "0.45u", 1, "lowm", "enb", "vdd"),
    mos("xlowp3", "pmosHV", "4u", "0.45u", 1, "lowm", "hold_gate", "vdd"),
    mos("xlowp2", "pmosHV", "4u", "0.45u", 1, "low", "gainbuf", "lowm"),
    mos("xlowbp", "pmosHV", "1u", "0.45u", 1, "lowb", "low", "vdd"),
    mos("xholdp1", "pmosHV", "4u", "0.45u", 1, "holdm", "trip", "vdd"),
    mos("xholdp2", "pmosHV", "4u", "0.45u", 1, "hold_gate", "release", "holdm"),
    mos("xtripp", "pmosHV", "2u", "0.45u", 1, "trip", "tripped", "vdd"),
    mos("xtrippedp", "pmosHV", "1u", "0.45u", 1, "tripped", "tripout", "vdd"),
    *trigger_pmos("xtrip", "tripout"),
]

# The hold's trigger and gate stage stand at the inner ends of both lists, so that their nets stay short.
CONTROL_NMOS = [
    *trigger_nmos("xtrip", "tripout"),
    mos("xtrippedn", "nmosHV", "0.5u", "0.45u", 1, "tripped", "tripout", "vss"),
    mos("xtripn", "nmosHV", "1u", "0.45u", 1, "trip", "tripped", "vss"),
    mos("xrampn1", "nmosHV", "1u", "0.45u", 1, "ramp", "ens", "rampm"),
    mos("xrampn2", "nmosHV", "1u", "0.45u", 1, "rampm", "gainbuf", "vss"),
    mos("xreleasen", "nmosHV", "1u", "0.45u", 1, "release", "enb", "vss"),
    mos("xholdn1", "nmosHV", "2u", "0.45u", 1, "hold_gate", "trip", "vss"),
    mos("xholdn2", "nmosHV", "2u", "0.45u", 1, "hold_gate", "release", "vss"),
    *trigger_nmos("xen", "enout"),
    mos("xenan", "nmosHV", "0.5u", "0.45u", 1, "enbuf", "enout", "vss"),
    mos("xenbn", "nmosHV", "2u", "0.45u", 1, "enb", "enbuf", "vss"),
    mos("xensn", "nmosHV", "2u", "0.45u", 1, "ens", "enb", "vss"),
    mos("xenb2n", "nmosHV", "0.5u", "0.45u", 1, "enb2", "ens", "vss"),
    *trigger_nmos("xgain", "gainout"),
    mos("xgnan1", "nmosHV", "0.5u", "0.45u", 1, "gainbuf", "gainout", "vss"),
    mos("xgnan2", "nmosHV", "0.5u", "0.45u", 1, "gainbuf", "strong", "vss"),
    mos("xgnan3", "nmosHV", "2u", "0.45u", 1, "gainbuf", "cmp", "vss"),
    mos("xstrongrs", "nmosHV", "1u", "0.45u", 1, "strongrs", "ens", "vss"),
    mos("xsbn1", "nmosHV", "1u", "0.45u", 1, "strong", "gainout", "vss"),
    mos("xsbn3", "nmosHV", "2u", "0.45u", 1, "strong", "strongb", "vss"),
    mos("xsnn1", "nmosHV", "4u", "0.45u", 1, "strongb", "cmp", "vss"),
    mos("xsnn2", "nmosHV", "1u", "0.45u", 1, "strongb", "strong", "vss"),
    mos("xstrongclear", "nmosHV", "2u", "0.45u", 1, "strong", "settle", "strongclear"),
    mos("xstrongclear2", "nmosHV", "2u", "0.45u", 1, "strongclear", "enbuf", "vss"),
    mos("xcmpclear", "nmosHV", "1u", "0.45u", 1, "cmp", "settle", "vss"),
    mos("xcnd", "nmosHV", "3u", "6u", 1, "cdiode", "cdiode", "vss"),
    mos("xcnm", "nmosHV", "3u", "6u", 1, "cmp", "cdiode", "vss"),
    mos("xstopn1", "nmosHV", "2u", "0.45u", 1, "stop", "enbuf", "stopm"),
    mos("xstopn2", "nmosHV", "2u", "0.45u", 1, "stopm", "gainbuf", "vss"),
    mos("xlown1", "nmosHV", "1u", "0.45u", 1, "low", "enb", "lown"),
    mos("xlown3", "nmosHV", "1u", "0.45u", 1, "lown", "hold_gate", "vss"),
    mos("xlown2", "nmosHV", "1u", "0.45u", 1, "low", "gainbuf", "vss"),
    mos("xlowbn", "nmosHV", "0.5u", "0.45u", 1, "lowb", "low", "vss"),
]

# the starve pull and start-up of the reference, the pulls that the control block drives, and the divider diode
BIAS_NMOS = [
    mos("xvcoff", "nmosHV", "1u", "0.45u", 1, "vc", "enb2", "vss"),
    mos("xstn", "nmosHV", "0.5u", "20u", 1, "t", "ens", "vss"),
    mos("xvb1off", "nmosHV", "4u", "0.45u", 1, "vb1", "low", "vss"),
    mos("xvb3off", "nmosHV", "4u", "0.45u", 1, "vb3", "enb", "vss"),
    mos("xg2off", "nmosHV", "0.5u", "2u", 1, "g2", "enb", "vss"),
    mos("xmy", "nmos", "1u", "0.13u", 1, "y", "y", "vss"),
]

# the constant-gm pair from 3 um units at l 0.45 um, then its cascodes and switch
REFERENCE = [
    dummy("nmos", "3u", "0.45u"),
    mos("xma", "nmos", "3u", "0.45u", 1, "vn", "vn", "ns"),
    mos("xmb", "nmos", "24u", "0.45u", 8, "nb", "vn", "nr"),
    dummy("nmos", "3u", "0.45u"),
    mos("xca", "nmosHV", "2u", "0.45u", 1, "vc", "vc", "vn"),
    mos("xcb", "nmosHV", "2u", "0.45u", 1, "vp", "vc", "nb"),
    mos("xsw", "nmosHV", "10u", "0.45u", 1, "ns", "ens", "vss"),
]

# M4 beside M1 from the same unit fingers, inside the guard ring with M2, and the G1 hold at hand
INPUT = [
    mos("xhold", "nmosHV", "50u", "0.45u", 10, "g1", "hold_gate", "vb1"),
    ring("left"),
    dummy("nmos", unit, "0.13u"),
    mos("xm4", "nmos", "20u", "0.13u", 4, "d4", "vb1", "vss"),
    mos("xm1", "nmos", f"{SIZES['m1_w'] * 1e6:g}u", "0.13u", int(SIZES["m1_ng"]), "d1", "g1", "s1"),
    dummy("nmos", unit, "0.13u"),
    mos("xm2", "nmos", f"{SIZES['m2_w'] * 1e6:g}u", "0.13u", int(SIZES["m2_ng"]), "d2", "g2", "d1"),
    ring("right"),
    mos("xm2r", "nmos", "15u", "0.13u", 3, "vb1", "g2", "d4"),
    mos("xclamp", "nmos", "5u", "0.13u", 1, "vb1", "vb1", "d4"),
]

# the bypass switch beside the RFIN plate of Cin, its gate hold and feed at hand
BYPASS = [
    mos("xgoff", "nmosHV", "1u", "0.45u", 1, "gate", "lowb", "vss"),
    mos("xswitch", "nmosHV", "40u", "0.45u", 4, "rfin", "gate", "a"),
]

# M5 beside M3 at its current density, the G3 and X pulls at hand
REUSE = [
    mos("xg3off", "nmosHV", "2u", "0.45u", 1, "g3", "stop", "vss"),
    mos("xxoff", "nmosHV", "0.5u", "2u", 1, "x", "stop", "vss"),
    dummy("nmosHV", f"{m3_finger:g}u", "0.45u"),
    mos("xm5", "nmosHV", "0.8u", "0.45u", 1, "vb3", "vb3", "xs"),
    mos("xm3", "nmosHV", f"{SIZES['m3_w'] * 1e6:g}u", "0.45u", int(SIZES["m3_ng"]), "d3", "g3", "x"),
    dummy("nmosHV", f"{m3_finger:g}u", "0.45u"),
]

# Series segments of equal length, interleaved where two form a ratio. Each
# chain lists its segments in series order; the first chain takes its links on
# Metal2 at the heads, the second on Metal1 just beyond them.
R4_R5 = resistors("rppd", "1u", "12.35u", {
    "r4": ("vgd", "g2", 31),
    "r5": ("g2", "y", 8),
}, 2.0, "r4 r4 r5 r4 r4 r4 r4 r5 r4 r4 r4 r4 r5 r4 r4 r4 r4 r5 r4 r4 r4 r5 r4 r4 r4 r4 r5 r4 r4 r4 r4 r5 r4 r4 r4 r4 r5 r4 r4")
R1_R3 = resistors("rppd", "1u", "9.84u", {
    "r1": ("vdiv", "xs", 14),
    "r3": ("xs", "vss", 5),
}, 2.0, "r1 r1 r3 r1 r1 r1 r3 r1 r1 r1 r3 r1 r1 r1 r3 r1 r1 r3 r1")
RREF = resistors("rppd", "1u", "15.56u", {"rref": ("nr", "ns", 1)}, 2.0, "rref")
RB1 = resistors("rhigh", "0.5u", "9u", {"rb1": ("vb1", "g1", 1)}, 1.6, "rb1")
RB3 = resistors("rhigh", "0.5u", "19.19u", {"rb3": ("vb3", "g3", 9)}, 1.6, " ".join(["rb3"] * 9))
RDAMP = resistors("rppd", "23u", "0.5u", {"rdamp": ("damp", "vss", 1)}, 25.0, "rdamp")
RGATE = resistors("rhigh", "0.5u", "20u", {"rg": ("low", "gate", 1)}, 1.6, "rg")
RBYPASS = resistors("rhigh", "0.5u", "20u", {"rbp": ("a", "x", 1)}, 1.6, "rbp")
RD = resistors("rppd", "2u", f"{(SIZES['r_d'] - 35) * 2.012 / 260:.2f}u", {"rd": ("d2", "x", 1)}, 3.0, "rd")
# the input rc of each trigger and the release delay, between the control block's PMOS and NMOS
FILTERS = resistors("rhigh", "0.5u", "20u", {
    "en_xfilter": ("en", "xen_filtered", 1),
    "gain_xfilter": ("gain", "xgain_filtered", 1),
    "trip_xfilter": ("ramp", "xtrip_filtered", 1),
    "release": ("ens", "release", 1),
}, 1.6, "en_xfilter gain_xfilter trip_xfilter release")
RAMP = resistors("rppd", "0.5u", "18u", {"ramp": ("stop", "ramp", 16)}, 1.6, " ".join(["ramp"] * 16))

# the rhigh that hold the latch clear at power-up
LATCH = resistors("rhigh", "0.5u", "14.95u", {"strongr": ("strong", "strongrs", 2), "strongbr": ("strongbrs", "strongb", 2)}, 1.6,
                  "strongr strongr strongbr strongbr")

# the rhigh through which settle falls after power-up and after each en rise
SETTLE = resistors("rhigh", "0.5u", "18.7u", {"settle": ("settle", "enb", 8)}, 1.6, " ".join(["settle"] * 8))

# the 1 Mohm pull-up of the start detector
STARTR = resistors("rhigh", "0.5u", "18.7u", {"startr": ("vdd", "starting", 16)}, 1.6, " ".join(["startr"] * 16))

# The detector's divider and gate feed stand beside RD, the gate feed last, so that the gate node
# stays a few um long between it, the follower and the coupling MIM below the row.
DIVIDER_A = resistors("rhigh", "0.5u", "18.6u", {"ra": ("top", "t2", 3)}, 1.6, "ra ra ra")
DIVIDER_D = resistors("rhigh", "1u", "12.9u", {"detect_xrd": ("t2", "t1", 1)}, 1.6, "detect_xrd")
DIVIDER_C = resistors("rhigh", "0.5u", "18.32u", {"rc": ("t1", "vss", 5)}, 1.6, " ".join(["rc"] * 5))
GATE_FEED = resistors("rhigh", "0.5u", "19.93u", {"rb": ("t1", "xdetect_gate", 3)}, 1.6, "rb rb rb")

# the followers and their sinks, each pair between dummies
DETECTOR = [
    dummy("nmosHV", "4u", "1u"),
    mos("xmf", "nmosHV", "4u", "1u", 1, "vdd", "xdetect_gate", "peak"),
    mos("xmr", "nmosHV", "4u", "1u", 1, "vdd", "t2", "level"),
    dummy("nmosHV", "4u", "1u"),
    dummy("nmosHV", "4u", "4u"),
    mos("xsf", "nmosHV", "4u", "4u", 1, "peak", "nbias", "vss"),
    mos("xsr", "nmosHV", "4u", "4u", 1, "level", "nbias", "vss"),
    mos("xnsink", "nmosHV", "4u", "4u", 1, "nbias", "nbias", "vss"),
    dummy("nmosHV", "4u", "4u"),
]

# the divider switch and the sink bias
DETECTOR_PMOS = [
    mos("xtsw", "pmosHV", "1u", "0.45u", 1, "top", "enb", "vdd"),
    mos("xpsink", "pmosHV", "1u", "4u", 1, "nbias", "vp", "vdd"),
]

ROW = [
    ("poly", [STARTR]),
    ("substrate", START_NMOS),
    ("nwell", MIRROR + START_PMOS + BIAS_PMOS + CONTROL_PMOS),
    ("poly", [LATCH, SETTLE, FILTERS, RAMP]),
    ("substrate", CONTROL_NMOS + BIAS_NMOS + REFERENCE),
    ("poly", [RDAMP, RREF, R1_R3, R4_R5]),
    ("poly", [RGATE]),
    ("substrate", BYPASS),
    ("poly", [RB1]),
    ("substrate", INPUT),
    ("poly", [RB3, RBYPASS]),
    ("substrate", REUSE),
    ("poly", [RD, DIVIDER_A, DIVIDER_D, DIVIDER_C, GATE_FEED]),
    ("substrate", DETECTOR),
    ("nwell", DETECTOR_PMOS),
]

# MIM units: (name, top plate, bottom plate, side in um, device to sit over);
# the top row sits above the channel, the bottom row below the transistors
CAPS_TOP = [
    ("xcdamp1", "vdd", "damp", 72.0, "xst"),
    ("xcdamp2", "vdd", "damp", 72.0, "xst"),
    ("xcdamp3", "vdd", "damp", 72.0, "xst"),
    ("xcstrong", "strong", "vss", 4.0, "xsbp3"),
    ("xcstrongb", "strongb", "vdd", 4.0, "xsnp2"),
    ("xcin", "g1", "rfin", mim_side(SIZES["c_in"]), "xrb1"),
    ("xcex", "g1", "s1", mim_side(SIZES["c_ex"]), "xm2"),
    ("xc1", "g3", "d2", mim_side(SIZES["c_1"]), "xm3"),
    ("xcg3", "g3", "x", mim_side(SIZES["c_g3"]), "xm3"),
    ("xcbp", "d3", "a", 28.0, "xm3"),
    ("xca", "d3", "rfout", mim_side(SIZES["c_a"]), "xm3"),
    ("xcb", "rfout", "vss", mim_side(SIZES["c_b"]), "xm3"),
]
CAPS_BOTTOM = [
    ("xcvb3", "vb3", "vss", 36.0, "xp5"),
    ("xcvb1", "vb1", "vss", 52.0, "xp4"),

    ("xen_xfilter_cap", "xen_filtered", "vss", 8.0, "xen_xfilter"),
    ("xgain_xfilter_cap", "xgain_filtered", "vss", 8.0, "xgain_xfilter"),
    ("xtrip_xfilter_cap", "xtrip_filtered", "vss", 8.0, "xtrip_xfilter"),
    ("xrelease_cap", "release", "vss", 20.0, "xrelease"),
    ("xsettle_cap", "settle", "vdd", 26.0, "xsettle"),
    ("xramp_cap", "ramp", "vss", 30.0, "xramp"),

    # plain supply decoupling under the control block; its damped units sit above the channel at the left
    ("xcvdd1", "vdd", "vss", 58.0, "xen_xn1"),
    ("xcvdd2", "vdd", "vss", 58.0, "xen_xn1"),

    ("xcnb", "nb", "vss", 14.0, "xmb"),
    ("xcvb2", "g2", "vss", 37.0, "xr4"),
    ("xc2a", "x", "vss", mim_side(SIZES["c_2"] / 2), "xm2"),
    ("xc2b", "x", "vss", mim_side(SIZES["c_2"] / 2), "xm3"),
    ("xcc", "xdetect_gate", "d2", 5.8, "xrb"),
    ("xcpeak", "peak", "vss", 8.0, "xmf"),
    ("xclevel", "level", "vss", 12.0, "xsr"),
]

# The coupling MIM of the detector drops both plates on 0.6 um of Metal5, since every fF on its gate
# plate lowers the share of the D2 swing at the follower and loads D2 through the MIM.
NARROW = {"xcc": 0.6}

# Channel tracks from the bottom up: (nets, width). Nets that stay apart along
# the row share a level, the enable and reference nets at the left under the RF
# nets at the right, which keeps the channel and every RF riser and drop short.
# The detector's gate node takes the lowest level, nearest its MIM below the row,
# and the hold nodes peak and level run to the comparator between supply tracks.
TRACKS = [
    ("xdetect_gate strongclear", 0.5), ("vss", 3.0), ("level", 0.5), ("vdd", 3.0), ("peak", 0.5), ("damp", 1.0),
    ("vp", 0.5), ("vc", 0.5), ("vn strong t1", 0.5), ("trip nb gainm strongbm t2", 0.5),
    ("release ns strongm1 ctail top", 0.5), ("tripout nr nbias", 0.5), ("enb", 0.5), ("vgd", 0.5),
    ("vdiv", 0.5), ("y strongb", 0.5),
    ("t xs", 0.5), ("vb3", 0.5), ("vb1", 0.5),
    ("xen_filtered rfin", 0.5), ("d4 cmp", 0.5), ("g2 strongbrs", 0.5), ("en g1", 0.5), ("xen_pm s1 cdiode", 1.0),
    ("xen_nm d1", 1.0),
    ("enout x", 1.5), ("enbuf g3", 0.5), ("ens d2", 1.0), ("enb2 d3", 1.0), ("hold_gate rfout", 1.0), ("gain", 0.5),
    ("xgain_pm xtrip_pm holdm", 0.5), ("gainout", 0.5), ("xgain_nm lown rampm xtrip_nm", 0.5), ("lowb", 0.5),
    ("gainbuf started", 0.5), ("gainmm starting", 0.5), ("stop startbias", 0.5),
    ("stopm strongrs", 0.5), ("lowm startm", 0.5), ("low", 0.5), ("gate settle", 0.5), ("xgain_filtered a", 0.5),
    ("xtrip_filtered", 0.5), ("tripped", 0.5), ("ramp", 0.5),
]
PORTS = ["rfin", "rfout", "en", "gain", "vdd", "vss", "s1", "d2", "x", "d3"]
WIDE = {"vss": 1.0, "vdd": 1.0, "s1": 0.8, "d1": 0.8, "d2": 0.8, "x": 0.8, "d3": 0.8}
RAIL_NET = {"substrate": "vss", "nwell": "vdd"}


class Core:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.risers = defaultdict(list)
        self.drops = defaultdict(list)
        self.where = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def shapes(self, cell, layer, x, y):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        boxes = [p.bbox().to_dtype(self.layout.dbu).moved(x, y) for p in region.each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def vias(self, cut, x1, y1, x2, y2):
        """Fill a box with cuts of one kind, with both metals around them."""
        size = {"topvia1": 0.42}.get(cut, CUT)
        pitch = {"topvia1": 0.84}.get(cut, CUT_PITCH)
        edge = {"topvia1": 0.42}.get(cut, EDGE)
        nx = max(1, int((x2 - x1 - 2 * edge - size) / pitch) + 1)
        ny = max(1, int((y2 - y1 - 2 * edge - size) / pitch) + 1)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        for i in range(nx):
            for j in range(ny):
                vx = cx + (i - (nx - 1) / 2) * pitch
                vy = cy + (j - (ny - 1) / 2) * pitch
                self.box(cut, vx - size / 2, vy - size / 2, vx + size / 2, vy + size / 2)
        if cut in CUTS:
            for metal in CUTS[cut]:
                half_x = max((x2 - x1) / 2, (nx - 1) * pitch / 2 + size / 2 + EDGE)
                half_y = max((y2 - y1) / 2, (ny - 1) * pitch / 2 + size / 2 + EDGE)
                self.box(metal, cx - half_x, cy - half_y, cx + half_x, cy + half_y)

    def riser(self, net, x, y, width=None):
        """Metal3 from a Metal2 landing at (x, y) up to the net's track."""
        width = width or WIDE.get(net, 0.3)
        half = max(width, 0.4) / 2
        self.vias("via2", x - half, y - 0.2, x + half, y + 0.2)
        self.risers[net].append((x, y, width))

    def drop(self, net, x, y, width):
        """Metal5 from a plate edge at (x, y) to the net's track."""
        self.drops[net].append((x, y, width))


def draw_mos(core, item, x0, rail_y, rail_net):
    params = {"w": item["w"], "l": item["l"], "ng": item["ng"]}
    cell = core.place(item["pcell"], params, x0, 0)
    active = core.shapes(cell, "activ", x0, 0)[0]
    strips = [b for b in core.shapes(cell, "metal1", x0, 0) if b.bottom >= -1e-6 and b.top <= active.top + 1e-6]
    gates = core.shapes(cell, "poly", x0, 0)
    top = active.top
    right = active.right
    dummy = item["kind"] == "dummy"
    nets = dict(d=rail_net, g=rail_net, s=rail_net) if dummy else item

    # gate bar with a contact above each finger and a pad on the left
    centres = [(g.left + g.right) / 2 for g in gates] + [x0 - 0.72]
    core.box("poly", x0 - 1.0, top + 0.18, max(gates[-1].right, max(centres) + 0.15), top + 0.48)
    for c in centres:
        core.box("cont", c - 0.08, top + 0.25, c + 0.08, top + 0.41)
    core.box("metal1", x0 - 0.9, top + 0.2, max(centres) + 0.13, top + 0.46)

    # source and drain strips on Metal2
    source_bus = (-0.9, -0.5)
    drain_bus = (top + 0.7, top + 1.1)
    sources, drains = strips[0::2], strips[1::2]
    # Source Metal2 covers the lower 60% of a finger and drain Metal2 the
    # upper 60%, which keeps the two from running side by side over it.
    for index, strip in enumerate(strips):
        c = (strip.left + strip.right) / 2
        core.box("metal1", c - 0.105, strip.bottom, c + 0.105, strip.top)
        is_source = index % 2 == 0
        net = nets["s"] if is_source else nets["d"]
        if strip.height() < 2.0:
            low, high = strip.bottom, strip.top
        elif is_source:
            low, high = strip.bottom, strip.bottom + 0.6 * strip.height()
        else:
            low, high = strip.top - 0.6 * strip.height(), strip.top
        n = max(1, int((high - low - 0.3) / CUT_PITCH) + 1)
        for j in range(n):
            vy = (low + high) / 2 + (j - (n - 1) / 2) * CUT_PITCH
            core.box("via1", c - CUT / 2, vy - CUT / 2, c + CUT / 2, vy + CUT / 2)
        if net == rail_net:
            core.box("metal2", c - 0.105, rail_y, c + 0.105, high)
        elif is_source:
            core.box("metal2", c - 0.105, source_bus[0], c + 0.105, high)
        else:
            core.box("metal2", c - 0.105, low, c + 0.105, drain_bus[1])

    if dummy:
        core.box("metal1", x0 - 0.85, rail_y, x0 - 0.59, top + 0.46)
        return right
    core.where[item["name"]] = (x0, right)

    # gate pad up to the channel
    if nets["g"] == rail_net:
        core.box("metal1", x0 - 0.85, rail_y, x0 - 0.59, top + 0.46)
    else:
        core.vias("via1", x0 - 0.92, top + 0.13, x0 - 0.52, top + 0.53)
        core.riser(nets["g"], x0 - 0.72, top + 0.33, 0.3)

    # source bus, risen at the first strip
    if nets["s"] != rail_net:
        c0 = (sources[0].left + sources[0].right) / 2
        width = WIDE.get(nets["s"], 0.3)
        last = (sources[-1].left + sources[-1].right) / 2
        core.box("metal2", c0 - max(width, 0.4) / 2, source_bus[0], last + 0.105, source_bus[1])
        core.riser(nets["s"], c0, (source_bus[0] + source_bus[1]) / 2, width)

    # drain bus, risen past the right end
    if nets["d"] != rail_net:
        width = WIDE.get(nets["d"], 0.3)
        c = right + 0.5 + max(width, 0.4) / 2
        first = (drains[0].left + drains[0].right) / 2
        core.box("metal2", first - 0.105, drain_bus[0], c + max(width, 0.4) / 2, drain_bus[1])
        core.riser(nets["d"], c, (drain_bus[0] + drain_bus[1]) / 2, width)
        right = c + max(width, 0.4) / 2
    return right


def draw_resistors(core, item, x0):
    """Segments side by side, linked in series at alternate ends."""
    order = item["order"].split()
    slots = defaultdict(list)
    for index, name in enumerate(order):
        slots[name].append(index)
    heads = {}
    for index, name in enumerate(order):
        cell = core.place(item["pcell"], {"w": item["w"], "l": item["l"], "b": 0}, x0 + index * item["pitch"], 0)
        pins = core.shapes(cell, "metal1", x0 + index * item["pitch"], 0)
        heads[index] = (pins[0], pins[-1])
    for level, (name, (start, end, count)) in enumerate(item["chains"].items()):
        indices = slots[name]
        if len(indices) != count:
            raise SystemExit(f"{name}: {len(indices)} segments placed, {count} listed")
        offset = 0 if level == 0 else 0.8
        ends = []
        for k, index in enumerate(indices):
            bottom, top = heads[index]
            # the chain enters segment k at the bottom when k is even
            for side, pin in (("bottom", bottom), ("top", top)):
                linked_up = (side == "top") == (k % 2 == 0)
                partner = k + 1 if linked_up else k - 1
                sign = -1 if side == "bottom" else 1
                y_pin = (pin.bottom + pin.top) / 2
                y = y_pin + sign * offset
                c = (pin.left + pin.right) / 2
                if level and offset:
                    core.box("metal1", pin.left, y_pin, pin.right, y + sign * 0.15)
                if 0 <= partner < count:
                    if partner > k:
                        other = heads[indices[partner]][0 if side == "bottom" else 1]
                        oc = (other.left + other.right) / 2
                        if level == 0:
                            core.vias("via1", c - 0.2, y - 0.15, c + 0.2, y + 0.15)
                            core.vias("via1", oc - 0.2, y - 0.15, oc + 0.2, y + 0.15)
                            core.box("metal2", c, y - 0.15, oc, y + 0.15)
                        else:
                            core.box("metal1", c, y - 0.15, oc, y + 0.15)
                else:
                    ends.append((side, pin, y))
        xs = [heads[i][0].left for i in indices] + [heads[i][0].right for i in indices]
        core.where["x" + name] = (min(xs), max(xs))
        if len(ends) != 2:
            raise SystemExit(f"{name}: chain has {len(ends)} free ends")
        for net, (side, pin, y) in zip((start, end), sorted(ends, key=lambda e: (e[1].left, e[0]))):
            if side == "bottom":
                x = (pin.left + pin.right) / 2
                core.vias("via1", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
                core.riser(net, x, y, 0.25)
            else:
                x = pin.right + 0.4
                core.box("metal1", pin.left, y - 0.15, x + 0.2, y + 0.15)
                core.vias("via1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                core.riser(net, x, y, 0.25)
    return x0 + (len(order) - 1) * item["pitch"] + float(item["w"][:-1])


def draw_ring(core, left, right, bottom, top):
    """A substrate ring of abutted tap bars, bridged on Metal1 at the corners."""
    height = f"{top - bottom:.2f}u"
    core.place("ptap1", {"w": "0.78u", "l": height}, left, bottom)
    core.place("ptap1", {"w": "0.78u", "l": height}, right, bottom)
    core.place("ptap1", {"w": f"{right + 0.78 - left:.2f}u", "l": "0.78u"}, left, top)
    for x in (left, right):
        core.box("metal1", x + 0.14, bottom - 0.5, x + 0.64, bottom + 0.5)
        core.box("metal1", x + 0.14, top - 0.5, x + 0.64, top + 0.5)


def draw_row(core):
    rail = (-2.4, -1.6)
    x = 0.0
    heights = []
    for kind, items in ROW:
        start = x
        rail_net = RAIL_NET.get(kind)
        x += 3.0
        tops = []
        for item in items:
            if item["kind"] == "ring" and item["side"] == "left":
                ring_left = x - 1.5
                ring_from = len(tops)
                x += 1.0
            elif item["kind"] == "ring":
                ring_top = max(tops[ring_from:]) + 1.5
                draw_ring(core, ring_left, x - 1.5, rail[1] - 0.02, ring_top)
                x += 1.0
            elif item["kind"] == "resistors":
                x = draw_resistors(core, item, x) + 3.0
                tops.append(float(item["l"][:-1]) + 1.5)
            else:
                x = draw_mos(core, item, x, rail[0], rail_net) + 3.0
                tops.append(float(item["w"][:-1]) / item["ng"] + 1.1)
        end = x - 1.0
        if kind == "substrate":
            core.place("ptap1", {"w": f"{end - start:.2f}u", "l": "0.78u"}, start, rail[0])
        elif kind == "nwell":
            core.place("ntap1", {"w": f"{end - start:.2f}u", "l": "1u"}, start, rail[0] - 0.1)
            core.box("nwell", start - 1.0, rail[0] - 1.2, end + 1.0, max(tops) + 1.0)
        if rail_net:
            core.box("metal2", start, rail[0], end, rail[1])
            core.vias("via1", start + 0.3, rail[0], end - 0.3, rail[1])
            core.riser(rail_net, start + 1.0, (rail[0] + rail[1]) / 2, 1.0)
        heights += tops
        x += 1.0
    return x, max(heights)


def draw_caps(core, caps, y_edge, up):
    """A row of MIM units over their devices, with the plates brought out toward the channel."""
    x = -math.inf
    for name, plus, minus, side, anchor in caps:
        left, right = core.where[anchor]
        x = max(x, (left + right) / 2 - side / 2)
        sign = 1 if up else -1
        y0 = y_edge + 6.0 if up else y_edge - 6.0 - side
        core.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y0)
        edge = y0 if up else y0 + side
        plate = edge - sign * 0.6
        pad_near = plate - sign * 1.5
        pad_far = pad_near - sign * 2.6
        core.box("topmetal1", x + side - 3.2, edge + sign * 1.0, x + side - 0.6, pad_far)
        core.box("metal5", x + side - 3.2, pad_near, x + side - 0.6, pad_far)
        core.vias("topvia1", x + side - 3.2, min(pad_near, pad_far), x + side - 0.6, max(pad_near, pad_far))
        core.drop(plus, x + side - 1.9, pad_far, NARROW.get(name, 2.0))
        width = NARROW.get(name, min(2.0, side - 3.8))
        core.drop(minus, x - 0.6 + width / 2, plate, width)
        x += side + 6.0


def draw_channel(core, y0):
    y = y0
    track_y = {}
    for nets, width in TRACKS:
        for net in nets.split():
            track_y[net] = (y, y + width)
        y += width + 0.6
    for net in set(core.risers) | set(core.drops):
        if net not in track_y:
            raise SystemExit(f"net {net} has no track")

    # nets that share a level must keep 2 um apart along it
    for nets, _ in TRACKS:
        extents = []
        for net in nets.split():
            points = [p[0] for p in core.risers[net] + core.drops[net]]
            if points:
                extents.append((min(points) - 1.0, max(points) + 1.0, net))
        extents.sort()
        for a, b in zip(extents, extents[1:]):
            if b[0] < a[1] + 2.0:
                raise SystemExit(f"track of {a[2]} meets {b[2]} at x {b[0]:.2f}")

    for layer, runs in (("metal3", core.risers), ("metal5", core.drops)):
        spans = []
        for net, items in runs.items():
            for x, y_from, width in items:
                low, high = track_y[net]
                spans.append((net, x - width / 2, x + width / 2, min(y_from, low), max(y_from, high)))
        clearance = 0.3 if layer == "metal3" else 1.0
        for i, a in enumerate(spans):
            for b in spans[i + 1:]:
                if a[0] != b[0] and a[1] < b[2] + clearance and b[1] < a[2] + clearance and a[3] < b[4] and b[3] < a[4]:
                    raise SystemExit(f"{layer} of {a[0]} at x {a[1]:.2f} meets {b[0]} at x {b[1]:.2f}")

    for net, (low, high) in track_y.items():
        points = [p[0] for p in core.risers[net] + core.drops[net]]
        if not points:
            continue
        core.box("metal4", min(points) - 1.0, low, max(points) + 1.0, high)
        for x, y_from, width in core.risers[net]:
            core.box("metal3", x - width / 2, y_from, x + width / 2, high)
            core.vias("via3", x - max(width, 0.4) / 2, low, x + max(width, 0.4) / 2, high)
        for x, y_from, width in core.drops[net]:
            core.box("metal5", x - width / 2, min(y_from, low), x + width / 2, max(y_from, high))
            core.vias("via4", x - width / 2, low, x + width / 2, high)
        if net in PORTS:
            x = min(points) - 0.5
            core.box("metal4", x - 0.3, low, x + 0.3, high)
            index = core.layout.layer(50, 2)
            core.top.shapes(index).insert(db.DBox(x - 0.3, low, x + 0.3, high))
            text = core.layout.layer(50, 25)
            core.top.shapes(text).insert(db.DText(net, db.DTrans(x, (low + high) / 2)))
    return y


def build(path):
    core = Core("lna_core")
    width, row_top = draw_row(core)
    channel = row_top + 2.0
    draw_caps(core, CAPS_BOTTOM, -3.0, False)
    height = sum(width + 0.6 for _, width in TRACKS)
    draw_caps(core, CAPS_TOP, channel + height, True)
    draw_channel(core, channel)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    core.layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
