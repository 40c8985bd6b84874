import math
import os
import re
import sys
from pathlib import Path

from budget import BudgetError
from budget import spice
from budget.lna import TERMS, Sizes
from budget.process import BOLTZMANN, KELVIN, Process, corner_from_header
from budget.run import evaluate, slug
from budget.sizes_file import FINGERS, spice_value
from measure import MeasureError
from measure.rf import noise_figure_db

TOLERANCE_DB = 0.5
SOURCE_TEMPERATURE_K = 290.0
NOISE_NAMES = ("inoise_spectrum", "onoise_spectrum", "onoise_rsrc")


def deck(header, netlist, top, temperature_c, frequency):
    # ngspice adds TNOM to an instance temp in a resistor's noise (temp=16.85 reads 317 K at TNOM 27 C),
    # so the source is held at 290 K by dtemp, which the run then checks.
    return f"""* noise budget against the schematic .noise at {frequency / 1e9:g} GHz
.include {header}
.include {netlist}
.include {top}
.option sparse
vsrc src 0 dc 0 ac 1
rsrc src lgin 50 dtemp={SOURCE_TEMPERATURE_K - KELVIN - temperature_c:.6g}
xlg lgin rfin inductor l={{l_g}} q=40
ren en vdd 1k
vdd vdd 0 {{vdd}}
xlna rfin rfout en en vdd 0 0 lna
rload rfout 0 50 noisy=0
.control
set num_threads=1
set numdgt=10
noise v(rfout) vsrc lin 1 {frequency:.6g} {frequency:.6g} 1
print {" ".join(NOISE_NAMES)} > noise.out
.endc
.end
"""


def read_noise(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"ngspice printed no noise result ({path}: {error.strerror})") from None
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BudgetError(f"{path}: cannot read '{line.strip()}'") from None
    missing = [name for name in NOISE_NAMES if name not in values]
    if missing:
        raise BudgetError(f"{path} lacks {', '.join(missing)}")
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise BudgetError(f"{path} holds a noise density that is not finite and positive")
    return values


def source_temperature(values, source_ohm):
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    return (values["onoise_rsrc"] / gain) ** 2 / (4 * BOLTZMANN * source_ohm)


def netlist_sizes(path, seen=None):
    """The .param values of the sizes in a netlist file and the files that it includes."""
    path = Path(path)
    seen = seen if seen is not None else set()
    if path.resolve() in seen:
        return {}
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError:
        return {}
    values = {}
    names = set(Sizes.names())
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            child = Path(words[1].strip("'\""))
            values.update(netlist_sizes(child if child.is_absolute() else path.parent / child, seen))
        elif words[0].lower() == ".param":
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                value = spice_value(text)
                if name in names and value is not None:
                    values[name] = value
    return values


def noise_figure(inoise, source_ohm):
    try:
        return float(noise_figure_db(inoise, source_ohm=source_ohm, t0_k=SOURCE_TEMPERATURE_K))
    except MeasureError as error:
        raise BudgetError(f"schematic NF: {error}") from None


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BudgetError(f"{', '.join(missing)} not set; the comparison runs inside the sign-off "
                              "or with all three set by hand")
        header_path = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        top = Path("circuits/lna.spice").resolve()
        if not top.is_file():
            raise BudgetError("circuits/lna.spice is not there; run from the project's root")
        try:
            header = header_path.read_text()
        except OSError as error:
            raise BudgetError(f"cannot read {header_path}: {error.strerror}") from None
        process = Process()
        corner = corner_from_header(header)

        # schematic
        (folder / "noise.out").unlink(missing_ok=True)
        spice.run(deck(header_path, netlist_path, top, corner.temperature_c, process.frequency_hz),
                  folder, "budget_noise")
        values = read_noise(folder / "noise.out")
        kelvin = source_temperature(values, process.source_ohm)
        if abs(kelvin - SOURCE_TEMPERATURE_K) > 0.5:
            raise BudgetError(f"the source resistor made the noise of {kelvin:.1f} K, not {SOURCE_TEMPERATURE_K:g} K")
        schematic = noise_figure(values["inoise_spectrum"], process.source_ohm)

        # budget, device tables from the same header
        result = evaluate(header, folder / "budget", process=process)
        error = result.nf_db - schematic
        print(f"nf_budget_db = {result.nf_db:.4f}")
        print(f"nf_schematic_db = {schematic:.4f}")
        print(f"nf_error_db = {error:.4f}")
        for term in TERMS[1:]:
            print(f"term_{slug(term)} = {result.terms[term]:.5f}")

        # the budget's own circuit model at the sizes that the netlist holds
        found = netlist_sizes(netlist_path)
        if set(found) == set(Sizes.names()):
            given = Sizes(**{name: int(round(found[name])) if name in FINGERS else found[name]
                             for name in Sizes.names()})
            same = evaluate(header, folder / "budget_netlist_sizes", given, process)
            print(f"nf_budget_at_netlist_sizes_db = {same.nf_db:.4f}")
        else:
            print("note: the netlist's sizes were not all found, so the budget was not run at them")

        if abs(error) > TOLERANCE_DB:
            print(f"miss: the budget is {error:+.2f} dB from the schematic, beyond the {TOLERANCE_DB} dB "
                  "that the specification allows")
    except BudgetError as error:
        print(f"budget.compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
