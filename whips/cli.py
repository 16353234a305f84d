"""Command line of the WHIPS generator."""

import os
from pathlib import Path
import sys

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
def synth(cell, root):
    """Draw CELL from cells/CELL/CELL.cdl into build/ (mag, gds, lef)."""
    from whips.synth import synthesize
    try:
        result = synthesize(Path(root), cell)
    except WhipsError as error:
        _fail(error)
    placement = result["placement"]
    click.echo(f"{cell}: {len(placement.columns)} columns, {sum(placement.breaks)} diffusion breaks, "
               f"{result['width'] / 200:.2f} um wide; place {placement.status}, route {result['route'].status}")


if __name__ == "__main__":
    main()
