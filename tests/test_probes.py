import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import MeasureError, probes, wave

ROOT = Path(__file__).resolve().parents[1]
RATED_BENCHES = ["op", "enable", "collapse", "off_input", "off_edges", "ramp", "strong", "gain_edges", "detector"]

# Two blocks deep, with a core port, a core net, a block net and a net of the inner block on the devices.
CORE = """\
.subckt lna_core rfin vdd vss s1 d2 x
{first}
{second}
.ends lna_core
"""
LV_CORE = "xlv1 d2 s1 x vss sg13_lv_nmos w=1u l=0.13u"
OUTER_INSTANCE = "xa rfin vdd vss lna_outer"
OUTER = """\
.subckt lna_outer in vdd vss
vinner inner 0 pwl(0 0.3 1 0.3 2 1.5)
vmid mid 0 pwl(0 2.0 1 2.9 2 0.5)
xb in inner vdd vss lna_inner
xhv1 in inner mid vss sg13_hv_nmos w=1u l=0.45u
.ends lna_outer

.subckt lna_inner p q vdd vss
vdeep deep 0 pwl(0 -0.2 1 -0.1 2 -0.4)
xlv2 p q deep vss sg13_lv_nmos w=1u l=0.13u
xhv2 deep q p vdd sg13_hv_pmos w=1u l=0.45u
.ends lna_inner
"""
MODELS = "\n".join(f".subckt {model} d g s b w=1u l=1u\nrd d g 1g\nrs s b 1g\n.ends {model}"
                   for model in probes.LV_MODELS + probes.HV_MODELS)
DECK = """\
probe list of two small blocks
{models}
.include circuits/core.spice
.include circuits/outer.spice
xcore rfin vdd 0 s1 d2 x lna_core
vrfin rfin 0 0.1
vvdd vdd 0 5
vs1 s1 0 0.2
vd2 d2 0 pwl(0 1.0 1 0.6 2 0.6)
vx x 0 0.4
.control
tran 10m 2
.include probes.inc
set wr_singlescale
set wr_vecnames
wrdata rated.dat $rated
.endc
.end
"""


def small_circuits(folder, core_first=True):
    circuits = folder / "circuits"
    circuits.mkdir()
    first, second = (LV_CORE, OUTER_INSTANCE) if core_first else (OUTER_INSTANCE, LV_CORE)
    (circuits / "core.spice").write_text(CORE.format(first=first, second=second))
    (circuits / "outer.spice").write_text(OUTER)
    return circuits


def test_the_committed_list_is_what_the_circuits_give():
    assert probes.PROBES.read_text() == probes.text(), f"run {probes.COMMAND} again"


def test_the_committed_save_list_is_what_the_circuits_give():
    assert probes.SAVED.read_text() == probes.saved_text(), f"run {probes.COMMAND} again"


def test_the_save_list_holds_every_node_that_the_probe_list_reads():
    saved = set(re.findall(r"v\([^()]+\)", probes.saved_text()))
    read = set(re.findall(r"v\([^()]+\)", probes.text()))
    assert saved == read
    assert "v(xcore.xinput.d1)" in saved and "v(d2)" in saved


def test_the_list_names_every_transistor_of_the_blocks():
    listed = probes.listed_devices()
    names = {device.name for device in listed}
    assert {"xinput.xm1", "xinput.xm2", "xreuse.xm3", "xbias.xma", "xbias.xmy", "xcontrol.xholdp2",
            "xbypass.xswitch", "xbypass.xgoff"} <= names

    # each block is instanced once in the core, and the Schmitt trigger for EN, for GAIN and for the hold
    text = "\n".join(path.read_text() for path in (ROOT / "circuits").glob("lna*.spice"))
    transistors = len(re.findall(r"(?m)^x\S+( \S+){4} sg13_[lh]v_[np]mos\b", text))
    trigger = [device for device in listed if device.name.startswith("xcontrol.xen.")]
    assert len(trigger) == 6
    for instance in ("xgain", "xtrip"):
        assert {f"xcontrol.{instance}." + device.name.split(".")[-1] for device in trigger} <= names
    assert len(names) == len(listed) == transistors + 2 * len(trigger)
    assert next(device for device in listed if device.name == "xbias.xm2r") == probes.Device(
        "xbias.xm2r", "sg13_lv_nmos", ("xbias.vb1", "g2", "xbias.d4", "vss"))


@pytest.mark.parametrize("bench", RATED_BENCHES)
def test_each_rated_bench_includes_the_list_after_its_transient_and_writes_it(bench):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    include = lines.index(".include probes.inc")
    control, end = lines.index(".control"), lines.index(".endc")
    assert control < include < end
    assert any(line.startswith("tran ") for line in lines[control:include])
    written = [line for line in lines[include:end] if line.startswith("wrdata ")]
    assert written and written[0].split()[-1] == "$rated"
    assert not [line for line in lines if re.match(r"let [lh]v_", line)]

    # the list reaches the core ports by name, with vss on ground
    ports = probes.circuit_devices()[1]
    core = " ".join("0" if port == "vss" else port for port in ports)
    assert f"xcore {core} lna_core" in lines


def test_devices_at_any_depth_and_their_vectors(tmp_path):
    circuits = small_circuits(tmp_path)
    found, ports = probes.circuit_devices(circuits)
    assert ports == ["rfin", "vdd", "vss", "s1", "d2", "x"]
    assert found == [
        probes.Device("xlv1", "sg13_lv_nmos", ("d2", "s1", "x", "vss")),
        probes.Device("xa.xb.xlv2", "sg13_lv_nmos", ("rfin", "xa.inner", "xa.xb.deep", "vss")),
        probes.Device("xa.xb.xhv2", "sg13_hv_pmos", ("xa.xb.deep", "xa.inner", "rfin", "vdd")),
        probes.Device("xa.xhv1", "sg13_hv_nmos", ("rfin", "xa.inner", "xa.mid", "vss"))]
    text = probes.text(circuits)
    first = text.splitlines()[0]
    assert first == f"* generated by {probes.COMMAND} from circuits/*.spice; do not edit by hand, run it again"
    assert "v(xcore.xa.xb.deep)" in text and "v(xcore.xa.inner)" in text and "v(rfin)" in text
    assert "v(xcore.rfin)" not in text and "v(vss)" not in text


@pytest.mark.parametrize("core_first, saved", [(True, False), (False, False), (True, True)])
def test_known_answers_from_ngspice(tmp_path, core_first, saved):
    circuits = small_circuits(tmp_path, core_first)
    (tmp_path / "probes.inc").write_text(probes.text(circuits))
    (tmp_path / "saved.inc").write_text(probes.saved_text(circuits))
    deck = DECK.format(models=MODELS)
    if saved:
        deck = deck.replace("tran 10m 2", ".include saved.inc\ntran 10m 2")
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr

    table = wave.read_table(tmp_path / "rated.dat")
    assert list(table) == ["time", *probes.COLUMNS]
    rows = [int(abs(table["time"] - time).argmin()) for time in (0, 1, 2)]
    assert table["time"][rows] == pytest.approx([0, 1, 2], abs=1e-12)

    # xlv1 is widest up to 1 s and xlv2 at 2 s, where the gate of xlv2 has risen to 1.5 V over its source at
    # -0.4 V; the bulk on ground widens xlv1 from 0.8 to 1.0 V. xhv1 is widest up to 1 s and xhv2 at 2 s, and
    # the bulk of xhv2 at 5 V counts for nothing.
    assert table["lv_widest_v"][rows] == pytest.approx([1.0, 0.6, 1.9], abs=1e-9)
    assert table["lv_lowest_v"][rows] == pytest.approx([-0.2, -0.1, -0.4], abs=1e-9)
    assert table["hv_widest_v"][rows] == pytest.approx([1.9, 2.8, 1.9], abs=1e-9)


def flat_netlist(path, listed, drop=(), extra=()):
    """An extracted netlist: every finger its own device, nets joined with _, and some drains and sources swapped."""
    lines = [".subckt lna_core rfin rfout en gain vdd vss s1 d2 x d3"]
    for number, device in enumerate(listed):
        if device.name in drop:
            continue
        drain, gate, source, bulk = (net.replace(".", "_") for net in device.nets)
        if number % 2:
            drain, source = source, drain
        for finger in range(2):
            lines.append(f"X{2 * number + finger} {drain} {gate} {source} {bulk} {device.model} w=1u l=0.13u")
    lines += ["X900 vss vss vss vss sg13_lv_nmos w=1u l=0.13u", "X901 vdd vdd vdd vdd sg13_hv_pmos w=1u l=0.45u",
              "C1 xbias_vb1 vss 1f", *extra, ".ends lna_core"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_an_extracted_netlist_with_every_device_passes(tmp_path):
    probes.check(flat_netlist(tmp_path / "cells.spice", probes.listed_devices()))


def test_a_schematic_netlist_with_every_device_passes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("lna*.spice"))))
    probes.check(path)


def test_a_listed_device_missing_from_the_netlist_fails(tmp_path):
    path = flat_netlist(tmp_path / "cells.spice", probes.listed_devices(), drop=("xbias.xstn",))
    with pytest.raises(MeasureError, match=r"lacks sg13_hv_nmos xbias\.xstn \(xbias\.t ens vss vss\)"):
        probes.check(path)


def test_a_device_on_other_nets_fails(tmp_path):
    text = "\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("lna*.spice")))
    text = text.replace("xholdp2 hold_gate release holdm vdd", "xholdp2 hold_gate ens holdm vdd")
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError) as error:
        probes.check(tmp_path / "cells.spice")
    assert "lacks sg13_hv_pmos xcontrol.xholdp2" in str(error.value)
    assert "does not list" not in str(error.value)


def test_a_device_that_the_list_lacks_fails(tmp_path):
    path = flat_netlist(tmp_path / "cells.spice", probes.listed_devices(),
                        extra=["X950 xbias_t gain vss vss sg13_hv_nmos w=1u l=0.45u"])
    with pytest.raises(MeasureError, match=r"does not list sg13_hv_nmos x950 \(xbias_t gain vss vss\)"):
        probes.check(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such netlist"):
        probes.check(tmp_path / "cells.spice")


def test_a_netlist_without_the_core_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt lna_bias a b\n.ends lna_bias\n")
    with pytest.raises(MeasureError, match="no subcircuit lna_core"):
        probes.check(tmp_path / "cells.spice")


@pytest.mark.parametrize("line, reason", [
    ("* device xbias.xm4 sg13_lv_nmos xbias.d4 xbias.vb1 vss", "is not a device line"),
    ("* device xbias.xm4 rppd xbias.d4 xbias.vb1 vss vss", "is not a device line"),
])
def test_a_garbled_list_fails(tmp_path, line, reason):
    lines = probes.PROBES.read_text().splitlines()
    listing = tmp_path / "probes.inc"
    listing.write_text("\n".join(line if text.startswith("* device xbias.xm4 ") else text for text in lines))
    flat_netlist(tmp_path / "cells.spice", probes.listed_devices())
    with pytest.raises(MeasureError, match=reason):
        probes.check(tmp_path / "cells.spice", listing)


def test_a_list_without_devices_fails(tmp_path):
    listing = tmp_path / "probes.inc"
    listing.write_text("".join(line for line in probes.PROBES.read_text().splitlines(keepends=True)
                               if not line.startswith("* device ")))
    with pytest.raises(MeasureError, match="names no device"):
        probes.listed_devices(listing)
    with pytest.raises(MeasureError, match="no such probe list"):
        probes.listed_devices(tmp_path / "none.inc")


def test_the_command_writes_the_list(tmp_path):
    circuits = small_circuits(tmp_path)
    out, saved = tmp_path / "probes.inc", tmp_path / "saved.inc"
    assert probes.main(["--circuits", str(circuits), "--out", str(out), "--saved", str(saved)]) == 0
    assert out.read_text() == probes.text(circuits)
    assert saved.read_text() == probes.saved_text(circuits)

    (circuits / "core.spice").write_text(CORE.format(first="", second=""))
    assert probes.main(["--circuits", str(circuits), "--out", str(out), "--saved", str(saved)]) == 1


@pytest.mark.parametrize("fault", ["off_hold_polarity", "startup_ramp_only", "detector_inputs_swapped"])
def test_a_planted_circuit_fault_writes_the_list_again(tmp_path, fault):
    for folder in ("circuits", "benches", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "benches" / "probes.inc").read_text() == probes.text(tmp_path / "circuits")
