# ------------------------------------------------------------------
# test_netlist.py    xschem netlists of the cells
# ------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = {
    "ivsleep_tap":         "KVDD VDD VGND VPWR",
    "ivsleep_header_8":    "SLEEP KVDD VDD VGND VPWR",
    "ivsleep_headerhvt_8": "SLEEP KVDD VDD VGND VPWR",
    "ivsleep_ssinv_8":     "A SLEEP SLEEP_B KVDD VDD VGND VPWR Y",
    "ivsleep_aobuf_8":     "A KVDD VDD VGND VPWR X",
    "ivsleep_retdff_1":    "CLK D RETN KVDD VDD VGND VPWR Q",
    "ivsleep_discharge_1": "SLEEP KVDD VDD VGND VPWR",
    "ivsleep_fill_1":      "KVDD VDD VGND VPWR",
    "ivsleep_fill_4":      "KVDD VDD VGND VPWR",
}


def netlist(root, cell, outdir, home):
    return subprocess.run(["sh", str(root / "tech" / "netlist.sh"), cell, str(outdir)],
                          capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(home),
                               "PDK_ROOT": "/opt/pdk", "PDK": "sky130A"})


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_port_order_with_empty_home(cell, tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    result = netlist(ROOT, cell, tmp_path, home)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / f"{cell}.spice").read_text()
    assert f".subckt {cell} {PORTS[cell]}\n" in text


def test_ssinv_devices():
    text = (ROOT / "build" / "spice" / "ivsleep_ssinv_8.spice").read_text()
    devices = sorted(line.split()[0] for line in text.splitlines() if line.startswith("X"))
    assert devices == ["XMN1", "XMN2", "XMNS", "XMP1", "XMP2", "XMPS"]
    assert "XMPS n1 SLEEP VPWR VDD sky130_fd_pr__pfet_01v8_hvt" in text
    assert "XMNS m1 SLEEP_B VGND VGND sky130_fd_pr__nfet_01v8 " in text


def test_discharge_device():
    text = (ROOT / "build" / "spice" / "ivsleep_discharge_1.spice").read_text()
    assert "XMN1 VPWR SLEEP VGND VGND sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 m=1\n" in text


def test_unknown_cell_fails(tmp_path):
    result = netlist(ROOT, "ivsleep_none", tmp_path, tmp_path)
    assert result.returncode != 0


def test_missing_symbol_fails(tmp_path):
    for part in ("tech/netlist.sh", "tech/xschemrc"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    source = (ROOT / "cells/ivsleep_header_8/ivsleep_header_8.sch").read_text()
    bad = tmp_path / "cells" / "ivsleep_bad" / "ivsleep_bad.sch"
    bad.parent.mkdir(parents=True)
    bad.write_text(source.replace("sky130_fd_pr/pfet_01v8.sym", "sky130_fd_pr/pfet_none.sym"))
    result = netlist(tmp_path, "ivsleep_bad", tmp_path / "out", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "out" / "ivsleep_bad.spice").exists()
