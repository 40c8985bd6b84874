import os
import sys
from pathlib import Path

from budget import BudgetError
from budget import spice
from measure import MeasureError
from model import ModelError, decks, fit, results

SIMULATION_TIMEOUT_S = 1500
SIZES = Path("circuits/sizes.spice")
TOP = Path("circuits/lna.spice")

# The low-gain fit starts near the drawn network, with the 1.2 pF bypass MIM behind about 90 ohm of switch. It holds
# l_in at 0, where the fit drives it, since the off stack leaves RFIN a series resistance and capacitance.
LOW_START = {"r_in": 40.0, "l_in": 0.0, "c_in": 0.4e-12, "r_bypass": 90.0, "c_bypass": 1.2e-12, "g_tank": 0.5e-3,
             "c_tank": 0.2e-12}


def figures(transistors, model, parameters, iip3_dbm):
    s21 = results.db(results.at_tone(transistors.freq, transistors.s21))
    s21_model = results.db(results.at_tone(model.freq, model.s21))
    s11 = results.db(results.at_tone(transistors.freq, transistors.s11))
    s11_model = results.db(results.at_tone(model.freq, model.s11))
    nf = results.at_tone(transistors.freq, transistors.nf_db)
    nf_model = results.at_tone(model.freq, model.nf_db)
    p = parameters
    return {
        "s21_db": s21,
        "s21_model_db": s21_model,
        "s21_error_db": s21_model - s21,
        "s11_db": s11,
        "s11_model_db": s11_model,
        "nf_db": nf,
        "nf_model_db": nf_model,
        "nf_error_db": nf_model - nf,
        "iip3_dbm": iip3_dbm,
        "r_in_ohm": p.r_in,
        "l_in_nh": p.l_in * 1e9,
        "c_in_ff": p.c_in * 1e15,
        "gm_ms": p.gm * 1e3,
        "k3_per_v2": p.k3,
        "f1_ghz": p.f1 / 1e9,
        "q1": p.q1,
        "g_tank_ms": p.g_tank * 1e3,
        "c_tank_ff": p.c_tank * 1e15,
        "l_tank_nh": p.l_tank * 1e9,
        "c_a_ff": p.c_a * 1e15,
        "c_b_ff": p.c_b * 1e15,
        "e_n_nv": p.e_n * 1e9,
        "i_n_pa": p.i_n * 1e12,
    }


def low_figures(transistors, model, parameters):
    s21 = results.db(results.at_tone(transistors.freq, transistors.s21))
    s21_model = results.db(results.at_tone(model.freq, model.s21))
    p = parameters
    return {
        "s21_low_db": s21,
        "s21_low_model_db": s21_model,
        "s21_low_error_db": s21_model - s21,
        "s11_low_db": results.db(results.at_tone(transistors.freq, transistors.s11)),
        "s11_low_model_db": results.db(results.at_tone(model.freq, model.s11)),
        "nf_low_db": results.at_tone(transistors.freq, transistors.nf_db),
        "nf_low_model_db": results.at_tone(model.freq, model.nf_db),
        "r_in_low_ohm": p.r_in,
        "c_in_low_ff": p.c_in * 1e15,
        "r_bypass_ohm": p.r_bypass,
        "c_bypass_ff": p.c_bypass * 1e15,
        "g_tank_low_ms": p.g_tank * 1e3,
        "c_tank_low_ff": p.c_tank * 1e15,
        "l_tank_low_nh": p.l_tank * 1e9,
        "c_b_low_ff": p.c_b * 1e15,
    }


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; the fit runs inside the sign-off")
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        if not TOP.is_file():
            raise ModelError(f"{TOP} is not there; run from the project's root")
        sizes = results.read_sizes(SIZES, ("l_g", "c_a", "c_b", "l_out"))
        application = fit.Application(l_g=sizes["l_g"], temperature_c=results.header_temperature(header.read_text()))

        # transistors
        for name in ("forward.dat", "reverse.dat", "noise.dat", "tone.dat"):
            (folder / name).unlink(missing_ok=True)
        spice.run(decks.transistor_small_signal(header, netlist, TOP.resolve(), application), folder,
                  "transistors_small_signal", SIMULATION_TIMEOUT_S)
        transistors = results.read_small_signal(folder, application)
        spice.run(decks.transistor_tone(header, netlist, TOP.resolve(), application), folder,
                  "transistors_tone", SIMULATION_TIMEOUT_S)
        emf, gain = results.read_tone(folder / "tone.dat")

        # transistors in low gain
        low_folder = folder / "low"
        low_folder.mkdir(exist_ok=True)
        for name in ("forward.dat", "reverse.dat", "noise.dat"):
            (low_folder / name).unlink(missing_ok=True)
        spice.run(decks.transistor_low_gain(header, netlist, TOP.resolve(), application), low_folder,
                  "transistors_low_gain", SIMULATION_TIMEOUT_S)
        transistors_low = results.read_small_signal(low_folder, application)
        two_port = results.read_two_port(low_folder, application)

        # fit
        parameters = fit.fit(transistors.fit_input(), application, sizes["c_a"])
        control = fit.response(parameters, application, [decks.TONE_HZ]).control[0]
        parameters = parameters._replace(k3=fit.fit_cubic(emf, gain, control))
        (folder / "lna_model.card").write_text(parameters.model_card() + "\n")
        start = fit.LowParameters(**LOW_START, l_tank=sizes["l_out"], c_a=sizes["c_a"], c_b=sizes["c_b"])
        parameters_low = fit.fit_low(two_port, start)
        (folder / "lna_model_low.card").write_text(parameters_low.model_card() + "\n")

        # model in the same application circuit, from the compiled file that the sign-off loads
        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        for name in ("forward.dat", "reverse.dat", "noise.dat", "two_tone.dat"):
            (model_folder / name).unlink(missing_ok=True)
        spice.run(decks.model_small_signal(parameters, application), model_folder, "model_small_signal",
                  SIMULATION_TIMEOUT_S)
        model = results.read_small_signal(model_folder, application)
        spice.run(decks.model_two_tone(parameters, application), model_folder, "model_two_tone",
                  SIMULATION_TIMEOUT_S)
        iip3_dbm = results.read_two_tone(model_folder / "two_tone.dat", application)

        # model in low gain
        model_low_folder = folder / "model_low"
        model_low_folder.mkdir(exist_ok=True)
        for name in ("forward.dat", "reverse.dat", "noise.dat"):
            (model_low_folder / name).unlink(missing_ok=True)
        spice.run(decks.model_low_gain(parameters_low, application), model_low_folder, "model_low_gain",
                  SIMULATION_TIMEOUT_S)
        model_low = results.read_small_signal(model_low_folder, application)

        printed = figures(transistors, model, parameters, iip3_dbm)
        printed.update(low_figures(transistors_low, model_low, parameters_low))
        for name, value in printed.items():
            print(f"{name} = {value:.6g}")
    except (ModelError, BudgetError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
