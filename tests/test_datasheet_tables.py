# ---------------------------------------------------------------------------
# tests/test_datasheet_tables.py   power against held code of the datasheet
# ---------------------------------------------------------------------------

import pytest

from scripts import datasheet_tables as tables


def write_run(folder, name, code, power, fail=0):
    path = folder / name
    path.mkdir(parents=True)
    (path / "run.log").write_text(f"some ngspice line\ncode = {code}\ncal_fail = {fail}\npower_mw = {power}\n")


def test_power_follows_samples_in_number_order(tmp_path):
    write_run(tmp_path, "tt", 21, 4.5)
    write_run(tmp_path, "tt_sample_10", 30, 5.0)
    write_run(tmp_path, "tt_sample_2", 17, 4.0)
    text = tables.power_table(tmp_path, "the run")
    rows = [line.strip() for line in text.splitlines() if line.strip().startswith(("* -", "- "))]
    assert rows.index("* - sample 2") < rows.index("* - sample 10")
    assert "4.50 mW on average" in text
    assert "deviation of 0.71 mW" in text
    assert "- 17" in text and "- 5.00" in text


def test_missing_power_fails(tmp_path):
    write_run(tmp_path, "tt", 21, 4.5)
    write_run(tmp_path, "tt_sample_1", 30, 5.0)
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "run.log").write_text("code = 12\ncal_fail = 0\n")
    with pytest.raises(tables.TableError, match="power_mw"):
        tables.power_table(tmp_path, "the run")


def test_one_sample_is_no_spread(tmp_path):
    write_run(tmp_path, "tt", 21, 4.5)
    write_run(tmp_path, "tt_sample_1", 30, 5.0)
    with pytest.raises(tables.TableError, match="fewer than two"):
        tables.power_table(tmp_path, "the run")
