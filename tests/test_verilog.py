import json
import shutil
from pathlib import Path

import pytest

from whips import verilog
from whips.errors import WhipsError

ROOT = Path(__file__).parent.parent
CORNER = "tt_025C_1v80"
CELL = "whips__tspcpf_1"


def project(tmp_path, figures):
    shutil.copytree(ROOT / "cells" / CELL, tmp_path / "cells" / CELL)
    if figures is not None:
        folder = tmp_path / "build" / "char" / CORNER / CELL
        folder.mkdir(parents=True)
        (folder / "figures.json").write_text(json.dumps({"kind": "flop", "figures": figures}))
    return tmp_path


def figures():
    grid = [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6], [0.7, 0.8, 0.9]]
    return {"tables": {"clk_q_rise": grid, "clk_q_fall": grid, "clear_q_fall": grid},
            "constraints": {**{name: grid for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall",
                                                         "recovery", "removal")},
                            "pulse_high": [0.07, 0.08, 0.09], "pulse_low": [0.5, 0.6, 0.7]}}


def test_specify_takes_the_middle_entries(tmp_path):
    text = verilog.model(project(tmp_path, figures()), CELL, CORNER)
    assert "(posedge CLK => (Q +: D)) = (0.500, 0.500);" in text
    assert "$width(posedge CLK, 0.080);" in text and "$width(negedge CLK, 0.600);" in text
    assert "$recrem(negedge SLP, posedge CLK, 0.500, 0.500);" in text
    assert text.rstrip().endswith("endmodule")


def test_even_index_takes_the_lower_middle():
    assert verilog.entry([[1, 2], [3, 4]]) == 1
    assert verilog.entry([5, 6, 7, 8]) == 6


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(WhipsError) as error:
        verilog.model(project(tmp_path, None), CELL, CORNER)
    assert CELL in str(error.value)


def test_missing_table_fails(tmp_path):
    broken = figures()
    del broken["constraints"]["removal"]
    with pytest.raises(WhipsError) as error:
        verilog.model(project(tmp_path, broken), CELL, CORNER)
    assert "removal" in str(error.value)


def test_model_with_two_modules_fails(tmp_path):
    root = project(tmp_path, figures())
    path = root / "cells" / CELL / f"{CELL}.v"
    path.write_text(path.read_text() + "\nmodule extra;\nendmodule\n")
    with pytest.raises(WhipsError):
        verilog.model(root, CELL, CORNER)
