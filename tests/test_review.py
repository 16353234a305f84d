"""Cases from the second review of the plan that can be run before their parts exist."""

from pathlib import Path

import pytest

from whips import spice

ROOT = Path(__file__).parent.parent


def rail_leak(tmp_path, corner):
    netlist = ROOT / "build" / "extracted" / "whips__zswp_4.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make first"
    entry = spice.corner(ROOT, corner)
    body = (Path(__file__).parent / "cases" / "rail_leak.sp").read_text().replace("{vdd}", str(entry["vdd"]))
    deck = spice.header(ROOT, entry, "rail leak") + f'.include "{netlist}"\n' + body
    return spice.run(deck, tmp_path, ["settled_frac", "short_sleep_frac"])


def test_short_sleep_leaves_vddv_in_band_where_the_settled_point_is_not(tmp_path):
    # at ff a sleep of 100 cycles leaves VDDV above 95 % of VDD, so a wakeup timed after it
    # reads zero with any header; from the settled sleep point the rail is out of its band
    figures = rail_leak(tmp_path, "ff_100C_1v95")
    assert figures["short_sleep_frac"] > 0.95
    assert figures["settled_frac"] < 0.95


def test_settled_vddv_stays_in_band_at_tt(tmp_path):
    # hvt channel leakage is so small at 25 C that VDDV never leaves its band: a zero wakeup
    # at tt is a true result, accepted because the settled rail is inside the band
    figures = rail_leak(tmp_path, "tt_025C_1v80")
    assert figures["settled_frac"] > 0.95
