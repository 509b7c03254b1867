# ==============================================================================
# test_values.py     row values that the make targets read
# ==============================================================================

import pytest

from luzrc import values

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_row_value_known_answer(tmp_path):
    path = write(tmp_path, "spur,tt,41.5,,schematic\nlock_typical,tt,1,,schematic\n")
    assert values.row_value(path, "lock_typical") == 1.0
    assert values.row_value(path, "spur") == pytest.approx(41.5)


def test_row_value_first_of_two(tmp_path):
    path = write(tmp_path, "spur,tt,41.5,,schematic\nspur,ss,38,,schematic\n")
    assert values.row_value(path, "spur") == pytest.approx(41.5)
    path = write(tmp_path, "spur,ss,38,,schematic\nspur,tt,41.5,,schematic\n")
    assert values.row_value(path, "spur") == pytest.approx(38)


@pytest.mark.parametrize("text", ["", "spur,tt,,,schematic\n", "power,tt,1.2,,schematic\n"])
def test_row_value_missing(tmp_path, text):
    assert values.row_value(write(tmp_path, text), "spur") is None


def test_row_value_no_file(tmp_path):
    assert values.row_value(tmp_path / "none.csv", "spur") is None


def test_row_value_garbled(tmp_path):
    with pytest.raises(ValueError):
        values.row_value(write(tmp_path, "spur,tt,forty,,schematic\n"), "spur")


def test_main_exit_codes(tmp_path, capsys):
    path = str(write(tmp_path, "lock_typical,tt,0,,schematic\n"))
    assert values.main([path, "lock_typical", "locked"]) == 0
    assert values.main([path, "lock_typical", "locked", "1"]) == 1
    assert values.main([path, "spur", "spur"]) == 1
    assert "not measured" in capsys.readouterr().out
