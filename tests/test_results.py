# Results table tests

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pytest  # noqa: E402
from results import figures_by_corner, replace_section  # noqa: E402


def record(row, where, value, unit="mV"):
    return {"row": row, "where": where, "value": value, "unit": unit, "netlist": "schematic"}


def test_corner_figure_is_kept():
    table = figures_by_corner([record("noise", "ff_hot", "88.49", "uV")])
    assert table == {"noise": {"ff_hot": ("88.49", "uV")}}


def test_largest_sample_wins_in_both_orders():
    low, high = record("trim", "tt sample 2", "0.031"), record("trim", "tt sample 7", "0.318")
    assert figures_by_corner([low, high])["trim"]["tt"][0] == "0.318"
    assert figures_by_corner([high, low])["trim"]["tt"][0] == "0.318"


def test_sigma_entry_is_kept_and_other_places_are_skipped():
    table = figures_by_corner([record("trim_spread", "ss_cold, sigma of 20 samples", "1.21"),
                               record("gain", "unknown_corner", "4.0", "")])
    assert table == {"trim_spread": {"ss_cold": ("1.21", "mV")}}


def test_section_between_markers_is_replaced():
    text = "head\n<!-- a -->\nold\n<!-- b -->\ntail\n"
    assert replace_section(text, "<!-- a -->", "<!-- b -->", "new", "doc") == \
        "head\n<!-- a -->\nnew\n<!-- b -->\ntail\n"


def test_missing_or_reversed_markers_are_refused():
    with pytest.raises(ValueError):
        replace_section("no markers", "<!-- a -->", "<!-- b -->", "new", "doc")
    with pytest.raises(ValueError):
        replace_section("<!-- b --> x <!-- a -->", "<!-- a -->", "<!-- b -->", "new", "doc")
