* header_ron.sp    on-resistance of HEADER_8 from its extracted netlist
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/ivsleep_header_8.spice
.temp 27
.option num_threads=1

Vvdd   VDD   0 1.8
Vkvdd  KVDD  0 1.8
Vsleep SLEEP 0 0
Vvpwr  VPWR  0 1.75
X1 SLEEP KVDD VDD 0 VPWR ivsleep_header_8

.control
op
let ron = 0.05 / abs(i(Vvpwr))
echo "ron_ohm = $&ron"
.endc
.end
