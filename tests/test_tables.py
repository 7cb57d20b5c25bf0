"""Study table tests."""

import pytest

from regsyn.tables import rst_table, shown, text_table

COLUMNS = ["Corner", "Error (LSB)"]
ROWS = [["tt", "+0.037"], ["ss_cold", "-0.055"]]


def test_text_table_pads_each_column_to_its_widest():
    text = text_table(COLUMNS, ROWS)
    print(text)
    assert text.splitlines() == ["Corner  | Error (LSB)", "--------+------------", "tt      | +0.037",
                                 "ss_cold | -0.055"]


def test_rst_table_writes_its_notes_caption_and_rows():
    text = rst_table(COLUMNS, ROWS, "Pulse error", ["Written by a study."])
    print(text)
    assert text.splitlines() == [".. Written by a study.", "", ".. list-table:: Pulse error", "   :header-rows: 1", "",
                                 "   * - Corner", "     - Error (LSB)", "   * - tt", "     - +0.037", "   * - ss_cold",
                                 "     - -0.055"]


@pytest.mark.parametrize("row", [["tt"], ["tt", "+0.037", "extra"]])
def test_a_row_of_the_wrong_length_fails(row):
    with pytest.raises(ValueError, match="row 1 has"):
        text_table(COLUMNS, [ROWS[0], row])
    with pytest.raises(ValueError, match="row 1 has"):
        rst_table(COLUMNS, [ROWS[0], row], "caption", [])


def test_a_path_shows_from_the_root_when_inside_it(tmp_path):
    (tmp_path / "studies").mkdir()
    assert shown(tmp_path / "studies" / "table.rst", tmp_path) == "studies/table.rst"
    assert shown("/elsewhere/table.rst", tmp_path) == "/elsewhere/table.rst"
