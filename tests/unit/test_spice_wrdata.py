"""read_wrdata on hand-written files in the shape ngspice-45 writes (wr_singlescale, wr_vecnames)."""

import numpy as np
import pytest

from lucidflop.errors import LucidflopError
from lucidflop.spice.wrdata import WrdataError, read_wrdata

HEADER = " time            v(q)            v(x1.a_891_413#)\n"
ROWS = (
    " 0.00000000e+00  1.79999999e+00  1.79999986e+00 \n"
    " 2.00000000e-14  1.79999999e+00  1.79999986e+00 \n"
    " 4.00000000e-14 -1.20000000e-03  9.00000000e-01 \n"
)
VECTORS = ["v(q)", "v(x1.a_891_413#)"]


def write(tmp_path, text):
    path = tmp_path / "deck.wrdata"
    path.write_text(text)
    return path


def test_reads_columns_under_the_names_asked(tmp_path):
    waves = read_wrdata(write(tmp_path, HEADER + ROWS), VECTORS)
    assert list(waves) == ["time", "v(q)", "v(x1.a_891_413#)"]
    np.testing.assert_array_equal(waves["time"], [0.0, 2e-14, 4e-14])
    np.testing.assert_array_equal(waves["v(q)"], [1.79999999, 1.79999999, -1.2e-3])
    np.testing.assert_array_equal(waves["v(x1.a_891_413#)"], [1.79999986, 1.79999986, 0.9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WrdataError, match="no wrdata file"):
        read_wrdata(tmp_path / "none.wrdata", VECTORS)


def test_empty_file_fails(tmp_path):
    with pytest.raises(WrdataError, match="empty"):
        read_wrdata(write(tmp_path, "\n"), VECTORS)


@pytest.mark.parametrize(
    "text, said",
    [
        (HEADER + ROWS + "Error: no such vector q\n", "columns"),  # a text line
        (HEADER + ROWS + " 6.0e-14  1.0e+00\n", "line 5 has 2 columns"),  # a short row
        (HEADER + ROWS.replace("9.00000000e-01", "9.0e-01x"), "not a number"),
        (HEADER + ROWS.replace("9.00000000e-01", "nan"), "not a number"),
        (HEADER + ROWS.replace("4.00000000e-14", "2.00000000e-14"), "time does not increase at line 4"),
        (HEADER + ROWS.replace("4.00000000e-14", "1.00000000e-14"), "time does not increase at line 4"),
        (" time v(x1.a_891_413#) v(q)\n" + ROWS, "header"),  # the columns in the other order
        (ROWS, "header"),  # no header line (wr_vecnames not set)
        (HEADER + ROWS.splitlines(keepends=True)[0], "1 data rows"),  # one row: an aborted tran
        (HEADER + ROWS.replace(" 2.00000000e-14", "\n 2.00000000e-14"), "columns"),  # blank line inside
    ],
)
def test_garbled_file_fails(tmp_path, text, said):
    path = write(tmp_path, text)
    with pytest.raises(WrdataError, match=said) as err:
        read_wrdata(path, VECTORS)
    assert str(path) in str(err.value)
    assert isinstance(err.value, LucidflopError)


def test_non_text_file_fails(tmp_path):
    path = tmp_path / "deck.wrdata"
    path.write_bytes(b"\xff\xfe\x00time")
    with pytest.raises(WrdataError, match="not text"):
        read_wrdata(path, VECTORS)


@pytest.mark.parametrize("vectors", [[], ["v(q)", "v(q)"], ["time"], ["v(q) - v(d)"]])
def test_bad_vector_names_are_refused(tmp_path, vectors):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, HEADER + ROWS), vectors)
