# ------------------------------------------------------------------
# test_spec.py    spec.yaml reader and the rows it writes
# ------------------------------------------------------------------
import subprocess
import tomllib
from pathlib import Path

import pytest
import yaml

from ivsleep import spec

ROOT = Path(__file__).resolve().parents[1]


def target(**changes):
    row = {"name": "header_8_droop", "figure": "header_load.header_8_droop_mv",
           "max": 80, "unit": "mV", "about": "droop at rated load",
           "basis": "tests/cases/spec/header_load.sp"}
    row.update(changes)
    return {key: value for key, value in row.items() if value is not None}


def loads(tmp_path, *targets):
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump({"targets": list(targets)}))
    return spec.load(path)


# ---- the committed spec ------------------------------------------

def test_committed_spec_matches_generated_rows():
    rows = tomllib.loads(spec.to_toml(spec.load(ROOT / "spec.yaml")))
    source = yaml.safe_load((ROOT / "spec.yaml").read_text())["targets"]
    assert [r["name"] for r in rows["spec"]] == [t["name"] for t in source]
    for row, raw in zip(rows["spec"], source):
        assert row.get("max") == raw.get("max") and row.get("min") == raw.get("min")
    assert sorted(b["name"] for b in rows["bench"]) == sorted(
        {t["figure"].split(".")[0] for t in source})


def test_generated_rows_pass_signoff_validate(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.spec.toml").write_text(spec.to_toml(spec.load(ROOT / "spec.yaml")))
    limits = (ROOT / "signoff" / "ivsleep.limits.toml").read_text()
    (tmp_path / "signoff" / "x.limits.toml").write_text(limits)
    (tmp_path / "signoff" / "x.toml").write_text(
        'include = ["signoff/x.limits.toml", "signoff/x.spec.toml"]\n'
        '[library]\ncells = []\n')
    result = subprocess.run(["signoff", "validate", "signoff/x.toml"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def test_at_values_reach_the_row(tmp_path):
    rows = loads(tmp_path, target(at={"kvdd_ratio": [0.95, 1.05]}))
    text = spec.to_toml(rows)
    assert "at     = {kvdd_ratio = [0.95, 1.05]}" in text


# ---- bounds ------------------------------------------------------

def test_min_below_max(tmp_path):
    loads(tmp_path, target(min=79.99, max=80))
    with pytest.raises(spec.SpecError, match="not below"):
        loads(tmp_path, target(min=80, max=80))


def test_min_alone_and_max_alone(tmp_path):
    assert loads(tmp_path, target(max=None, min=0.85))[0]["min"] == 0.85
    assert loads(tmp_path, target())[0]["max"] == 80


def test_no_bound_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no min or max"):
        loads(tmp_path, target(max=None))


def test_text_bound_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="not a number"):
        loads(tmp_path, target(max="80 mV"))


# ---- missing and garbled input -----------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError):
        spec.load(tmp_path / "none.yaml")


def test_garbled_yaml_fails(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text("targets: [name: x\n")
    with pytest.raises(spec.SpecError):
        spec.load(path)


def test_empty_list_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="empty"):
        loads(tmp_path)


def test_missing_basis_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="basis"):
        loads(tmp_path, target(basis=None))


def test_unknown_key_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="unknown"):
        loads(tmp_path, target(typ=3))


def test_figure_needs_a_bench(tmp_path):
    with pytest.raises(spec.SpecError, match="BENCH.NAME"):
        loads(tmp_path, target(figure="header_8_droop_mv"))


def test_duplicate_name_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="twice"):
        loads(tmp_path, target(), target())


def test_at_must_hold_lists(tmp_path):
    with pytest.raises(spec.SpecError, match="lists of numbers"):
        loads(tmp_path, target(at={"kvdd_ratio": 0.95}))


def test_cli_fails_without_writing(tmp_path):
    out = tmp_path / "out.toml"
    assert spec.main([str(tmp_path / "none.yaml"), str(out)]) == 1
    assert not out.exists()
