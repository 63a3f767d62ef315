v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ivsleep_aobuf_8.sch    always-on buffer on KVDD, X = A
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 320 -160 620 -160 {lab=KVDD}
N 320 -160 320 -130 {lab=KVDD}
N 620 -160 620 -130 {lab=KVDD}
N 320 -70 320 -15 {lab=a_b}
N 320 -15 320 40 {lab=a_b}
N 320 -15 540 -15 {lab=a_b}
N 540 -100 540 -15 {lab=a_b}
N 540 -15 540 70 {lab=a_b}
N 540 -100 580 -100 {lab=a_b}
N 540 70 580 70 {lab=a_b}
N 620 -70 620 -15 {lab=X}
N 620 -15 620 40 {lab=X}
N 620 -15 740 -15 {lab=X}
N 320 100 320 130 {lab=VGND}
N 320 130 620 130 {lab=VGND}
N 620 100 620 130 {lab=VGND}
N 240 -100 280 -100 {lab=A}
N 240 70 280 70 {lab=A}
N 240 -100 240 -15 {lab=A}
N 240 -15 240 70 {lab=A}
N 200 -15 240 -15 {lab=A}
N 320 -100 440 -100 {lab=VDD}
N 620 -100 740 -100 {lab=VDD}
N 320 70 440 70 {lab=VGND}
N 620 70 740 70 {lab=VGND}
C {devices/ipin.sym} 0 -240 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 -210 0 0 {name=p2 lab=KVDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -150 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 0 -90 0 0 {name=p6 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 70 0 0 {name=MN1
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP2
W=8
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 70 0 0 {name=MN2
W=5.2
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l1 sig_type=std_logic lab=KVDD}
C {devices/lab_pin.sym} 320 130 0 0 {name=l2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 200 -15 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 740 -15 0 1 {name=l4 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 70 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 740 70 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 540 -15 0 1 {name=l9 sig_type=std_logic lab=a_b}
