# draws doc/sparameters.png, doc/noise_figure.png and doc/compression.png from signoff sim runs of the sp, noise
# and p1db benches on the extracted core at every corner of signoff/lna.toml
import argparse
import os
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from doc.figures import CONFIG, FiguresError, read_specification

PENDING = "signoff/pending"
from measure import MeasureError, rf, touchstone, wave
from measure.post import BAND_START_HZ, BAND_STEP_HZ, BAND_STOP_HZ, PORT_OHM, compression_before_trip

RUNS = Path("build/plots")
BENCHES = ("p1db", "noise", "sp")
PARALLEL = 2
START_GAP_S = 5
RUN_TIMEOUT_S = 1800
PLOT_START_HZ = 1.5e9
PLOT_STOP_HZ = 3.5e9
SIZE_IN = (6, 4)
DPI = 100
COLOURS = ("black", "tab:red", "tab:blue", "tab:orange", "tab:cyan", "tab:green", "tab:purple")
STYLE = {"font.family": "DejaVu Sans", "font.size": 9, "axes.grid": True, "grid.color": "0.9", "lines.linewidth": 1.2}


class PlotError(Exception):
    """A run failed, or its files are missing or garbled."""


def folder(bench, corner):
    return RUNS / f"{bench}.{corner}"


@dataclass
class Run:
    bench: str
    corner: str
    process: subprocess.Popen
    started: float

    @property
    def log(self):
        return RUNS / f"{self.bench}.{self.corner}.log"


def simulate(signoff, corners):
    """Runs every bench at every corner, two at a time, and fails unless every run succeeds."""
    waiting = [(bench, corner) for bench in BENCHES for corner in corners]
    running, failed, last_start = [], [], -START_GAP_S
    RUNS.mkdir(parents=True, exist_ok=True)
    try:
        while waiting and not failed or running:
            for run in list(running):
                code = run.process.poll()
                if code is None and time.monotonic() - run.started > RUN_TIMEOUT_S:
                    os.killpg(run.process.pid, signal.SIGTERM)
                    code = run.process.wait()
                    failed.append(f"{run.bench} at {run.corner} ran over {RUN_TIMEOUT_S} s; see {run.log}")
                elif code and not only_excused_misses(run.log, run.corner):
                    failed.append(f"{run.bench} at {run.corner} exited with {code}; see {run.log}")
                if code is not None:
                    running.remove(run)
                    print(f"{run.bench} {run.corner}: {'failed' if code else 'done'} in "
                          f"{time.monotonic() - run.started:.0f} s", flush=True)

            # start a few seconds apart, and start nothing more once a run has failed
            if waiting and not failed and len(running) < PARALLEL and time.monotonic() - last_start >= START_GAP_S:
                running.append(start(signoff, *waiting.pop(0)))
                last_start = running[-1].started
            time.sleep(1)
    except BaseException:
        for run in running:
            if run.process.poll() is None:
                os.killpg(run.process.pid, signal.SIGTERM)
        raise
    if failed:
        raise PlotError("; ".join(failed))


def only_excused_misses(log, corner, pending=PENDING, config=CONFIG):
    """A run that exits 1 still serves the curves when every row measured and each row that it missed
    stands in the pending list, gates nothing, or belongs to other corners than the one forced here."""
    try:
        lines = Path(log).read_text().splitlines()
        keys = {line.split()[0] for line in Path(pending).read_text().splitlines() if line.strip()}
        rows = {row.name: row for row in read_specification(config).rows}
    except (OSError, FiguresError):
        return False
    missed = [line.split()[1].rstrip(",") for line in lines if line.startswith("row ") and ", missed:" in line]
    if any(line.startswith("row ") and ", not measured:" in line for line in lines) or not missed:
        return False

    def excused(name):
        row = rows.get(name)
        if row is None:
            return False
        return f"lna:spec:{name}" in keys or row.stretch or (row.corners and corner not in row.corners)
    return all(excused(name) for name in missed)


def start(signoff, bench, corner):
    command = [signoff, "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder(bench, corner))]
    print(" ".join(command), flush=True)
    with open(RUNS / f"{bench}.{corner}.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    return Run(bench, corner, process, time.monotonic())


def run_file(bench, corner, name):
    path = folder(bench, corner) / "spec" / bench / corner / name
    if not path.is_file():
        raise PlotError(f"{path}: not written; run without --reuse, or see {RUNS / f'{bench}.{corner}.log'}")
    return path


def sparameters(corner):
    path = run_file("sp", corner, "wide.s2p")
    try:
        freq, s, z0 = touchstone.read(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    if z0 != PORT_OHM:
        raise PlotError(f"{path}: referred to {z0:g} ohm, not {PORT_OHM:g} ohm")
    if freq[0] > PLOT_START_HZ or freq[-1] < PLOT_STOP_HZ:
        raise PlotError(f"{path}: spans {freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz, short of "
                        f"{PLOT_START_HZ / 1e9:g} to {PLOT_STOP_HZ / 1e9:g} GHz")
    inside = (freq >= PLOT_START_HZ) & (freq <= PLOT_STOP_HZ)
    return freq[inside], _db(path, s[inside, 1, 0]), _db(path, s[inside, 0, 0])


def noise_figure(corner):
    path = run_file("noise", corner, "noise.dat")
    table = wave.read_table(path, ["frequency", "inoise_spectrum"])
    freq = table["frequency"]
    if np.iscomplexobj(freq) or np.iscomplexobj(table["inoise_spectrum"]):
        raise PlotError(f"{path}: a complex column where the noise sweep is real")
    try:
        nf = rf.noise_figure_db(table["inoise_spectrum"], PORT_OHM)
        return rf.in_band(freq, nf, BAND_START_HZ, BAND_STOP_HZ, BAND_STEP_HZ)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def compression(corner):
    """Available input power, gain at each level and the input compression point, as measure.post reads them.

    The curve ends at the first level 1 dB down or before the step in which the detector trips, whichever comes
    first, since the trip takes the amplifier to low gain."""
    path = run_file("p1db", corner, "p1db.dat")
    table = wave.read_table(path, ["time", "vdd_v", "tone_v", "rfout_v", "strong_v"])
    try:
        sweep = compression_before_trip(*(np.real(table[name]) for name in ("time", "tone_v", "rfout_v", "strong_v",
                                                                             "vdd_v")))
        return np.array(sweep.pin), np.array(sweep.gain), sweep.p1db_dbm
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def _db(path, values):
    magnitude = np.abs(values)
    if not np.all(magnitude > 0):
        raise PlotError(f"{path}: an S-parameter of zero, which has no level in dB")
    return 20 * np.log10(magnitude)


def draw(corners, out):
    if len(corners) > len(COLOURS):
        raise PlotError(f"{len(corners)} corners, more than the {len(COLOURS)} colours of the plots")
    colours = dict(zip(corners, COLOURS))

    # read everything first, so that a bad file leaves no plot half drawn
    sp = {corner: sparameters(corner) for corner in corners}
    nf = {corner: noise_figure(corner) for corner in corners}
    p1db = {corner: compression(corner) for corner in corners}

    # Matplotlib is imported here, so that the readers and their tests run without it.
    import matplotlib

    with matplotlib.rc_context(STYLE):
        drawing, (upper, lower) = _figure(2)
        for corner, (freq, s21, s11) in sp.items():
            upper.plot(freq / 1e9, s21, color=colours[corner], label=corner)
            lower.plot(freq / 1e9, s11, color=colours[corner], label=corner)
        for axes in (upper, lower):
            axes.axvspan(BAND_START_HZ / 1e9, BAND_STOP_HZ / 1e9, color="0.85", lw=0)
        upper.set_ylabel("S21 (dB)")
        lower.set_ylabel("S11 (dB)")
        lower.set_xlabel("frequency (GHz)")
        lower.set_xlim(PLOT_START_HZ / 1e9, PLOT_STOP_HZ / 1e9)
        upper.legend(loc="lower center", ncol=len(corners), fontsize=7, frameon=False)
        _save(drawing, out / "sparameters.png")

        drawing, axes = _figure(1)
        for corner, (freq, figure_db) in nf.items():
            axes.plot(freq / 1e9, figure_db, color=colours[corner], marker=".", label=corner)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel("NF (dB)")
        axes.legend(ncol=len(corners), fontsize=7, frameon=False)
        _save(drawing, out / "noise_figure.png")

        drawing, axes = _figure(1)
        for corner, (pin, gain, point) in p1db.items():
            axes.plot(pin, gain, color=colours[corner], marker=".", label=corner)
            # where the detector trips first, the point is the last level read, on the curve itself
            mark = gain[0] - 1 if point < pin[-1] else gain[-1]
            axes.plot(point, mark, color=colours[corner], marker="o", fillstyle="none", ms=7)
        axes.set_xlabel("available input power at 2.44 GHz (dBm)")
        axes.set_ylabel("transducer gain (dB)")
        axes.legend(ncol=len(corners), fontsize=7, frameon=False)
        _save(drawing, out / "compression.png")


def _figure(rows):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    drawing = Figure(figsize=SIZE_IN)
    FigureCanvasAgg(drawing)
    return drawing, drawing.subplots(rows, 1, sharex=True)


def _save(drawing, path):
    drawing.tight_layout()
    drawing.savefig(path, dpi=DPI, metadata={"Software": None})
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.plots",
                                     description="Draws the datasheet's curves from runs of the extracted core.")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    parser.add_argument("--reuse", action="store_true", help=f"draw from the runs already in {RUNS}")
    parser.add_argument("--out", default="doc", help="folder of the pictures (default doc)")
    arguments = parser.parse_args(argv)

    try:
        corners = read_specification(CONFIG).corners
        if not arguments.reuse:
            simulate(arguments.signoff, corners)
        draw(corners, Path(arguments.out))
    except (PlotError, FiguresError, MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
