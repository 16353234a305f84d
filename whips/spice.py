"""ngspice sessions: the deck header, one batch run, and the figures it prints."""

import math
import os
from pathlib import Path
import re
import subprocess
import tomllib

from whips.errors import WhipsError
from whips.kit import kit_file

LIMITS = Path("signoff") / "whips.limits.toml"
NGSPICE_RUN_LIMIT = 600
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b|\berror:", re.I)


def specification(root):
    path = Path(root) / LIMITS
    if not path.is_file():
        raise WhipsError("spice", f"no specification {path}")
    return tomllib.loads(path.read_text())


def corner(root, name):
    spec = specification(root)
    for entry in spec.get("corner", []):
        if entry["name"] == name:
            return entry
    known = ", ".join(entry["name"] for entry in spec.get("corner", []))
    raise WhipsError("spice", f"unknown corner {name} (the specification has {known})")


def options(root):
    text = specification(root).get("spice", {}).get("options")
    if not text:
        raise WhipsError("spice", "the specification gives no [spice] options")
    return text


def header(root, entry, title):
    models = kit_file("spice", "libs.tech/combined/sky130.lib.spice", "device models")
    return "\n".join([f"* {title}", *model_section(models, entry["process"]),
                      f".temp {entry['temp']}", f".option {options(root)}", ""])


def model_section(models, process):
    """The kit's .lib section for PROCESS, with its includes made absolute."""
    lines = []
    inside = False
    for line in models.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if inside and words[:1] == [".endl"]:
            return lines
        if inside and words:
            if words[0] == ".include":
                lines.append(f'.include "{models.parent / words[1].strip(chr(34))}"')
            elif not words[0].startswith("*"):
                lines.append(line)
    raise WhipsError("spice", f"{models} has no complete .lib section {process}")


def start_up():
    """The kit's ngspice start-up lines (HSPICE compatibility for its models) and one thread."""
    path = kit_file("spice", "libs.tech/ngspice/spinit", "ngspice start-up file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def run(deck, folder, expected):
    """Run DECK in FOLDER and return the EXPECTED figures it printed as 'name = value'."""
    return parse(session(deck, folder), expected)


def session(deck, folder):
    """Run DECK in batch mode in FOLDER, with the kit's start-up lines and one thread, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(start_up())
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        # line-buffered and merged, so every error stays beside the line printed before it
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=NGSPICE_RUN_LIMIT, stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        raise WhipsError("spice", "stdbuf or ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise WhipsError("spice", f"ngspice did not finish {path} within {NGSPICE_RUN_LIMIT} s")
    log = result.stdout
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise WhipsError("spice", f"ngspice failed on {path} (exit {result.returncode}), see {folder / 'ngspice.log'}")
    return log


def parse(log, expected):
    """Figures printed as 'name = value'; a missing, repeated or garbled one fails naming it."""
    figures = {}
    for line in log.splitlines():
        if ERROR.search(line):
            raise WhipsError("spice", f"ngspice reported an error: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, text = match.groups()
        if name in figures:
            raise WhipsError("spice", f"figure {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise WhipsError("spice", f"figure {name} is not a number: {line.strip()}")
        if not math.isfinite(value):
            raise WhipsError("spice", f"figure {name} is not finite: {line.strip()}")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise WhipsError("spice", f"ngspice printed no figure {missing[0]}")
    return figures
