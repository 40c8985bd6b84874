import argparse
import csv
import dataclasses
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/lna.toml"
VALUES = "build/signoff/lna/spec/values.csv"
OUT = "doc/figures.rst"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
SIZES = ("area_um2", "width_um", "height_um")
SAMPLE = re.compile(r"sample (\d+)")
HEADER = ("figure", "limit", "least", "typical", "greatest", "unit", "corners", "source", "bench")
WIDTHS = (34, 11, 8, 8, 8, 5, 10, 9, 7)


class FiguresError(Exception):
    """The configuration or the values cannot give a whole table."""


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: list
    samples: int
    at: dict

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]


@dataclass
class Specification:
    corners: list
    layouts: set
    rows: list

    def is_size(self, row):
        return row.quantity in SIZES and row.bench in self.layouts


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Line:
    row: Row
    least: float
    typical: float | None
    greatest: float
    corners: str
    source: str


def read_specification(path, root="."):
    """Corners, drawn cells and [[spec]] rows of a configuration, its included files first."""
    corners, layouts, rows = [], set(), []
    _read(Path(path), Path(root), corners, layouts, rows, [])
    if TYPICAL not in corners:
        raise FiguresError(f"{path}: no corner named {TYPICAL}, which the typical column needs")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise FiguresError(f"{path}: a row name appears twice")
    return Specification(corners, layouts, rows)


def _read(path, root, corners, layouts, rows, seen):
    if path in seen:
        raise FiguresError(f"{path}: included twice")
    seen.append(path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FiguresError(f"{path}: no such configuration") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FiguresError(f"{path}: cannot read the configuration ({error})") from None

    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        _read(root / name, root, corners, layouts, rows, seen)

    corners += [corner["name"] for corner in config.get("corner", [])]
    layouts |= {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    for entry in config.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise FiguresError(f"{path}: a [[spec]] row without a name or figure")
        rows.append(Row(entry["name"], entry["figure"], entry.get("about", entry["name"]), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), entry.get("stretch", False), entry.get("corners", []),
                        entry.get("samples", 0), entry.get("at", {})))


def read_values(path):
    """{row: [Value]} from the values.csv of a sign-off run."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FiguresError(f"{path}: no such values file; a whole signoff run writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FiguresError(f"{path}: cannot read the values ({error})") from None

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != COLUMNS:
        raise FiguresError(f"{path}: the header is {header}, not {','.join(COLUMNS)}")
    values = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(COLUMNS):
            raise FiguresError(f"{path}:{number}: {len(fields)} fields where a line has {len(COLUMNS)}")
        name, where, word, unit, netlist = fields
        try:
            value = float(word)
        except ValueError:
            raise FiguresError(f"{path}:{number}: the value '{word}' of row {name} is not a number") from None
        if not math.isfinite(value):
            raise FiguresError(f"{path}:{number}: the value '{word}' of row {name} is not finite")
        values.setdefault(name, []).append(Value(where, value, unit, netlist))
    return values


def lines(specification, values, path=VALUES):
    unknown = [name for name in values if name not in [row.name for row in specification.rows]]
    if unknown:
        raise FiguresError(f"{path}: rows {', '.join(unknown)} are in no [[spec]] table, so the values are of "
                           f"another configuration")
    entries = []
    for row in specification.rows:
        found = values.get(row.name, [])
        each = _combinations(row)
        if each == [row]:
            entries.append(line(specification, row, found, path))
            continue
        for combination in each:
            wanted = {name: float(value) for name, value in combination.at.items()}
            entries.append(line(specification, combination,
                                [value for value in found if _conditions_of(value.where) == wanted], path))
        given = [{name: float(value) for name, value in combination.at.items()} for combination in each]
        stray = [value.where for value in found if _conditions_of(value.where) not in given]
        if stray:
            raise FiguresError(f"{path}: row {row.name} has a value at '{stray[0]}', of conditions that the table does "
                               f"not give")
    return entries


def _combinations(row):
    """One row for each combination of a row's conditions that list several values, each with its own words."""
    listed = {name: value for name, value in row.at.items() if isinstance(value, list)}
    if not listed:
        return [row]
    rows = []
    for values in itertools.product(*listed.values()):
        chosen = dict(zip(listed, values))
        words = ", ".join(f"{name} = {value:g}" for name, value in chosen.items())
        rows.append(dataclasses.replace(row, at=row.at | chosen, about=f"{row.about}, at {words}"))
    return rows


def _conditions_of(where):
    """{name: value} of the words of a place that hold an equals sign, or None where one is not a number."""
    return _conditions(" ".join(word for word in where.split()[1:] if "=" in word))


def line(specification, row, found, path):
    if not found:
        raise FiguresError(f"{path}: row {row.name} has no value, so the run did not measure it")
    units = {value.unit for value in found}
    if units != {row.unit}:
        raise FiguresError(f"{path}: row {row.name} is given in {', '.join(sorted(units))}, not '{row.unit}'")

    numbers = [value.value for value in found]
    if specification.is_size(row):
        if len(set(numbers)) != 1:
            raise FiguresError(f"{path}: row {row.name} has {len(set(numbers))} different sizes of one drawing")
        return Line(row, numbers[0], numbers[0], numbers[0], "none", "drawn layout")

    # every corner must be there, with one value, or one value for each seed
    points = {}
    for value in found:
        corner, sample = _where(row, value.where, specification.corners, path)
        points.setdefault(corner, {}).setdefault(sample, set()).add(value.value)
    wanted = row.corners or ([TYPICAL] if row.samples else specification.corners)
    if sorted(points) != sorted(wanted):
        raise FiguresError(f"{path}: row {row.name} has values at {', '.join(points) or 'no corner'}, "
                           f"where it is run at {', '.join(wanted)}")
    seeds = list(range(1, row.samples + 1)) if row.samples else [None]
    for corner, samples in points.items():
        if sorted(samples, key=lambda seed: seed or 0) != seeds:
            raise FiguresError(f"{path}: row {row.name} has {len(samples)} runs at {corner}, not {len(seeds)}")
        doubled = [seed for seed, numbers in samples.items() if len(numbers) > 1]
        if doubled:
            raise FiguresError(f"{path}: row {row.name} has {len(samples[doubled[0]])} different values in one run "
                               f"at {corner}")

    typical = None
    if not row.samples and TYPICAL in points:
        typical = next(iter(points[TYPICAL][None]))
    if row.samples:
        corners = f"{', '.join(wanted)}, {row.samples} seeds"
    elif sorted(wanted) == sorted(specification.corners):
        corners = "all"
    else:
        corners = ", ".join(wanted)
    return Line(row, min(numbers), typical, max(numbers), corners, _source(specification, row, found, path))


def _where(row, where, corners, path):
    words = where.split(" ", 1)
    if words[0] not in corners:
        raise FiguresError(f"{path}: row {row.name} has a value at '{where}', which names no corner")
    rest = words[1] if len(words) > 1 else ""
    conditions = " ".join(word for word in rest.split() if "=" in word)
    sample = " ".join(word for word in rest.split() if "=" not in word)
    if conditions and not (row.at and _conditions(conditions) == {name: float(value) for name, value in row.at.items()}):
        raise FiguresError(f"{path}: row {row.name} has a value at '{where}', of conditions that the table does "
                           f"not give")
    if not sample:
        if row.samples:
            raise FiguresError(f"{path}: row {row.name} has a value at {where} without a seed, where it takes "
                               f"{row.samples} samples")
        return words[0], None
    match = SAMPLE.fullmatch(sample)
    if not match or not row.samples:
        raise FiguresError(f"{path}: row {row.name} has a value at '{where}', of conditions that the table does "
                           f"not give")
    return words[0], int(match[1])


def _conditions(text):
    """{name: value} from words such as 'gain_level=0 tone_dbm=-20', or None where a word is of another form."""
    conditions = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        try:
            conditions[name] = float(value)
        except ValueError:
            return None
        if not equals or not name:
            return None
    return conditions


def _source(specification, row, found, path):
    if row.bench == "model":
        return "model"
    if row.bench == "budget":
        return "Python budget"
    netlists = {value.netlist for value in found}
    if netlists == {"schematic"}:
        return "schematic"
    if netlists == {"layout"} or netlists == {"configured"} and specification.layouts:
        return "extracted layout"
    raise FiguresError(f"{path}: row {row.name} is simulated on the {', '.join(sorted(netlists))} netlist, whose "
                       f"source the table cannot name")


def limit(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}{unit}"
    elif row.low is not None:
        text = f"at least {row.low:g}{unit}"
    elif row.high is not None:
        text = f"at most {row.high:g}{unit}"
    else:
        return "none"
    return text + " (stretch)" * row.stretch


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:,.0f}"
    if abs(value) >= 1e-3:
        return f"{value:.4g}"
    mantissa, exponent = f"{value:.2e}".split("e")
    return f"{float(mantissa):g}e{int(exponent)}"


def table(entries):
    text = [".. generated by doc/figures.py (make figures) from the values of signoff run signoff/lna.toml; "
            "do not edit by hand", "", ".. list-table::", "   :header-rows: 1",
            f"   :widths: {' '.join(map(str, WIDTHS))}", ""]
    for cells in [HEADER] + [_cells(entry) for entry in entries]:
        text += [f"   * - {cells[0]}"] + [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(text) + "\n"


def _cells(entry):
    row = entry.row
    typical = "not run" if entry.typical is None else number(entry.typical)
    bench = "none" if not row.bench or entry.source == "drawn layout" else row.bench
    return (row.about.replace("|", r"\|"), limit(row), number(entry.least), typical, number(entry.greatest),
            row.unit, entry.corners, entry.source, bench)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.figures",
                                     description="Writes the table of figures of the datasheet from a sign-off run.")
    parser.add_argument("--config", default=CONFIG, help=f"configuration with the rows (default {CONFIG})")
    parser.add_argument("--values", default=VALUES, help=f"values of the run (default {VALUES})")
    parser.add_argument("--out", default=OUT, help=f"table to write (default {OUT})")
    arguments = parser.parse_args(argv)

    try:
        specification = read_specification(arguments.config)
        text = table(lines(specification, read_values(arguments.values), arguments.values))
    except FiguresError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
