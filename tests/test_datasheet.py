# ==============================================================================
# test_datasheet.py  Tables of the datasheet from a values table
# ==============================================================================

import pytest

from ashmap import datasheet

CASES = datasheet.ROOT / "tests/cases"
ROWS = [{"name": "fs_low", "figure": "trim.ifs_low_ma", "min": 0.97, "max": 1.03, "unit": "mA"},
        {"name": "image", "figure": "image.image_dbc", "max": -40, "unit": "dBc"},
        {"name": "im3", "figure": "model.im3_dbc", "max": -50, "unit": "dBc", "stretch": True}]


def test_values_are_read_by_row():
    values = datasheet.values_of(CASES / "datasheet_values.csv")
    assert [where for where, *_ in values["fs_low"]] == ["tt", "ss_cold", "ff_hot"]
    assert values["image"][1][1] == -62.7


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values_of(CASES / "datasheet_garbled.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values_of(tmp_path / "values.csv")


def test_results_place_each_row_by_source_and_judge_it():
    values = datasheet.values_of(CASES / "datasheet_values.csv")
    text = datasheet.results_table(ROWS, values, {"trim": "extracted", "image": "schematic"})
    lines = text.splitlines()
    fs = lines.index("   * - fs_low (mA)")
    assert lines[fs + 3] == "     - 0.9900 / 1.040 / 1"
    assert lines[fs + 5] == "     - missed"
    image = lines.index("   * - image (dBc)")
    assert lines[image + 2] == "     - -62.70 to -53.70"
    assert lines[image + 5] == "     - met"
    im3 = lines.index("   * - im3 (dBc)")
    assert lines[im3 + 5] == "     - not measured"


@pytest.mark.parametrize("values", [[1.0, 1.05], [1.05, 1.0]])
def test_a_miss_is_found_in_either_order(values):
    entries = [("tt", value, "mA", "") for value in values]
    assert not datasheet.met(entries, ROWS[0])


def test_rf_codes_by_bench_corner_and_range(tmp_path):
    for bench, where, code in (("fund", "tt_range_0", 12), ("fund", "tt_range_1", 13), ("image", "ss_cold_range_0", 23),
                               ("power", "tt", 11)):
        folder = tmp_path / "spec" / bench / where
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"noise\ntrim_code = {code}\n")
    lines = datasheet.rf_codes(tmp_path)
    assert lines[0] == ["tt", "12", "13", "not run", "not run", "11"]
    assert lines[1] == ["ss_cold", "not run", "not run", "23", "not run", "not run"]
