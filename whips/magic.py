"""Magic Tcl for a drawn cell, and the batch run that writes its views."""

from pathlib import Path
import shutil
import subprocess
import tempfile

from whips.errors import WhipsError
from whips.kit import kit_file

# wells and wires before contacts, since paint over a contact replaces it
PAINT_ORDER = [
    "nwell", "pwell", "ndiff", "pdiff", "poly", "nfet", "nfetlvt", "pfet", "pfethvt",
    "locali", "metal1", "metal2", "ndiffc", "pdiffc", "polycont", "viali", "via1",
]

MAGIC_RUN_LIMIT = 300


def script(cell, shapes, labels, properties, outputs):
    """Magic Tcl that paints SHAPES, labels the ports and writes OUTPUTS."""
    lines = [
        "drc off",
        "snap internal",
        f"cellname rename (UNNAMED) {cell}",
        f"load {cell} -force",
    ]
    by_layer = {}
    for rect in shapes:
        if rect.layer not in PAINT_ORDER:
            raise WhipsError("magic", f"no Magic layer for {rect.layer}")
        by_layer.setdefault(rect.layer, set()).add((rect.x0, rect.y0, rect.x1, rect.y1))
    for layer in PAINT_ORDER:
        lines.append(f"# {layer}")
        for x0, y0, x1, y1 in sorted(by_layer.get(layer, ())):
            lines.append(f"box {x0} {y0} {x1} {y1}")
            lines.append(f"paint {layer}")

    lines.append("# ports")
    for label in labels:
        x0, y0, x1, y1 = label["box"]
        lines.append(f"box {x0} {y0} {x1} {y1}")
        lines.append(f"label {label['name']} FreeSans 100 0 0 0 c {label['layer']}")
        lines.append(f"port {label['name']} make {label['index']}")
        lines.append(f"port {label['name']} class {label['class']}")
        lines.append(f"port {label['name']} use {label['use']}")

    lines.append("# abstract")
    for key, value in properties.items():
        lines.append(f'property {key} "{value}"')
    lines += [
        "select top cell",
        f"save {outputs['mag']}",
        f"gds write {outputs['gds']}",
        f"lef write {outputs['lef']}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def run(cell, text, destinations, header):
    """Run TEXT in batch Magic and move the views into place only if all came out."""
    rc = kit_file("magic", "libs.tech/magic/sky130A.magicrc", "Magic start-up file")
    if shutil.which("magic") is None:
        raise WhipsError("magic", "magic is not on PATH")

    with tempfile.TemporaryDirectory(prefix=f"whips_{cell}_") as work:
        work = Path(work)
        names = {kind: work / Path(path).name for kind, path in destinations.items()}
        (work / f"{cell}.tcl").write_text(script_with_outputs(text, names))
        try:
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), f"{cell}.tcl"],
                cwd=work, capture_output=True, text=True, timeout=MAGIC_RUN_LIMIT,
                stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise WhipsError("magic", f"Magic did not finish {cell} within {MAGIC_RUN_LIMIT} s")
        log = result.stdout + result.stderr
        (work / "magic.log").write_text(log)
        problems = [line for line in log.splitlines() if line.lower().startswith("error") or "problems occurred" in line]
        if result.returncode != 0 or problems:
            raise WhipsError("magic", f"Magic failed on {cell}: {problems[:3] or result.returncode}")
        for kind, path in names.items():
            if not path.is_file() or path.stat().st_size == 0:
                raise WhipsError("magic", f"Magic wrote no {kind} for {cell}")
        fix_gds_dates(names["gds"])
        lef = names["lef"]
        lef.write_text(header + "\n" + lef.read_text())
        for kind, path in names.items():
            target = Path(destinations[kind])
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)


def script_with_outputs(text, names):
    for kind, path in names.items():
        text = text.replace("{" + kind + "}", str(path.name))
    return text


FIXED_DATE = (2000, 1, 1, 0, 0, 0)


def fix_gds_dates(path):
    """Give every library and structure header one fixed date.

    Magic stamps the GDS with the time of the run, so two builds of the same
    cell would differ; the rebuilt views must equal the committed ones.
    """
    data = bytearray(Path(path).read_bytes())
    stamp = b"".join(value.to_bytes(2, "big") for value in FIXED_DATE * 2)
    offset = 0
    while offset + 4 <= len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        if length < 4:
            break
        if data[offset + 2] in (0x01, 0x05) and length == 28:
            data[offset + 4:offset + 28] = stamp
        offset += length
    Path(path).write_bytes(bytes(data))
