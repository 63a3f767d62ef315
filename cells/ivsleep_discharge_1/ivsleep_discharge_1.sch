v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ivsleep_discharge_1.sch    VPWR pull-down, nfet_01v8, L 2 um
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 140 -60 180 -60 {lab=SLEEP}
N 220 -120 220 -90 {lab=VPWR}
N 220 -30 220 0 {lab=VGND}
N 220 -60 340 -60 {lab=VGND}
C {devices/ipin.sym} 0 -120 0 0 {name=p1 lab=SLEEP}
C {devices/iopin.sym} 0 -90 0 0 {name=p2 lab=KVDD}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -30 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 0 0 0 0 {name=p5 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MN1
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l1 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l4 sig_type=std_logic lab=VGND}
