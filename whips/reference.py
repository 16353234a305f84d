"""Constraints of a flop or latch from `whips char` beside the same searches at fine solver steps."""

from concurrent.futures import ThreadPoolExecutor
import json
from pathlib import Path

from whips import nutmeg, sequential, spice
from whips.errors import WhipsError
from whips.synth import read_cell

OPTIONS = "reltol=1e-4 trtol=0.15"
LARGEST_STEP = "2p"
SHARE = 0.05
MARGIN_PS = 2.0
# the characterised value is the start, so a near round nearly always brackets
NEAR_REACH_PS = 63


def agrees(value_ps, reference_ps):
    """VALUE lies within 5 % or 2 ps of REFERENCE, whichever is wider."""
    return abs(value_ps - reference_ps) <= max(MARGIN_PS, SHARE * abs(reference_ps))


def characterised(root, corner, cell):
    path = Path(root) / "build" / "char" / corner / cell / "figures.json"
    if not path.is_file():
        raise WhipsError("reference", f"no characterisation {path}; run whips char first")
    try:
        return json.loads(path.read_text())["figures"]
    except (ValueError, KeyError) as error:
        raise WhipsError("reference", f"{path} does not read as figures ({error})") from None


def entries(flop, input_points):
    """(arc, clock point, input point) of every constraint entry at the given input points of the
    tables; a least pulse has no input point and comes once."""
    count = len(flop.constraint_points)
    outside = [point for point in input_points if not 0 <= point < count]
    if not input_points or outside:
        raise WhipsError("reference", f"{flop.name}: input points {list(input_points)} do not lie among {count}")
    found = []
    for arc in sequential.arcs_of(flop):
        for i in range(count):
            if arc in sequential.PULSES:
                found.append((arc, i, 0))
            else:
                found += [(arc, i, point) for point in sorted(set(input_points))]
    return found


def table_value(figures, arc, i, j):
    """The characterised value (ps) of one entry."""
    try:
        values = figures["constraints"][arc]
        value = values[i] if arc in sequential.PULSES else values[i][j]
        return float(value) * 1e3
    except (KeyError, IndexError, TypeError, ValueError):
        raise WhipsError("reference", f"the characterisation has no {arc} entry ({i}, {j})") from None


def delays(flop, figures, i, j):
    """Clock-to-Q and D-to-Q (s) at the entry's transitions and the constraint load, which the trials read."""
    tables = figures["tables"]
    clock, data, load = flop.constraint_points[i], flop.constraint_points[j], flop.constraint_load
    try:
        found = {"rr": tables["clk_q_rise"][clock][load], "rf": tables["clk_q_fall"][clock][load],
                 "rdr": 0.0, "rdf": 0.0}
        if flop.kind == "latch":
            found.update(rdr=tables["d_q_rise"][data][load], rdf=tables["d_q_fall"][data][load])
    except (KeyError, IndexError, TypeError):
        raise WhipsError("reference", f"{flop.name}: the characterisation lacks a delay table") from None
    return {name: float(value) * 1e-9 for name, value in found.items()}


def deck(flop, entry, root, arc, i, j, start_ps, references, history="early"):
    """One entry's search after HISTORY, from START_PS, with the session's trial at the reference settings."""
    circuit = sequential.transient_circuit(flop, entry, root, f"{flop.name} {arc} ({i}, {j}) at fine steps")
    clock, data = flop.constraint_points[i], flop.constraint_points[j]
    data_ramp = flop.clock_transition[clock] if arc in sequential.PULSES else flop.input_transition[data]
    lines = sequential.preamble(flop, entry, len(sequential.states(flop)))
    lines += [f"let i = {i}", f"let j = {j}", f"let cr = {flop.clock_transition[clock] / 0.6:.6g}n",
              f"let ir = {data_ramp / 0.6:.6g}n", f"alter cload = {flop.load[flop.constraint_load]:.6g}p",
              f"option {OPTIONS}", f"let origin = {start_ps:.6g}"]
    lines += [f"let {name} = {value:.6g}" for name, value in references.items()]
    body = sequential.trial_body(flop, arc, largest_step=LARGEST_STEP, history=history)
    rounds = [nutmeg.rounds_for(NEAR_REACH_PS), nutmeg.rounds_for(sequential.WIDE_REACH_PS)]
    if arc in sequential.PULSES:
        lines += sequential.pulse_search(arc, rounds, body)
    else:
        lines += nutmeg.search(arc, "$&i", "$&j", "origin", rounds, body)
    return circuit.removesuffix(".end\n") + "\n".join(lines + [".endc", ".end", ""])


def result_ps(result, arc, i, j):
    floor = result["m"].get((f"{arc}_floor", i, 0)) if arc in sequential.PULSES else None
    return floor if floor is not None else nutmeg.searched(result, arc, i, j)


def run_entry(flop, entry, root, figures, folder, arc, i, j):
    """One entry searched after each of its histories, each in a run of its own; the reference is the worst."""
    start = table_value(figures, arc, i, j)
    found = {}
    for history in sequential.histories(flop, arc):
        text = deck(flop, entry, root, arc, i, j, start, delays(flop, figures, i, j), history)
        result = nutmeg.read(spice.session(text, Path(folder) / history))
        found[history] = result_ps(result, arc, i, j)
    return {"arc": arc, "clock": i, "input": j, "table_ps": start, "reference_ps": max(found.values()),
            "histories": found}


def compare(root, cell, corner, input_points=(), jobs=1):
    """Every constraint entry of CELL at CORNER, at the middle input point unless others are given,
    beside its reference search, one ngspice run per entry in a folder of its own."""
    root = Path(root)
    subckt, data = read_cell(root / "cells", cell)
    flop = sequential.flop_from(cell, subckt.ports, data, root / "build" / "extracted" / f"{cell}.spice")
    entry = spice.corner(root, corner)
    figures = characterised(root, corner, cell)
    index = figures.get("index", {})
    if [index.get("clock_transition"), index.get("input_transition"), index.get("load")] != [
            flop.clock_transition, flop.input_transition, flop.load]:
        raise WhipsError("reference", f"{cell}: the characterisation at {corner} was run on other index ranges "
                                      "than the cell's TOML gives; run whips char again")
    points = list(input_points) or [len(flop.constraint_points) // 2]
    folder = root / "build" / "reference" / corner / cell
    work = [(arc, i, j, folder / f"{arc}_{i}_{j}") for arc, i, j in entries(flop, points)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        rows = list(pool.map(lambda item: run_entry(flop, entry, root, figures, item[3], *item[:3]), work))
    for row in rows:
        row["clock_ns"] = index["constraint_clock"][row["clock"]]
        row["input_ns"] = None if row["arc"] in sequential.PULSES else index["constraint_input"][row["input"]]
        row["agrees"] = agrees(row["table_ps"], row["reference_ps"])
    (folder / "comparison.json").write_text(json.dumps(rows, indent=1) + "\n")
    return rows
