v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ivsleep_retdff_1.sym    retention flip-flop symbol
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
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 -40 -80 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
L 4 -60 12 -50 20 {}
L 4 -60 28 -50 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=RETN dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=KVDD dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VGND dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VPWR dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
T {D} -55 -27 0 0 0.15 0.15 {}
T {CLK} -45 13 0 0 0.15 0.15 {}
T {RETN} -55 33 0 0 0.15 0.15 {}
T {Q} 55 -27 0 1 0.15 0.15 {}
T {KVDD} -40 -55 0 0 0.15 0.15 {hcenter=true}
T {VDD} 0 -55 0 0 0.15 0.15 {hcenter=true}
T {VPWR} 40 -55 0 0 0.15 0.15 {hcenter=true}
T {VGND} 0 42 0 0 0.15 0.15 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} 10 65 0 0 0.2 0.2 {layer=13}
