import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
PROBES = ROOT / "benches" / "probes.inc"
SAVES_NAME = "probes_save.inc"
SAVES_A_LINE = 6
CORE = "lna_core"
COMMAND = "python3 -m measure.probes"
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
COLUMNS = ("lv_widest_v", "lv_lowest_v", "hv_widest_v")
DEVICE_LINE = re.compile(r"\* device (.*)")


class Device(NamedTuple):
    """A transistor of the core, with its drain, gate, source and bulk nets as seen from inside lna_core."""
    name: str
    model: str
    nets: tuple


def subcircuits(text, origin):
    """{name: (ports, [instance lines as words])} of the subcircuits in a SPICE text."""
    found, current = {}, None
    for words in _lines(text):
        first = words[0]
        if first == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{origin}: a .subckt line without a name")
            current = words[1]
            if current in found:
                raise MeasureError(f"{origin}: the subcircuit {current} is defined twice")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            found[current] = (ports, [])
        elif first == ".ends":
            current = None
        elif current and first[0] == "x":
            found[current][1].append([word for word in words if "=" not in word and word != "params:"])
    return found


def devices(blocks, origin, top=CORE):
    """Every sg13_lv and sg13_hv transistor under top, at any depth, with its nets named from inside top.

    A net of an instance that is not one of its ports is named by the instance path, xbias.vb1 for net vb1 of
    instance xbias of top.
    """
    if top not in blocks:
        raise MeasureError(f"{origin}: no subcircuit {top}")
    found = []

    def walk(block, path, nets, seen):
        ports, instances = blocks[block]
        for words in instances:
            name, connections, kind = words[0], words[1:-1], words[-1]
            here = [nets.get(net, "vss" if net == "0" else path + net) for net in connections]
            if kind in LV_MODELS + HV_MODELS:
                if len(connections) != 4:
                    raise MeasureError(f"{origin}: {path}{name} of {kind} has {len(connections)} nets, not drain, "
                                       f"gate, source and bulk")
                found.append(Device(path + name, kind, tuple(here)))
            elif kind in blocks:
                if kind in seen:
                    raise MeasureError(f"{origin}: the subcircuit {kind} instances itself")
                inner = blocks[kind][0]
                if len(inner) != len(connections):
                    raise MeasureError(f"{origin}: {path}{name} joins {len(connections)} nets to the "
                                       f"{len(inner)} ports of {kind}")
                walk(kind, f"{path}{name}.", dict(zip(inner, here)), seen | {kind})

    walk(top, "", {port: port for port in blocks[top][0]}, {top})
    return found


def circuit_devices(folder=CIRCUITS):
    """The devices of lna_core from the block files of a circuits folder."""
    blocks = {}
    for path in sorted(Path(folder).glob("*.spice")):
        for name, block in subcircuits(path.read_text(), path).items():
            if name in blocks:
                raise MeasureError(f"{path}: the subcircuit {name} is defined in two files")
            blocks[name] = block
    return devices(blocks, folder), blocks[CORE][0]


def netlist_devices(path):
    """The devices of lna_core in the netlist that a run simulated, hierarchical or flat."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the netlist ({error})") from None
    return devices(subcircuits(text, path), path)


def listed_devices(path=PROBES):
    """The devices that a probe list names in its device lines."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such probe list") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the probe list ({error})") from None
    found = []
    for number, line in enumerate(lines, 1):
        match = DEVICE_LINE.fullmatch(line.strip())
        if not match:
            continue
        words = match[1].split()
        if len(words) != 6 or words[1] not in LV_MODELS + HV_MODELS:
            raise MeasureError(f"{path}:{number}: '{line}' is not a device line of a name, an sg13_lv or sg13_hv "
                               f"model and four nets")
        found.append(Device(words[0], words[1], tuple(words[2:])))
    if not found:
        raise MeasureError(f"{path}: names no device")
    return found


def check(netlist, listing=PROBES):
    """Fail unless the netlist holds every device of the list and the list every device of the netlist.

    A device is matched by its model and its nets, drain and source either way round, so that each finger of an
    extracted device matches the device of the schematic. A transistor with all four terminals on one net, such as
    a dummy of the layout, carries no voltage and needs no entry.
    """
    listed = listed_devices(listing)
    held = netlist_devices(netlist)
    listed_keys = {_key(device) for device in listed}
    held_keys = {_key(device) for device in held}
    missing = [device for device in listed if _key(device) not in held_keys]
    if missing:
        raise MeasureError(f"{netlist}: the run's netlist lacks {_show(missing)}, which {listing} lists; run "
                           f"{COMMAND} again after a change of the circuits")
    unlisted = [device for device in held if len(set(device.nets)) > 1 and _key(device) not in listed_keys]
    if unlisted:
        raise MeasureError(f"{netlist}: {listing} does not list {_show(unlisted)} of the run's netlist; run "
                           f"{COMMAND} again after a change of the circuits")


def text(folder=CIRCUITS):
    """The probe list for the circuits in folder."""
    found, lv, hv, vector = _rated_devices(folder)
    lines = [f"* generated by {COMMAND} from circuits/*.spice; do not edit by hand, run it again",
             "* The benches include this file after their transient and write $rated. It reaches the core as",
             "* the benches instance it, as xcore with each port on the net of its name and vss on ground.",
             "* The device lines name each transistor of lna_core with its model and its drain, gate, source",
             "* and bulk nets, and measure.post finds each one in the netlist of the run.",
             *(f"* device {device.name} {device.model} {' '.join(device.nets)}" for device in found),
             "",
             "* widest pair and lowest terminal of the sg13_lv devices, bulk included"]
    lines += _fold(lv, "dgsb", vector, "lv_widest_v", "lv_lowest_v")
    lines += ["", "* widest pair of drain, gate and source of the sg13_hv devices"]
    lines += _fold(hv, "dgs", vector, "hv_widest_v", None)
    lines += ["", f"set rated = ( {' '.join(COLUMNS)} )"]
    return "\n".join(lines) + "\n"


def save_text(folder=CIRCUITS):
    """The save line of every vector that the probe list reads, for a bench that saves no more than it reads."""
    _, lv, hv, vector = _rated_devices(folder)
    nets = [device.nets["dgsb".index(terminal)] for device in lv for terminal in "dgsb"]
    nets += [device.nets["dgs".index(terminal)] for device in hv for terminal in "dgs"]
    vectors = list(dict.fromkeys(vector(net) for net in nets if vector(net)))
    lines = [f"* generated by {COMMAND} from circuits/*.spice; do not edit by hand, run it again",
             "* A bench that saves only the vectors that it reads includes this file before its analyses, and",
             "* saves its own vectors with a save line of its own, since each save line adds to the list."]
    lines += [f"save {' '.join(vectors[first:first + SAVES_A_LINE])}" for first in range(0, len(vectors), SAVES_A_LINE)]
    return "\n".join(lines) + "\n"


def _rated_devices(folder):
    """The devices of lna_core, its sg13_lv and its sg13_hv devices, and the vector of a net as a bench reaches it."""
    found, ports = circuit_devices(folder)
    lv = [device for device in found if device.model in LV_MODELS]
    hv = [device for device in found if device.model in HV_MODELS]
    if not lv or not hv:
        raise MeasureError(f"{folder}: lna_core holds {len(lv)} sg13_lv and {len(hv)} sg13_hv devices, where the "
                           f"probe list needs both")

    def vector(net):
        if net == "vss":
            return None
        return f"v({net})" if net in ports else f"v(xcore.{net})"

    return found, lv, hv, vector


def _fold(chosen, terminals, vector, widest, lowest):
    """let lines that fold each device's terminals into the running widest pair and lowest terminal."""
    lines, done = [], set()
    for device in chosen:
        unique = tuple(dict.fromkeys(device.nets["dgsb".index(terminal)] for terminal in terminals))
        if unique in done:
            continue
        values = [vector(net) or "0" for net in unique]
        high, low = _nest("max", values), _nest("min", values)
        if done:
            lines.append(f"let {widest} = max({widest}, {high} - {low})")
            lines += [f"let {lowest} = min({lowest}, {low})"] if lowest else []
        else:
            lines.append(f"let {widest} = {high} - {low}")
            lines += [f"let {lowest} = {low}"] if lowest else []
        done.add(unique)
    return lines


def _nest(function, values):
    expression = values[0]
    for value in values[1:]:
        expression = f"{function}({expression}, {value})"
    return expression


def _key(device):
    drain, gate, source, bulk = (_net(net) for net in device.nets)
    return device.model, tuple(sorted((drain, source))), gate, bulk


def _net(net):
    """A net as the extracted netlist names it: the path joined with _, less the __N of a piece of an rc net."""
    return re.sub(r"__\d+$", "", net.replace(".", "_"))


def _show(chosen):
    return ", ".join(f"{device.model} {device.name} ({' '.join(device.nets)})" for device in chosen)


def _lines(text):
    """Lower-case word lists of the lines of a SPICE text, continuations joined and comments left out."""
    joined = []
    for line in text.lower().splitlines():
        line = re.sub(r"\s(\$\s|;).*", "", line).strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined if line.split()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the probe list of the rated devices of lna_core.")
    parser.add_argument("--circuits", default=str(CIRCUITS), help="folder of the block files (default: circuits)")
    parser.add_argument("--out", default=str(PROBES),
                        help=f"file to write (default: benches/probes.inc), with its save line in {SAVES_NAME} beside it")
    args = parser.parse_args(argv)
    out = Path(args.out)
    saves = out.with_name(SAVES_NAME)
    try:
        out.write_text(text(args.circuits))
        saves.write_text(save_text(args.circuits))
    except MeasureError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out} and {saves}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
