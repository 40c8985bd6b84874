import os
import shutil
import subprocess
from pathlib import Path

from budget import BudgetError
from budget.process import kit_models

TIMEOUT_S = 120


class SimulationError(BudgetError):
    pass


def run(deck_text, folder, name, timeout_s=TIMEOUT_S, init=None):
    """Runs one deck in batch mode and returns its log; any ngspice error is raised.

    With init, ngspice starts from those lines alone, written to the folder's own start-up file.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    environment = dict(os.environ)

    # The sign-off points ngspice at its own start-up file. By hand the kit's file is copied
    # beside the deck, and it needs PDK to name the kit.
    if init is not None:
        (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in init))
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    elif not environment.get("SPICE_USERINIT_DIR"):
        init = kit_models().parent / ".spiceinit"
        if not init.is_file():
            raise SimulationError(f"the kit has no ngspice start-up file at {init}")
        shutil.copyfile(init, folder / ".spiceinit")
        environment["PDK"] = "ihp-sg13g2"

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran longer than {timeout_s} s on {deck}") from None
    text = result.stdout + result.stderr
    log.write_text(text)

    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail} (log in {log})")
    return text
