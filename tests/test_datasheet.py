import pytest

from whips.datasheet import lookup, parse_liberty
from whips.errors import WhipsError

LIBRARY = """library ("nokit_lib") {
    /* two arcs of one pin */
    cell ("nokit_dff") {
        area : 20.0;
        pin ("Q") {
            timing () {
                cell_rise ("del") {
                    index_1("0.01, 0.05");
                    index_2("0.001, 0.003");
                    values("0.10, 0.20", \\
                        "0.30, 0.40");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
            }
        }
    }
}
"""


def arc():
    return parse_liberty(LIBRARY).find("cell", "nokit_dff").find("pin", "Q").find("timing", related_pin="CLK")


def test_table_at_grid_points_and_between():
    table = arc().find("cell_rise")
    assert lookup(table, 0.01, 0.001) == pytest.approx(0.10)
    assert lookup(table, 0.05, 0.003) == pytest.approx(0.40)
    assert lookup(table, 0.03, 0.002) == pytest.approx(0.25)
    # past the last point the edge pair extends
    assert lookup(table, 0.07, 0.001) == pytest.approx(0.40)


def test_group_that_is_not_one_fails():
    pin = parse_liberty(LIBRARY).find("cell", "nokit_dff").find("pin", "Q")
    with pytest.raises(WhipsError):
        pin.find("timing")
    with pytest.raises(WhipsError):
        pin.find("timing", related_pin="D")


def test_attributes_are_read():
    cell = parse_liberty(LIBRARY).find("cell", "nokit_dff")
    assert cell.attributes["area"] == "20.0"


@pytest.mark.parametrize("text", [LIBRARY[:-4], LIBRARY.replace("area : 20.0;", "area : 20.0"),
                                  "cell (\"x\") { }"])
def test_garbled_liberty_fails(text):
    with pytest.raises(WhipsError):
        parse_liberty(text)


def test_stray_character_fails_naming_its_line():
    with pytest.raises(WhipsError) as error:
        parse_liberty(LIBRARY.replace("area : 20.0;", "area : 20.0 %;").replace("/* two arcs of one pin */",
                                                                                  "/* two arcs\n of one pin */"))
    assert "line 5" in str(error.value)
