# ------------------------------------------------------------------
# test_kitcompare.py    table reading of the kit comparison
# ------------------------------------------------------------------
"""Bilinear reading against hand values, and the failures of the comparison."""

import pytest

from ivsleep import kitcompare, libparse

TABLE = """
cell_rise (t) {
  index_1 ("0.1, 0.3");
  index_2 ("0.01, 0.05");
  values ("1.0, 3.0", "2.0, 8.0");
}
"""


def test_lookup_is_bilinear():
    group = libparse.parse(TABLE)
    assert kitcompare.lookup(group, 0.1, 0.01) == pytest.approx(1.0)
    assert kitcompare.lookup(group, 0.3, 0.05) == pytest.approx(8.0)
    # half way on both: (1 + 3 + 2 + 8) / 4
    assert kitcompare.lookup(group, 0.2, 0.03) == pytest.approx(3.5)
    # slew runs along rows, load along columns
    assert kitcompare.lookup(group, 0.1, 0.05) == pytest.approx(3.0)
    assert kitcompare.lookup(group, 0.3, 0.01) == pytest.approx(2.0)


def test_lookup_outside_the_table_fails():
    group = libparse.parse(TABLE)
    with pytest.raises(kitcompare.CompareError, match="outside"):
        kitcompare.lookup(group, 0.31, 0.03)


def test_missing_kit_cell_fails(tmp_path, monkeypatch, capsys):
    lib = tmp_path / "nokit__tt_025C_1v80.lib"
    lib.write_text("library (nokit) {\n}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert kitcompare.main(["--lib", str(lib)]) == 1
    assert "kitcompare:" in capsys.readouterr().err
