"""The Liberty parser: groups, simple and complex attributes, strings, continuations, comments,
and garbled input that must fail with its line number."""

from pathlib import Path

import pytest

from lucidflop.errors import LucidflopError
from lucidflop.liberty.parse import (
    LibertyError,
    find_cell_text,
    floats,
    parse_file,
    parse_text,
    read_header_text,
)

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty"


def test_groups_and_attributes():
    text = """library (lib1) {
    time_unit : "1ns" ;
    capacitive_load_unit (1.0, "pf") ;
    define(driver_model,library,string);
    /* a comment
       over two lines */
    cell ("c1") {
        area : 2.5 ;
        ff ("IQ","IQ_N") { next_state : "D" ; clocked_on : "CLK" ; }
        pin (A) { direction : input ; }
    }
}
"""
    (lib,) = parse_text(text)
    assert (lib.kind, lib.args) == ("library", ("lib1",))
    assert lib.simple("time_unit") == "1ns"
    assert lib.complex("capacitive_load_unit") == ("1.0", "pf")
    assert lib.complex("define") == ("driver_model", "library", "string")
    (cell,) = lib.subgroups("cell")
    assert cell.line == 7
    assert cell.simple("area") == "2.5"
    assert cell.subgroups("ff")[0].args == ("IQ", "IQ_N")
    assert cell.subgroups("ff")[0].simple("clocked_on") == "CLK"
    assert cell.subgroups("pin")[0].simple("direction") == "input"
    assert cell.attr_lines == [8]


def test_string_and_line_continuations():
    text = (
        'library (l) {\n'
        '  cell (c) {\n'
        '    t () {\n'
        '      index_2("0.0005, 0.02, \\\n'
        '0.16");\n'
        '      values("1, 2, 3", \\\n'
        '             "4, 5, 6");\n'
        '    }\n'
        '    area : 1 ;\n'
        '  }\n'
        '}\n'
    )
    (lib,) = parse_text(text)
    cell = lib.subgroups("cell")[0]
    t = cell.subgroups("t")[0]
    assert floats(t.complex("index_2"), "x", "index_2") == [0.0005, 0.02, 0.16]
    assert t.complex("values") == ("1, 2, 3", "4, 5, 6")
    # lines after the continuations are still counted
    assert cell.line_of("area") == 9


def test_missing_file():
    with pytest.raises(LibertyError, match="not found"):
        parse_file(CASES / "no_such_file.lib")


def test_error_is_a_lucidflop_error():
    assert issubclass(LibertyError, LucidflopError)


def test_unbalanced_brace_names_line():
    with pytest.raises(LibertyError, match=r"garbled_brace\.lib:10: group library \(garbled_brace\) opened on line 2 is never closed"):
        parse_file(CASES / "garbled_brace.lib")


def test_extra_closing_brace_names_line():
    with pytest.raises(LibertyError, match=r"garbled_extra_brace\.lib:6: expected a group name, found '\}'"):
        parse_file(CASES / "garbled_extra_brace.lib")


def test_line_that_parses_as_nothing_names_line():
    with pytest.raises(LibertyError, match=r"garbled_line\.lib:5: 'this' is followed by 'line'"):
        parse_file(CASES / "garbled_line.lib")
    # reading the one cell finds the same line
    text = (CASES / "garbled_line.lib").read_text()
    with pytest.raises(LibertyError, match=r":5: "):
        find_cell_text(text, "c1", "garbled_line.lib")


@pytest.mark.parametrize(
    "text, line, message",
    [
        ('library (l) {\n  a : 1 ;\n  b : 2\n}\n', 4, "expected ';' after b : 2"),
        ('library (l) {\n  a : 1 ;\n  /* never closed\n}\n', 3, "comment `/\\*` is never closed"),
        ('library (l) {\n  a : "abc ;\n}\n', 2, "string is never closed"),
        ('library (l) {\n  a (1, 2 ;\n}\n', 2, "expected ',' or '\\)'"),
        ('library (l) {\n\n  a (1) {\n  }\n  b : \\x ;\n}\n', 5, "unexpected character"),
        ('library (l) {\n  a : ;\n}\n', 2, "expected a value for a"),
        ('library (l) {\n  pin (A) ,\n}\n', 2, "expected ';' or '\\{'"),
        ("", 1, "no group found"),
    ],
)
def test_garbled_text_names_line(text, line, message):
    with pytest.raises(LibertyError, match=rf"^t\.lib:{line}: .*{message}"):
        parse_text(text, "t.lib")


def test_attribute_given_twice_is_an_error():
    (lib,) = parse_text('library (l) {\n  a : 1 ;\n  a : 2 ;\n}\n', "t.lib")
    with pytest.raises(LibertyError, match=r"t\.lib:3: attribute a given twice"):
        lib.simple("a")


def test_header_text_stops_before_first_cell():
    # the text after the first cell is garbage: the header reader never looks at it
    text = 'library (l) {\n  time_unit : "1ns" ;\n  cell (c) {\n  @@@ garbage\n'
    lib = read_header_text(text, "t.lib")
    assert lib.simple("time_unit") == "1ns"
    assert lib.subgroups("cell") == []


def test_header_text_with_stray_brace_fails():
    text = 'library (l) {\n  time_unit : "1ns" ;\n}\n}\n'
    with pytest.raises(LibertyError, match=r"t\.lib:4: "):
        read_header_text(text, "t.lib")


def test_find_cell_by_name():
    text = (CASES / "garbled_brace.lib").read_text()
    cell = find_cell_text(text, "c1", "g.lib")
    assert cell.args == ("c1",) and cell.line == 4
    with pytest.raises(LibertyError, match="no cell 'nokit_dff'"):
        find_cell_text(text, "nokit_dff", "g.lib")
    twice = text + '\n    cell ("c1") { area : 1.0; }\n'
    with pytest.raises(LibertyError, match="defined 2 times"):
        find_cell_text(twice, "c1", "g.lib")


def test_floats_rejects_non_numbers():
    assert floats(("0.01, 0.5", "1.5"), "x", "index_1") == [0.01, 0.5, 1.5]
    with pytest.raises(LibertyError, match="'0.5x' is not a number"):
        floats("0.01, 0.5x", "x", "index_1")
    with pytest.raises(LibertyError, match="holds no number"):
        floats(" , ", "x", "index_1")
