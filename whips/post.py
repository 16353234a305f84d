"""Command line of a bench's post script, which signoff runs after each run of the deck."""

import os
import sys

from whips.errors import WhipsError


def main(stage, deck, measure, argv):
    """`deck` prints the bench deck; no argument prints the figures of the run in $SIGNOFF_DIR.

    MEASURE(folder, vdd, corner) returns the figures, a value or a list of values by name,
    and the reasons any other figure could not be measured. A figure left out this way
    fails its rows as not measured, while a failure of the run itself exits 1 and voids them
    all.
    """
    if argv == ["deck"]:
        sys.stdout.write(deck())
        return 0
    try:
        if argv:
            raise WhipsError(stage, f"usage: python3 -m whips.{stage} [deck]")
        folder = os.environ.get("SIGNOFF_DIR")
        vdd = os.environ.get("SIGNOFF_VDD")
        corner = os.environ.get("SIGNOFF_CORNER")
        if not folder or not vdd or not corner:
            raise WhipsError(stage, "SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER must be set")
        found, problems = measure(folder, float(vdd), corner)
    except (WhipsError, ValueError) as error:
        print(f"whips {stage}: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"whips {stage}: not measured, {problem}", file=sys.stderr)
    for name, value in found.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    return 0
