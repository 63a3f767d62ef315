v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ivsleep_aobuf_8.sym    always-on buffer symbol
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
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -40 -80 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
L 4 -15 -15 -15 15 {}
L 4 -15 -15 15 0 {}
L 4 -15 15 15 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=KVDD dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VGND dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
T {A} -55 -7 0 0 0.15 0.15 {}
T {X} 55 -7 0 1 0.15 0.15 {}
T {KVDD} -40 -55 0 0 0.15 0.15 {hcenter=true}
T {VDD} 0 -55 0 0 0.15 0.15 {hcenter=true}
T {VPWR} 40 -55 0 0 0.15 0.15 {hcenter=true}
T {VGND} 0 42 0 0 0.15 0.15 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} 10 65 0 0 0.2 0.2 {layer=13}
