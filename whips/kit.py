"""Files of the SKY130 kit under $PDK_ROOT."""

import os
from pathlib import Path

from whips.errors import WhipsError

KIT = "sky130A"


def kit_file(stage, relative, what):
    """Path of RELATIVE inside the kit, or a failure of STAGE naming WHAT is missing."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise WhipsError(stage, "PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / relative
    if not path.is_file():
        raise WhipsError(stage, f"no {what} {path}")
    return path
