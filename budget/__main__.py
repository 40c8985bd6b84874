import argparse
import sys

from budget import BudgetError
from budget import sizes_file
from budget.process import header_in_force
from budget.run import closed_form_table, evaluate, sizes_table, summary, terms_table

DEFAULT_OUT = "build/budget/sizes.spice"
DEFAULT_WORK = "build/budget/bench"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m budget",
                                     description="Sizes the LNA and prints its noise budget at the corner in force.")
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"sizes file to write (default {DEFAULT_OUT})")
    parser.add_argument("--work", default=DEFAULT_WORK, help="folder of the single-device benches")
    parser.add_argument("--sizes", help="take the sizes from this file instead, and write none")
    arguments = parser.parse_args(argv)

    try:
        given = sizes_file.read(arguments.sizes) if arguments.sizes else None
        result = evaluate(header_in_force(), arguments.work, given)
        print(summary(result))
        print()
        print(sizes_table(result.sizes))
        print()
        print(terms_table(result))
        print()
        print(closed_form_table(result))
        if given is None:
            sizes_file.write(result.sizes, arguments.out)
            print(f"\nwrote {arguments.out}")
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
