import argparse
import sys
from collections import defaultdict
from pathlib import Path

SPEC = "build/signoff/lna/spec"
STARTED = ("run.log.cmd", "command.log.cmd")
FINISHED = ("post.log", "run.log", "command.log")


class UnreadRun(Exception):
    """A run folder that cannot give its time."""


def run_seconds(folder):
    """Time of one run, from signoff's command file to the last log that the run wrote.

    A deck's run starts at run.log.cmd and ends at its post script's log, and a command bench's
    run at command.log.cmd and command.log.
    """
    found = [folder / name for name in STARTED if (folder / name).is_file()]
    if not found:
        raise UnreadRun(f"{folder}: neither {' nor '.join(STARTED)}, so the run's start is unknown")
    started = found[0]
    for name in FINISHED:
        finished = folder / name
        if finished.is_file():
            seconds = finished.stat().st_mtime - started.stat().st_mtime
            if seconds < 0:
                raise UnreadRun(f"{folder}: {name} is older than {started.name}")
            return seconds
    raise UnreadRun(f"{folder}: neither {' nor '.join(FINISHED)}, so the run never ended")


def bench_seconds(spec):
    """{bench: (runs, seconds)} over every run folder of a sign-off's spec section."""
    spec = Path(spec)
    if not spec.is_dir():
        raise UnreadRun(f"{spec}: no such folder")
    totals = defaultdict(lambda: [0, 0.0])
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            totals[bench.name][0] += 1
            totals[bench.name][1] += run_seconds(run)
    if not totals:
        raise UnreadRun(f"{spec}: no run folders")
    return {name: tuple(value) for name, value in totals.items()}


def table(totals):
    """A Markdown table of runs and minutes a bench, longest first, and the total."""
    lines = ["| bench | runs | minutes |", "|---|---|---|"]
    for name, (runs, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {runs} | {seconds / 60:.1f} |")
    runs = sum(runs for runs, _ in totals.values())
    seconds = sum(seconds for _, seconds in totals.values())
    lines.append(f"| all | {runs} | {seconds / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.runtime",
                                     description="Sums the time of every bench run of a whole sign-off run.")
    parser.add_argument("spec", nargs="?", default=SPEC, help=f"the run's spec folder (default {SPEC})")
    arguments = parser.parse_args(argv)
    try:
        print(table(bench_seconds(arguments.spec)))
    except UnreadRun as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
