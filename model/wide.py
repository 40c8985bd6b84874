import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from budget import BudgetError
from budget import spice
from measure import MeasureError, touchstone
from model import ModelError, decks, fit, results

SIMULATION_TIMEOUT_S = 600
SIZES = Path("circuits/sizes.spice")
REPORT_HZ = (0.5e9, 1e9, 2e9, 2.4e9, 2.44e9, 2.48e9, 3e9, 5e9, 10e9)
TWO_TONE_LEVELS_DBM = (-40.0, -30.0, -20.0)


def init(osdi):
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise ModelError(f"{osdi} is not built; make it with 'make build/model/lna.osdi'")
    return ["set num_threads=1", f"osdi {osdi}"]


def load(card):
    try:
        text = Path(card).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the fitted model card {card}: {error.strerror or error}") from None
    return fit.Parameters.from_card(text)


def application(temperature_c=27.0):
    return fit.Application(l_g=results.read_sizes(SIZES, ("l_g",))["l_g"], temperature_c=temperature_c)


def interpolated_db(freq, values, at):
    return float(np.interp(at, freq, 20 * np.log10(np.abs(values))))


def sparams(card, out, osdi, folder, transistors=None):
    """Writes the model's S-parameters from 0.1 to 12 GHz to out, and prints them beside the transistors' sweep."""
    parameters = load(card)
    folder = Path(folder)
    (folder / "wide.s2p").unlink(missing_ok=True)
    spice.run(decks.model_wide(parameters, application()), folder, "model_wide", SIMULATION_TIMEOUT_S, init(osdi))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(folder / "wide.s2p", out)
    freq, s, _ = touchstone.read(out)
    if transistors is not None:
        reference, measured, _ = touchstone.read(transistors)
        print("frequency_ghz s21_model_db s21_transistors_db s11_model_db s11_transistors_db")
    else:
        print("frequency_ghz s21_model_db s11_model_db")
    for at in REPORT_HZ:
        row = [f"{at / 1e9:.3g}", f"{interpolated_db(freq, s[:, 1, 0], at):.2f}"]
        if transistors is not None:
            row.append(f"{interpolated_db(reference, measured[:, 1, 0], at):.2f}")
        row.append(f"{interpolated_db(freq, s[:, 0, 0], at):.2f}")
        if transistors is not None:
            row.append(f"{interpolated_db(reference, measured[:, 0, 0], at):.2f}")
        print(" ".join(row))


def iip3(card, osdi, folder):
    """Two tones 1 MHz apart at 2.44 GHz on the model at several levels, each with the IIP3 it gives."""
    parameters = load(card)
    app = application()
    folder = Path(folder)
    print("tone_dbm iip3_dbm")
    for dbm in TWO_TONE_LEVELS_DBM:
        (folder / "two_tone.dat").unlink(missing_ok=True)
        spice.run(decks.model_two_tone(parameters, app, dbm), folder, "model_two_tone", SIMULATION_TIMEOUT_S,
                  init(osdi))
        print(f"{dbm:g} {results.read_two_tone(folder / 'two_tone.dat', app, dbm):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.wide")
    parser.add_argument("target", choices=("sparams", "iip3"))
    parser.add_argument("--card", required=True, help="lna_model.card that the model bench wrote")
    parser.add_argument("--osdi", default="build/model/lna.osdi")
    parser.add_argument("--folder", required=True, help="folder for the decks and their output")
    parser.add_argument("--out", help="Touchstone file to write (sparams)")
    parser.add_argument("--transistors", help="wide.s2p of the sp bench at the same corner (sparams)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.target == "sparams":
            if not arguments.out:
                raise ModelError("sparams needs --out")
            sparams(arguments.card, arguments.out, arguments.osdi, arguments.folder, arguments.transistors)
        else:
            iip3(arguments.card, arguments.osdi, arguments.folder)
    except (ModelError, BudgetError, MeasureError, OSError) as error:
        print(f"model.wide: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
