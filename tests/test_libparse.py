# ------------------------------------------------------------------
# test_libparse.py    Liberty reader on good and garbled text
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from ivsleep.libparse import LibertyError, parse, read

CASES = Path(__file__).resolve().parent / "cases" / "liberty"


# ---- good text ---------------------------------------------------

def test_sample_tree():
    library = read(CASES / "sample_tt.lib")
    assert (library.kind, library.name) == ("library", "proto_tt")
    assert [cell.name for cell in library.all("cell")] == [
        "ivsleep_tap", "ivsleep_fill_1", "ivsleep_fill_4", "ivsleep_header_8",
        "ivsleep_headerhvt_8", "ivsleep_ssinv_8", "ivsleep_aobuf_8", "ivsleep_retdff_1",
        "ivsleep_discharge_1"]
    assert library.get("time_unit") == "1ns"
    assert library.complex("capacitive_load_unit") == ("1", "pf")
    assert library.find("operating_conditions").get("voltage") == "1.8"

    cell = library.find("cell", "ivsleep_ssinv_8")
    assert [pin.name for pin in cell.all("pg_pin")] == ["VPWR", "VGND", "VDD", "KVDD"]
    timing = cell.find("pin", "Y").all("timing")[1]
    assert timing.args == []
    assert timing.get("when") == "SLEEP&!SLEEP_B"
    assert timing.get("sdf_cond") == "SLEEP==1'b1&&SLEEP_B==1'b0"
    assert timing.find("cell_rise").complex("values") == ("0.1, 0.2", "0.1, 0.2")
    assert cell.find("pin", "nothing") is None


def test_attributes_keep_their_order():
    group = parse('library (x) { b : 2; a : 1; v (1, "2, 3"); b : 3; }')
    assert group.attrs == [("b", "2"), ("a", "1"), ("v", ("1", "2, 3")), ("b", "3")]
    assert group.get("b") == "2"


def test_comments_and_continued_lines():
    text = ('library (x) {\n'
            '  /* a comment\n     over two lines */\n'
            '  values ("1, 2", \\\n          "3, 4");\n'
            '  index_1 ("0.1, \\\n   0.2");\n'
            '  cell (c) { area : 1.5; }\n'
            '}\n')
    group = parse(text)
    assert group.complex("values") == ("1, 2", "3, 4")
    assert group.complex("index_1")[0].split(",")[1].strip() == "0.2"
    assert group.find("cell", "c").line == 8


# ---- garbled text ------------------------------------------------

def test_unbalanced_brace_names_the_line():
    with pytest.raises(LibertyError, match=r"garbled_brace\.lib:5: pin \(Y\) starts inside pin \(A\)"):
        read(CASES / "garbled_brace.lib")


def test_missing_semicolon_names_the_line():
    with pytest.raises(LibertyError, match=r"garbled_semicolon\.lib:5: missing ;"):
        read(CASES / "garbled_semicolon.lib")


@pytest.mark.parametrize("text, found", [
    ("library (x) {\n  cell (a) { }\n}\n}\n", r":4: a \} closes no group"),
    ("library (x) {\n  cell (a) {\n", r":2: cell \(a\) opened on line 2 is never closed"),
    ("library (x) {\n  a : \"open;\n}\n", r":2: a string is never closed"),
    ("library (x) {\n  /* open\n}\n", r":2: a comment is never closed"),
    ("library (x) {\n  v (1 2);\n}\n", r":2: expected , or \)"),
    ("library (x) {\n  v (1, 2)\n  w : 1;\n}\n", r":2: missing ; or \{"),
    ("library (x) {\n  a : ;\n}\n", r":2: attribute a has no value"),
    ("library (x) {\n  a : 1; \\ b\n}\n", r":2: a backslash not at the end"),
    ("library (x) {\n  a = 1;\n}\n", r":2: expected : or \("),
    ("library (x) { }\nlibrary (y) { }\n", r":2: 'library' follows the end"),
    ("a : 1;\n", r":1: attribute a stands outside any group"),
])
def test_garbled_text_fails_with_a_line(text, found):
    with pytest.raises(LibertyError, match=found):
        parse(text, "t.lib")


def test_empty_text_fails():
    with pytest.raises(LibertyError, match="no Liberty group"):
        parse("  /* nothing */ \n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        read(tmp_path / "absent.lib")
    assert issubclass(LibertyError, ValueError)
