# ------------------------------------------------------------------
# test_block.py    block netlist, flow checks and block report
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from ivsleep import block, blockreport

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
BUILD = ROOT / "build" / "block"
SOURCE = ROOT / "block" / "block.yaml"


# ---- netlist generator -------------------------------------------

def source(**changes):
    tree = yaml.safe_load(SOURCE.read_text())
    tree.update(changes)
    return tree


def generate(tmp_path, tree):
    path = tmp_path / "block.yaml"
    path.write_text(yaml.safe_dump(tree))
    return block.verilog(block.load(path), "block/block.yaml")


def test_committed_netlist_is_the_generated_one(tmp_path):
    assert (ROOT / "block" / "ivsleep_block.v").read_text() == generate(tmp_path, source())


def test_netlist_holds_the_block(tmp_path):
    text = generate(tmp_path, source())
    counts = {cell: len(re.findall(rf"^  {cell} ", text, re.M)) for cell in (
        "ivsleep_retdff_1", "ivsleep_ssinv_8", "ivsleep_aobuf_8",
        "ivsleep_header_8", "ivsleep_headerhvt_8", "ivsleep_discharge_1")}
    assert counts == {"ivsleep_retdff_1": 8, "ivsleep_ssinv_8": 8, "ivsleep_aobuf_8": 3,
                      "ivsleep_header_8": 16, "ivsleep_headerhvt_8": 4, "ivsleep_discharge_1": 1}
    assert re.search(r"^  ivsleep_discharge_1 \w+ \(\n    \.SLEEP\(sleep_ao\)\n  \);", text, re.M)
    assert ".D(p1[7])" in text and ".Q(q[7])" in text and ".A(d[7])" in text


def test_one_bit_is_the_least(tmp_path):
    text = generate(tmp_path, source(bits=1))
    assert "input [0:0] d;" in text and text.count("ivsleep_retdff_1 ") == 1
    with pytest.raises(block.BlockError, match="bits"):
        generate(tmp_path, source(bits=0))


def test_a_new_path_cell_is_one_line(tmp_path):
    tree = source()
    tree["path"].append({"cell": "ivsleep_inv_8", "in": "A", "out": "Y"})
    text = generate(tmp_path, tree)
    assert text.count("ivsleep_inv_8 ") == 8 and ".D(p2[3])" in text


@pytest.mark.parametrize("change, message", [
    ({"bits": "8"}, "bits"),
    ({"switches": [{"cell": "ivsleep_header_8", "count": 0}]}, "count"),
    ({"drivers": [{"cell": "ivsleep_aobuf_8", "in": "A", "out": "X",
                   "from": "nowhere", "net": "n"}]}, "not an input port"),
])
def test_bad_source_fails(tmp_path, change, message):
    with pytest.raises(block.BlockError, match=message):
        generate(tmp_path, source(**change))


def test_source_without_switches_fails(tmp_path):
    tree = source()
    del tree["switches"]
    with pytest.raises(block.BlockError, match="no switches"):
        generate(tmp_path, tree)


def test_garbled_or_missing_source_fails(tmp_path):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("module: [unclosed\n")
    with pytest.raises(block.BlockError):
        block.load(garbled)
    with pytest.raises(block.BlockError):
        block.load(tmp_path / "missing.yaml")


# ---- block report on a hand-made case ----------------------------
# Two rows of 10 sites (4.6 um) by 5.44 um: 50.048 um2. Cells without
# the filler: 1.84 x 5.44 + 0.92 x 5.44 = 15.0144 um2, a utilisation of
# 0.3. Net a runs 2 um and then 3 um on met1; net b is not routed.

def tiny(minimum=8.0, def_text=None, tmp_path=None):
    path = CASES / "tiny.def"
    if def_text is not None:
        path = tmp_path / "tiny.def"
        path.write_text(def_text)
    return blockreport.report(path, CASES / "lef", CASES / "spice", minimum, 5.44)


def test_report_figures_by_hand():
    figures, failures = tiny()
    assert figures["rows"] == 2
    assert figures["core_area_um2"] == pytest.approx(50.048)
    assert figures["cell_area_um2"] == pytest.approx(15.0144)
    assert figures["utilisation"] == pytest.approx(0.3)
    assert figures["header_um_pfet_01v8"] == pytest.approx(8.0)
    assert figures["header_um_pfet_01v8_hvt"] == pytest.approx(1.0)
    assert figures["wire_um"] == pytest.approx(5.0)
    assert failures == []


def test_header_width_just_short_fails():
    figures, failures = tiny(minimum=8.01)
    assert len(failures) == 1 and "block_header_count" in failures[0]


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("COMPONENTS 3 ;", "COMPONENTS 4 ;"), "declares 4"),
    (lambda t: t.replace("+ PLACED ( 1920 6440 ) FS ", ""), "unplaced"),
    (lambda t: re.sub(r"COMPONENTS.*END COMPONENTS\n", "", t, flags=re.S), "no COMPONENTS"),
    (lambda t: t.replace("NETS 2 ;", "NETS 3 ;"), "declares 3"),
    (lambda t: re.sub(r"^ROW .*\n", "", t, flags=re.M), "no ROW"),
    (lambda t: t.replace("ivsleep_inv_t", "ivsleep_nolef_t"), "no LEF"),
])
def test_garbled_def_fails(tmp_path, edit, message):
    text = edit((CASES / "tiny.def").read_text())
    with pytest.raises(blockreport.ReportError, match=message):
        tiny(def_text=text, tmp_path=tmp_path)


def test_report_command_fails_without_inputs(tmp_path):
    status = blockreport.main([str(CASES / "block.yaml"), str(tmp_path / "missing.def"),
                               "--lef", str(CASES / "lef"), "--spice", str(CASES / "spice")])
    assert status == 1
    (tmp_path / "empty.yaml").write_text("{}\n")
    status = blockreport.main([str(tmp_path / "empty.yaml"), str(CASES / "tiny.def"),
                               "--lef", str(CASES / "lef"), "--spice", str(CASES / "spice")])
    assert status == 1


# ---- flow checks on a copy ---------------------------------------

def flow_copy(tmp_path):
    """The flow's inputs in a scratch tree, as make block leaves them."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "block", copy / "block")
    shutil.copytree(ROOT / "platform", copy / "platform")
    shutil.copytree(ROOT / "lef", copy / "lef")
    (copy / "tech").mkdir()
    shutil.copy(ROOT / "tech" / "ivsleep_16t.lef", copy / "tech")
    python = sys.executable
    subprocess.run([python, "-m", "ivsleep.template", "tcl", str(ROOT / "template" / "ivsleep_16t.yaml"),
                    str(copy / "build" / "template" / "ivsleep_16t.tcl")], check=True, cwd=ROOT)
    subprocess.run([python, "-m", "ivsleep.block", str(SOURCE),
                    str(copy / "build" / "block" / "ivsleep_block.v")], check=True, cwd=ROOT)
    return copy


def run_flow(copy):
    env = dict(os.environ, BLOCK_THREADS="1")
    return subprocess.run(["openroad", "-exit", "-no_init", "block/flow.tcl"], cwd=copy, env=env,
                          capture_output=True, text=True, timeout=900)


def test_flow_without_a_lef_fails_clearly(tmp_path):
    copy = flow_copy(tmp_path)
    (copy / "lef" / "ivsleep_ssinv_8.lef").unlink()
    result = run_flow(copy)
    assert result.returncode != 0
    assert "flow: no LEF for cell ivsleep_ssinv_8" in result.stdout + result.stderr


def planted_run(tmp_path, name):
    """The flow on a copy with one of tests/faults applied."""
    copy = flow_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / name
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result = run_flow(copy)
    assert result.returncode != 0
    return result.stdout, result.stdout + result.stderr


def test_flow_stops_on_a_split_vpwr(tmp_path):
    stdout, log = planted_run(tmp_path, "block_vpwr_split.patch")
    assert "flow: supply net VPWR is not one piece" in log
    assert "block route" not in stdout


def test_flow_stops_on_the_kit_platform_connections(tmp_path):
    stdout, log = planted_run(tmp_path, "block_sky130hd_connections.patch")
    assert "VPWR and VDD on one net (VDD)" in log
    assert "KVDD is on no net" in log
    assert "block grid" not in stdout


def test_flow_stops_on_vpwr_tied_to_kvdd(tmp_path):
    stdout, log = planted_run(tmp_path, "block_vpwr_on_kvdd.patch")
    assert "VPWR and KVDD on one net (KVDD)" in log
    assert "VPWR and VDD" not in log
    assert "block grid" not in stdout


# ---- the block that make block built -----------------------------

def built(name):
    path = BUILD / name
    assert path.exists(), f"{path} is missing: run make block"
    return path.read_text()


def test_block_has_six_rows_and_the_header_width():
    figures = dict(line.split() for line in built("report.txt").splitlines())
    assert int(figures["rows"]) >= 6
    assert float(figures["header_um_pfet_01v8"]) >= 256


def test_every_supply_net_is_one_piece():
    log = built("flow.log")
    for net in ("VPWR", "VGND", "VDD", "KVDD"):
        assert f"All shapes on net {net} are connected." in log


def test_wire_length_agrees_with_openroad():
    figures = dict(line.split() for line in built("report.txt").splitlines())
    log = built("flow.log")
    table = log.split("Detailed route wire length by layer:")[1]
    layers = re.findall(r"^(?:li1|met\d)\s+([\d.]+)um", table, re.M)
    assert layers, "no wire length table in flow.log"
    openroad = sum(float(value) for value in layers)
    assert float(figures["wire_um"]) == pytest.approx(openroad, rel=0.01)


def test_gds_without_a_cell_layout_fails(tmp_path):
    copy = tmp_path / "project"
    (copy / "build" / "block").mkdir(parents=True)
    shutil.copytree(ROOT / "build" / "mag", copy / "build" / "mag")
    shutil.copytree(ROOT / "tech", copy / "tech")
    shutil.copytree(ROOT / "block", copy / "block")
    shutil.copy(BUILD / "ivsleep_block.def", copy / "build" / "block")
    (copy / "build" / "mag" / "ivsleep_fill_1.mag").unlink()
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", "tech/ivsleep.magicrc",
                             "block/gds.tcl"], cwd=copy, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "gds: no layout build/mag/ivsleep_fill_1.mag" in result.stdout + result.stderr
    assert not (copy / "build" / "block" / "ivsleep_block.gds").exists()
