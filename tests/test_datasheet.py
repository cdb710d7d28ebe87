"""The datasheet's rows table (keisense/views/datasheet.py)."""

import pytest

from keisense.views.datasheet import (ROWS_BEGIN, ROWS_END, DatasheetError, margin, read_limits, read_values,
                                      rows_table, write_doc)

CORNERS = ["tt", "ss_hot", "ff_hot"]
LIMITS = [{"name": "resolve_time", "min": None, "max": 400.0, "unit": "ps"},
          {"name": "offset_3sigma", "min": -30.0, "max": 30.0, "unit": "mV"}]


def _values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return str(path)


@pytest.mark.parametrize("row, value, wanted", [
    ({"min": None, "max": 400.0}, 399.0, 1.0),
    ({"min": None, "max": 400.0}, 400.5, -0.5),
    ({"min": 6.0, "max": None}, 5.9, -0.1),
    ({"min": -30.0, "max": 30.0}, 30.01, -0.01),
    ({"min": -30.0, "max": 30.0}, -30.01, -0.01),
    ({"min": -30.0, "max": 30.0}, 10.0, 20.0),
])
def test_the_margin_is_the_distance_inside_the_nearer_bound(row, value, wanted):
    assert margin({"name": "r", **row}, value) == pytest.approx(wanted)


def test_a_row_without_a_bound_has_no_margin():
    with pytest.raises(DatasheetError, match="no bound"):
        margin({"name": "r", "min": None, "max": None}, 1.0)


@pytest.mark.parametrize("lines", [
    ["resolve_time,tt,583.3,ps,layout", "resolve_time,ss_hot,799.5,ps,layout", "resolve_time,ff_hot,436.5,ps,layout"],
    ["resolve_time,ff_hot,436.5,ps,layout", "resolve_time,ss_hot,799.5,ps,layout", "resolve_time,tt,583.3,ps,layout"],
])
def test_the_worst_corner_is_found_in_either_order(tmp_path, lines):
    lines += ["offset_3sigma,\"tt temp=27, 3sigma of 40 samples\",-22.9,mV,layout",
              "offset_3sigma,\"tt temp=27, 3sigma of 40 samples\",32.0,mV,layout"]
    table = rows_table(LIMITS, read_values(_values(tmp_path, lines)), CORNERS)
    assert "| 799.5 at ss_hot | -399.5 ps | missed |" in table
    # of the two bounds' values at 27 C, the one past +30 mV
    assert "| 32 at 27 C | -2 mV | missed |" in table


def test_per_sample_lines_are_left_out(tmp_path):
    found = read_values(_values(tmp_path, ["offset_bracket_edge,tt temp=-40 sample 1,0.0,,layout",
                                           "resolve_time,tt,583.3,ps,layout"]))
    assert list(found) == ["resolve_time"]


def test_a_row_the_run_did_not_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no value of row offset_3sigma"):
        rows_table(LIMITS, read_values(_values(tmp_path, ["resolve_time,tt,583.3,ps,layout"])), CORNERS)


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(DatasheetError, match="has no number"):
        read_values(_values(tmp_path, ["resolve_time,tt,fast,ps,layout"]))


def test_a_place_that_names_no_corner_fails(tmp_path):
    values = read_values(_values(tmp_path, ["resolve_time,xx_hot,583.3,ps,layout",
                                            "offset_3sigma,\"tt temp=27, 3sigma of 40 samples\",1,mV,layout"]))
    with pytest.raises(DatasheetError, match="names no corner"):
        rows_table(LIMITS, values, CORNERS)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        read_values(str(tmp_path / "none.csv"))


def test_the_locked_limits_give_the_binding_rows():
    limits, corners = read_limits()
    assert [row["name"] for row in limits][:2] == ["offset_sigma", "offset_3sigma"]
    assert "stretch" not in " ".join(row["name"] for row in limits)
    assert corners[0] == "tt" and len(corners) == 9


def test_the_table_replaces_what_stands_between_the_markers(tmp_path):
    doc = tmp_path / "sheet.md"
    doc.write_text(f"head\n{ROWS_BEGIN}\nold table\n{ROWS_END}\ntail\n")
    write_doc(str(doc), "| new |", "made by a run")
    text = doc.read_text()
    assert "old table" not in text and "| new |" in text and text.startswith("head\n") and text.endswith("tail\n")


@pytest.mark.parametrize("text", ["no markers\n", f"{ROWS_END}\n{ROWS_BEGIN}\n", f"{ROWS_BEGIN}\n{ROWS_BEGIN}\n{ROWS_END}\n"])
def test_a_datasheet_without_one_pair_of_markers_fails(tmp_path, text):
    doc = tmp_path / "sheet.md"
    doc.write_text(text)
    with pytest.raises(DatasheetError, match="one pair of row markers"):
        write_doc(str(doc), "| new |", "run")
