import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_DISTANCE_UM = 20.0
TIE_RESOLUTION_UM = 0.01


@dataclass(frozen=True)
class Spacing:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    search_um: float


SPACINGS = (
    Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22, 2.0),
    Spacing("M1.f", "Metal1", 10.0, 10.0, 0.6, 3.0),
    *(rule for n in range(2, 6) for rule in (Spacing(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24, 2.0),
                                             Spacing(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6, 3.0))),
    Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 20.0),
)


class RuleError(Exception):
    pass


@dataclass
class Figure:
    rule: str
    what: str
    worst_um: float | None
    limit_um: float
    passed: bool
    note: str = ""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, where one is needed")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def tie_distance(layout, top):
    """LU.b: the largest distance from any part of an N+ area outside a well to the nearest substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    wells = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    n_plus = (activ - psd - region(layout, top, NSD_BLOCK)) - wells
    ties = (activ & psd) - wells
    if n_plus.is_empty():
        return Figure("LU.b", "N+ outside a well to a substrate tie", None, TIE_DISTANCE_UM, True,
                      "no N+ area outside a well")
    if ties.is_empty():
        return Figure("LU.b", "N+ outside a well to a substrate tie", math.inf, TIE_DISTANCE_UM, False,
                      "no substrate tie")

    def covered(um):
        grown = ties.sized(round(um / dbu), round(um / dbu), 2)
        return (n_plus - grown).is_empty()

    # the largest N+ to tie distance lies below the cell's diagonal, and covered() grows with the distance
    box = (n_plus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    while high - low > TIE_RESOLUTION_UM:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return Figure("LU.b", "N+ outside a well to a substrate tie", high, TIE_DISTANCE_UM, high <= TIE_DISTANCE_UM)


def wide_spacing(layout, top, rule):
    """The smallest space beside a line wider than the rule's width, over a parallel run above its run."""
    dbu = layout.dbu
    metal = region(layout, top, METALS[rule.layer])
    half = round(rule.width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    what = f"{rule.layer} beside a line wider than {rule.width_um:g} um, run above {rule.run_um:g} um"
    if wide.is_empty():
        return Figure(rule.name, what, None, rule.space_um, True, f"no line wider than {rule.width_um:g} um")

    # The run must exceed the rule's, so the projection starts one database unit above it.
    # The separation from the whole metal finds no neighbour that is wide itself (KLayout 0.30
    # pairs no metal edge that lies on the wide region), so wide lines are checked against each other too.
    search, run = round(rule.search_um / dbu), round(rule.run_um / dbu) + 1
    pairs = list(metal.separation_check(wide, search, False, db.Metrics.Euclidian, None, run, None).each())
    pairs += list(wide.space_check(search, False, db.Metrics.Euclidian, None, run, None).each())
    distances = [pair.distance() * dbu for pair in pairs]
    if not distances:
        return Figure(rule.name, what, None, rule.space_um, True, f"no neighbour within {rule.search_um:g} um")
    worst = min(distances)
    return Figure(rule.name, what, worst, rule.space_um, worst >= rule.space_um - dbu / 2)


def check(path):
    layout, top = read(path)
    return [tie_distance(layout, top)] + [wide_spacing(layout, top, rule) for rule in SPACINGS]


def report(figures):
    lines = [f"{'rule':7s} {'worst':>9s} {'limit':>9s} {'':4s} measured"]
    for figure in figures:
        worst = "none" if figure.worst_um is None else f"{figure.worst_um:.3f} um"
        bound = "at most" if figure.rule == "LU.b" else "at least"
        verdict = "pass" if figure.passed else "FAIL"
        note = f" ({figure.note})" if figure.note else ""
        lines.append(f"{figure.rule:7s} {worst:>9s} {figure.limit_um:>6.3g} um  {verdict:4s} "
                     f"{figure.what}, {bound} the limit{note}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/rules.py",
                                     description="Measures LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        figures = check(args.gds)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(report(figures))
    failed = [figure.rule for figure in figures if not figure.passed]
    if failed:
        print(f"rules: {', '.join(failed)} broken", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
