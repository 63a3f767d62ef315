#!/bin/sh
# ------------------------------------------------------------------
# try.sh    draws a study floor plan and checks and times it
# ------------------------------------------------------------------
# Run from the project root as
#   sh cells/ivsleep_retdff_1/study/try.sh PLAN
# with PLAN 40 or 42. Everything goes to build/study/PLAN, except that
# signoff extract writes build/extracted/ivsleep_retdff_1.spice, which
# is copied there and then put back from a fresh `make extract`.
set -eu

plan=$1
study=cells/ivsleep_retdff_1/study
out=build/study/$plan
rm -rf "$out"
mkdir -p "$out/mag" "$out/sch"

# ---- layout and schematic ----------------------------------------
make --no-print-directory template > /dev/null
FLOORPLAN=$study/floorplan_$plan.tcl NETS=$out/nets.txt OUT=$out/mag \
    magic -dnull -noconsole -rcfile tech/ivsleep.magicrc $study/lanes.tcl > "$out/magic.log" 2>&1
python3 $study/circuit.py "$plan" "$out/sch/ivsleep_retdff_1.sch"
cp cells/ivsleep_retdff_1/ivsleep_retdff_1.sym "$out/sch/"
sh tech/netlist.sh ivsleep_retdff_1 "$out/spice" "$out/sch/ivsleep_retdff_1.sch"

# the tap, which the drawn checks place beside the cell
magic -dnull -noconsole -rcfile tech/ivsleep.magicrc cells/ivsleep_tap/ivsleep_tap.tcl > "$out/tap.log" 2>&1
cp build/mag/ivsleep_tap.mag "$out/mag/"
cp lef/ivsleep_tap.lef "$out/"
sh tech/netlist.sh ivsleep_tap "$out/spice"
sed -n 2p "$out/nets.txt"
printf 'path search [concat %s [path search]]\nload ivsleep_retdff_1\nlef write %s/ivsleep_retdff_1.lef\nquit -noprompt\n' \
    "$out/mag" "$out" > "$out/lef.tcl"
magic -dnull -noconsole -rcfile tech/ivsleep.magicrc "$out/lef.tcl" > "$out/lef.log" 2>&1

# ---- drawn checks ------------------------------------------------
cat > "$out/ivsleep.toml" <<TOML
include = ["signoff/ivsleep.limits.toml", "signoff/ivsleep.spec.toml"]
[library]
cells     = ["ivsleep_tap", "ivsleep_retdff_1"]
layout    = "$out/mag/{cell}.mag"
mag_path  = ["$out/mag", "build/mag"]
schematic = "$out/spice/{cell}.spice"
lef       = ["$out/{cell}.lef", "tech/ivsleep_16t.lef"]
tap       = "ivsleep_tap"
joined    = ["VDD"]
TOML
signoff run "$out/ivsleep.toml" --only drc,lvs | tail -3

# ---- timing at ss ------------------------------------------------
signoff extract "$out/ivsleep.toml" ivsleep_retdff_1 > /dev/null
cp build/extracted/ivsleep_retdff_1.spice "$out/extracted.spice"
for part in d retn; do
    python3 $study/estimate.py "$out/extracted.spice" "$out/$part" --part "$part" > "$out/$part.txt" &
done
wait
cat "$out/d.txt" "$out/retn.txt"
