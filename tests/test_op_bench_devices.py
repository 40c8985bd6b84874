import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def subcircuits(path):
    """{name: (ports, [instance words])} of the subcircuits in one SPICE file."""
    found, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            found[current][1].append([word for word in words if "=" not in word])
    return found


def expected_columns():
    """lv_DEVICE_TERMINAL -> the vector that the op bench must write, for every sg13_lv device of the core."""
    blocks = {}
    for path in sorted((ROOT / "circuits").glob("lna*.spice")):
        blocks.update(subcircuits(path))
    core_ports, core_instances = blocks.pop("lna_core")
    blocks.pop("lna")

    # the benches wire the core's ports to nets of the same names, with vss on ground
    def vector(block_instance, block_ports, port_map, node):
        if node in block_ports:
            core_net = port_map[node]
            if core_net == "vss":
                return "ground"
            if core_net in core_ports:
                return f"v({core_net})"
            return f"v(xcore.{core_net})"
        return f"v(xcore.{block_instance}.{node})"

    columns = {}
    for words in core_instances:
        if words[-1] not in blocks:
            continue
        ports, devices = blocks[words[-1]]
        port_map = dict(zip(ports, words[1:-1]))
        for device in devices:
            if device[-1] not in LV_MODELS:
                continue
            name = device[0][1:].lower()
            for terminal, node in zip("dgsb", device[1:5]):
                columns[f"lv_{name}_{terminal}"] = vector(words[0], ports, port_map, node)
    return columns


def bench_columns():
    text = (ROOT / "benches" / "op.sp").read_text()
    lets = dict(re.findall(r"(?m)^let (lv_\w+) = (.+)$", text))
    written = re.search(r"(?ms)^wrdata op\.dat (.*?)^\.endc", text)[1].replace("+", " ").split()
    return lets, written


def test_every_lv_device_is_watched_at_its_own_nodes():
    expected = expected_columns()
    lets, written = bench_columns()
    assert expected, "no sg13_lv device found in the circuits"
    assert {name: lets.get(name) for name in expected} == expected
    assert set(expected) <= set(written)


def test_no_column_watches_a_device_that_is_gone():
    lets, written = bench_columns()
    assert set(lets) == set(expected_columns())
    assert {name for name in written if name.startswith("lv_")} == set(lets)
