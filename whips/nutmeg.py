"""ngspice control-script pieces for characterisation: searches, measurement lines and their reader.

A session prints one line per result, each starting with a tag:

    @p ARC I J              a transient of ARC at grid point (I, J) starts
    @m NAME I J VALUE       a measurement
    @t ARC I J X OK         one trial of a search
    @s ARC I J PASS FAIL    a search result: least passing and greatest failing offset (ps)
    @e ARC I J REASON       the script gave up on a point
"""

import math
import re

from whips.errors import WhipsError

NO_PASS = 1e9
NO_FAIL = -1e9
ERROR = re.compile(r"^\s*error\b|\berror:|\bmeas\b.*\bfailed!", re.I)
TAGS = ("@p", "@m", "@t", "@s", "@e")


def search(arc, i, j, start, rounds, trial):
    """Lines of a fixed-step search for the least offset X (ps) at which TRIAL sets ok.

    START is a nutmeg expression for the first offset. Each round of ROUNDS is
    (first step, trials, condition): the step halves after every trial, so a
    round of n trials starting at step 2^(n-2) ps ends on a 1 ps bracket and
    reaches START +- (2^(n-1) - 1) ps. A round runs only while nothing is
    bracketed yet and its condition (a nutmeg expression, or None) holds, and
    it starts from START again. The pass offset is left in `found`, or the
    point is given up with an 'e' line.
    """
    open_bracket = f"((hi eq {NO_PASS:g}) or (lo eq {NO_FAIL:g}))"
    lines = [f"* search {arc} {i} {j}", f"let hi = {NO_PASS:g}", f"let lo = {NO_FAIL:g}"]
    for step, count, condition in rounds:
        guard = open_bracket if condition is None else f"({condition}) and {open_bracket}"
        body = [f"let hi = {NO_PASS:g}", f"let lo = {NO_FAIL:g}", f"let x = {start}", f"let step = {step:g}",
                f"repeat {count}"]
        body += ["  " + line for line in trial]
        body += [f'  echo "@t {arc} {i} {j} $&x $&ok"',
                 "  if ok",
                 "    if x lt hi",
                 "      let hi = x",
                 "    end",
                 "    let x = x - step",
                 "  else",
                 "    if x gt lo",
                 "      let lo = x",
                 "    end",
                 "    let x = x + step",
                 "  end",
                 "  let step = step / 2",
                 "end"]
        lines += [f"if {guard}"] + ["  " + line for line in body] + ["end"]
    lines += [f"if {open_bracket}",
              f'  echo "@e {arc} {i} {j} the boundary lies outside every round of the search"',
              "  quit",
              "end",
              f'echo "@s {arc} {i} {j} $&hi $&lo"',
              "let found = hi"]
    return lines


def reference_search(passes, start, rounds):
    """The same search in Python, for checking the control script: (pass, fail) or None."""
    for step, count, condition in rounds:
        if condition is False:
            continue
        high, low, x = NO_PASS, NO_FAIL, start
        for _ in range(count):
            if passes(x):
                high = min(high, x)
                x -= step
            else:
                low = max(low, x)
                x += step
            step /= 2
        if high != NO_PASS and low != NO_FAIL:
            return high, low
    return None


def rounds_for(reach_ps, condition=None):
    """A search round that reaches REACH_PS either side of its start with a last step of 1 ps."""
    count = max(2, math.ceil(math.log2(reach_ps + 1)) + 1)
    return (2.0 ** (count - 2), count, condition)


def read(log):
    """Measurements, search results and trials of a session log; any error line fails naming the point."""
    point = "before the first transient"
    result = {"m": {}, "s": {}, "t": []}
    for number, line in enumerate(log.splitlines(), 1):
        words = line.split()
        if ERROR.search(line) and not (words and words[0] in TAGS):
            raise WhipsError("char", f"ngspice reported an error at {point}: {line.strip()}")
        if not words or words[0] not in TAGS:
            continue
        tag = words[0][1]
        try:
            if tag == "p":
                arc, i, j = words[1], int(words[2]), int(words[3])
                if len(words) != 4:
                    raise ValueError
                point = f"{arc} point ({i}, {j})"
            elif tag == "e":
                raise WhipsError("char", f"{words[1]} point ({words[2]}, {words[3]}): {' '.join(words[4:])}")
            elif tag == "m":
                name, i, j, value = words[1], int(words[2]), int(words[3]), float(words[4])
                if len(words) != 5 or not math.isfinite(value):
                    raise ValueError
                if (name, i, j) in result["m"]:
                    raise WhipsError("char", f"line {number}: {name} ({i}, {j}) printed twice")
                result["m"][name, i, j] = value
            elif tag == "s":
                arc, i, j, high, low = words[1], int(words[2]), int(words[3]), float(words[4]), float(words[5])
                if len(words) != 6:
                    raise ValueError
                result["s"][arc, i, j] = (high, low)
            else:
                arc, i, j, x, ok = words[1], int(words[2]), int(words[3]), float(words[4]), int(float(words[5]))
                if len(words) != 6 or ok not in (0, 1):
                    raise ValueError
                result["t"].append((arc, i, j, x, ok))
        except (IndexError, ValueError):
            raise WhipsError("char", f"line {number} does not parse, at {point}: {line.strip()}")
    return result


def measured(result, name, i, j):
    key = (name, i, j)
    if key not in result["m"]:
        raise WhipsError("char", f"ngspice printed no {name} at point ({i}, {j})")
    return result["m"][key]


def searched(result, arc, i, j):
    key = (arc, i, j)
    if key not in result["s"]:
        raise WhipsError("char", f"ngspice printed no search result for {arc} at point ({i}, {j})")
    high, low = result["s"][key]
    if not high - low <= 1.0 + 1e-6 or high <= low:
        raise WhipsError("char", f"{arc} point ({i}, {j}): the search ended on {low:g} to {high:g} ps, "
                                 "not a 1 ps bracket")
    return high
