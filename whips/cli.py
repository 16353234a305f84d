"""Command line of the WHIPS generator."""

import os
from pathlib import Path
import sys
import time

import click

from whips.errors import WhipsError


def _fail(error):
    click.echo(f"whips: {error}", err=True)
    sys.exit(1)


@click.group()
def main():
    """WHIPS cell generator."""


@main.command()
@click.option("--pdk-root", default=lambda: os.environ.get("PDK_ROOT", ""), help="kit root (default $PDK_ROOT)")
@click.option("--pdk", default=lambda: os.environ.get("PDK", "sky130A"), help="kit name (default $PDK)")
@click.option("--output", default="tech/template.toml", type=click.Path(dir_okay=False))
def template(pdk_root, pdk, output):
    """Measure the row template from the kit's own cells."""
    from whips.template import build_template, write_template
    try:
        if not pdk_root:
            raise WhipsError("template", "PDK_ROOT is not set")
        write_template(build_template(pdk_root, pdk), output)
    except WhipsError as error:
        _fail(error)
    click.echo(f"wrote {output}")


@main.command()
@click.argument("cell")
@click.option("--root", default=".", type=click.Path(file_okay=False), help="project root")
@click.option("--cells", default=None, type=click.Path(file_okay=False), help="folder of cell sources (default ROOT/cells)")
@click.option("--build", "build_dir", default=None, type=click.Path(file_okay=False), help="output folder (default ROOT/build)")
def synth(cell, root, cells, build_dir):
    """Draw CELL from CELLS/CELL/CELL.cdl into BUILD (mag, gds, lef)."""
    from whips.synth import synthesize
    try:
        result = synthesize(Path(root), cell, cells, build_dir)
    except WhipsError as error:
        _fail(error)
    placement = result["placement"]
    routed = result["route"]
    click.echo(f"{cell}: {len(placement.columns)} columns, {sum(placement.breaks)} diffusion breaks, "
               f"{result['width'] / 200:.2f} um wide ({result['extra_sites']} sites added for routing); "
               f"place {placement.status}, route {routed.status} after {routed.rounds} rounds "
               f"from {routed.pool} trees")


def summary(result):
    figures = result["figures"]
    if result["kind"] == "pulse":
        tables = figures["tables"]
        return (f"CLK to P {tables['clk_p_rise'][0][0] * 1000:.1f} ps rising and {tables['clk_p_fall'][0][0] * 1000:.1f} ps "
                f"falling at the first grid point")
    if result["kind"] not in ("flop", "latch"):
        return ", ".join(f"{k} {v:.4g}" for k, v in sorted(figures.items()))
    tables, constraints = figures["tables"], figures["constraints"]
    return (f"clock-to-Q {tables['clk_q_rise'][0][0] * 1000:.1f} and {tables['clk_q_fall'][0][0] * 1000:.1f} ps, "
            f"setup {constraints['setup_rise'][0][0] * 1000:.0f} and {constraints['setup_fall'][0][0] * 1000:.0f} ps, "
            f"hold {constraints['hold_rise'][0][0] * 1000:.0f} and {constraints['hold_fall'][0][0] * 1000:.0f} ps "
            "at the first grid point")


@main.command()
@click.argument("cells", nargs=-1, required=True)
@click.option("--corner", "corners", multiple=True, required=True, help="corner name from the specification")
@click.option("--kit", is_flag=True, help="CELLS are kit cells described in tech/kit, for the datasheets")
@click.option("--root", default=".", type=click.Path(file_okay=False), help="project root")
def char(cells, corners, kit, root):
    """Characterise CELLS on their extracted netlists at each CORNER."""
    from whips.char import characterise
    try:
        for corner in corners:
            for cell in cells:
                start = time.monotonic()
                result = characterise(Path(root), cell, corner, kit)
                click.echo(f"{cell} {corner}: {summary(result)} ({time.monotonic() - start:.1f} s wall)")
    except WhipsError as error:
        _fail(error)


@main.command()
@click.argument("cells", nargs=-1, required=True)
@click.option("--corner", "corners", multiple=True, required=True, help="corner name from the specification")
@click.option("--input-point", "input_points", multiple=True, type=int,
              help="input point of the constraint tables (default the middle)")
@click.option("--jobs", default=1, type=click.IntRange(1), help="ngspice runs side by side, one thread each")
@click.option("--root", default=".", type=click.Path(file_okay=False), help="project root")
def reference(cells, corners, input_points, jobs, root):
    """Search every constraint entry of CELLS again at fine solver steps and compare."""
    from whips.reference import compare
    misses = 0
    try:
        for corner in corners:
            for cell in cells:
                for row in compare(Path(root), cell, corner, input_points, jobs):
                    ramp = "" if row["input_ns"] is None else f", input {row['input_ns'] * 1e3:g} ps"
                    verdict = "agrees" if row["agrees"] else "MISSES"
                    each = ", ".join(f"{name} {value:.1f}" for name, value in row["histories"].items())
                    click.echo(f"{cell} {corner} {row['arc']} at clock {row['clock_ns'] * 1e3:g} ps{ramp}: "
                               f"table {row['table_ps']:.1f} ps, reference {row['reference_ps']:.1f} ps "
                               f"(after {each}), {verdict}")
                    misses += not row["agrees"]
    except WhipsError as error:
        _fail(error)
    if misses:
        _fail(f"{misses} constraint entries lie further than 5 % or 2 ps from their reference")


@main.command()
@click.argument("cells", nargs=-1, required=True)
@click.option("--corner", required=True, help="corner name from the specification")
@click.option("--output", required=True, type=click.Path(dir_okay=False))
@click.option("--root", default=".", type=click.Path(file_okay=False), help="project root")
def liberty(cells, corner, output, root):
    """Write the Liberty library of CELLS at CORNER from their characterisation."""
    from whips.liberty import write
    try:
        write(Path(root), corner, cells, output)
    except WhipsError as error:
        _fail(error)
    click.echo(f"wrote {output}")


@main.command()
@click.argument("cells", nargs=-1, required=True)
@click.option("--corner", required=True, help="corner whose characterisation gives the specify values")
@click.option("--output", required=True, type=click.Path(dir_okay=False))
@click.option("--root", default=".", type=click.Path(file_okay=False), help="project root")
def verilog(cells, corner, output, root):
    """Write the Verilog models of CELLS, flops with specify blocks from their characterisation."""
    from whips.verilog import write
    try:
        write(Path(root), corner, cells, output)
    except WhipsError as error:
        _fail(error)
    click.echo(f"wrote {output}")


@main.command()
@click.option("--run", "run_name", required=True, help="the sign-off run the figures come from, as the sheet names it")
@click.option("--cell", default=None, help="a flop, set beside --kit (default: the switch cells)")
@click.option("--kit", default="sky130_fd_sc_hd__dfxtp_1", help="the kit's counterpart of --cell")
@click.option("--output", default=None, type=click.Path(dir_okay=False))
@click.option("--root", default=".", type=click.Path(file_okay=False), help="project root")
def datasheet(run_name, cell, kit, output, root):
    """Write a datasheet: the switch cells' from the last sign-off run, or a flop's beside the kit's."""
    from whips.datasheet import flop_sheet, switch_sheet
    output = output or f"doc/datasheets/{cell or 'switch_cells'}.md"
    try:
        text = flop_sheet(Path(root), run_name, cell, kit) if cell else switch_sheet(Path(root), run_name)
    except WhipsError as error:
        _fail(error)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    click.echo(f"wrote {output}")


if __name__ == "__main__":
    main()
