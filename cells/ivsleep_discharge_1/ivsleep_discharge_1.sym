v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ivsleep_discharge_1.sym    VPWR pull-down symbol
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 0 -60 0 {}
L 4 -40 -60 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 40 -60 40 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SLEEP dir=in}
B 5 -42.5 -62.5 -37.5 -57.5 {name=KVDD dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=VPWR dir=inout}
T {SLEEP} -55 -7 0 0 0.15 0.15 {}
T {KVDD} -40 -35 0 0 0.15 0.15 {hcenter=true}
T {VDD} 0 -35 0 0 0.15 0.15 {hcenter=true}
T {VPWR} 40 -35 0 0 0.15 0.15 {hcenter=true}
T {VGND} 0 22 0 0 0.15 0.15 {hcenter=true}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {@symname} 10 45 0 0 0.2 0.2 {layer=13}
