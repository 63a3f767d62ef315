# ivsleep

ivsleep is a SKY130 standard-cell library for power-gated domains that must
still run fast. It holds header switches, always-on buffers, a retention
flip-flop and the plain, forced-stack and sleepy-stack logic behind them, on
a 16-track row of its own (site ivsleep_16t, 0.46 um by 5.44 um). Every cell
is drawn by a Magic Tcl generator from the row template and has an xschem
schematic. VDD (the true supply) and KVDD (the always-on supply) must both be
up whenever either is, with KVDD within 5% of VDD, because every PMOS body
sits in the N-well on VDD and the headers, not VDD, switch a domain off for
retention.

## 1. Set-up

A machine of the project's kind (the chip image, with Magic, Netgen, xschem, OpenROAD,
Yosys, Icarus Verilog, ngspice, KLayout and the sky130A PDK under PDK_ROOT) needs
nothing else. Each
command below installs the Python packages that it needs with pip.

| Command      | What it does |
|--------------|--------------|
| `make`       | builds every view of the library into build/ |
| `make lib`   | characterises every cell at tt and ss into build/lib, and writes the Verilog models into build/verilog |
| `make block` | places and routes the power-gated block into build/block, with its GDS, figures and a picture |
| `make kit`   | extracts and characterises the kit flops that doc/characterisation.rst section 6 compares, into build/kit; `make kit-update` copies their Liberty into kit/ |
| `make check` | builds the views, extracts and characterises the cells, builds the block, runs pytest and runs `signoff run signoff/ivsleep.toml` whole |

`make check` is the test command, and .ci/run calls it. It prints the time
that each stage took.

The project needs the `signoff` command, which judges what the project has
built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in signoff/pending with its reason, and that list
also names every cell, bench, fault and corner that is not built yet.

## 2. Layout of the repository

The folders are given in the following table.

| Folder     | Contents |
|------------|----------|
| template/  | row template (ivsleep_16t.yaml) and the Magic drawing procedures |
| block/     | block netlist source and its generated Verilog, OpenROAD flow, GDS and picture scripts |
| platform/  | the library's OpenROAD platform addition (global connections, supply check, power grid, settings) and Yosys recipe; doc/using.rst |
| cells/     | one folder for each cell: schematic, symbol, layout generator and its generated .mag |
| tech/      | site LEF, and the Magic, Netgen and xschem set-up pointing into PDK_ROOT |
| ivsleep/   | Python package: template reader, spec rows, block netlist and report, characteriser, Liberty and Verilog writers |
| benches/   | ngspice benches that signoff runs on the extracted cells |
| lef/       | LEF abstracts written by Magic |
| lib/       | Liberty at tt_025C_1v80 and ss_100C_1v60, written by ivsleep/liberty.py |
| verilog/   | Verilog models, written from the typical Liberty and the cell descriptions by ivsleep/verilog.py |
| signoff/   | sign-off configuration, locked limits, generated spec rows, pending list |
| kit/       | extraction script, descriptions and Liberty of the kit flops that doc/characterisation.rst, section 6, compares |
| tests/     | pytest, tests/cases/ (decks and inputs written here), tests/faults/ (fault patches and planted test bugs) |
| doc/       | design review table, hand checks, block report, characterisation, use in OpenROAD and Yosys |

spec.yaml holds the design targets of the speed figures, each with the
calculation or schematic run that set it. ivsleep/spec.py turns it into the
[[spec]] rows of signoff/ivsleep.spec.toml.

Views in lef/, lib/, verilog/, tech/ivsleep_16t.lef, cells/*/*.mag,
block/ivsleep_block.v and benches/power_cycle.sp are generated. `make update`
copies fresh ones over them, and signoff's rebuilt check compares them with a
fresh build. The power cycle bench is written by ivsleep/powercycle.py from
the block's Verilog, so that it instances exactly the block's cells
(doc/power_cycle.rst). The block's Verilog holds its supply connections
under USE_POWER_PINS, and the OpenROAD flow reads a copy without them
(doc/block.rst).

## 3. Characterisation

Each cell folder holds a short description (CELL.yaml) of the cell's pins,
supplies and function. The characteriser runs ngspice on the netlist that
`signoff extract` writes, and takes any other cell in the same way:

    python -m ivsleep.characterise --cell NAME --netlist PATH --corner CORNER \
        [--describe NAME.yaml] [--corners FILE.toml] [--out NAME.json] [-j JOBS]
    python -m ivsleep.liberty --corner CORNER --cells NAME,... --out FILE.lib
    python -m ivsleep.verilog FILE.lib --descriptions "cells/{cell}/{cell}.yaml" --out DIR

The corners are read from signoff/ivsleep.limits.toml. doc/characterisation.rst
gives the grids, thresholds and the definitions of each figure, and
`python -m ivsleep.kitcompare --corner CORNER` sets the cells beside their
nearest sky130_fd_sc_hd cells.

## 4. Tools

The views are built with xschem, Magic and ngspice, as the plan names them.
The block is placed and routed by OpenROAD on the sky130hd platform's
technology LEF, found through FLOW_HOME (/opt/orfs/flow on the chip image),
and streamed to GDS by Magic from the cells' own layouts.
LVS runs inside signoff, which extracts with Magic and compares with Netgen.
The OpenROAD flow's `make lvs` is not used, because its deck cannot read the
kit's CDL. tech/netgen_setup.tcl points Netgen at the kit's set-up for a run
outside signoff while a cell is being drawn.
