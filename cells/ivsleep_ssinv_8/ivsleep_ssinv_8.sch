v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ivsleep_ssinv_8.sch    sleepy-stack inverter, Y = !A
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 320 -260 700 -260 {lab=VPWR}
N 320 -260 320 -230 {lab=VPWR}
N 700 -260 700 -230 {lab=VPWR}
N 320 -170 320 -150 {lab=n1}
N 320 -150 320 -130 {lab=n1}
N 320 -150 700 -150 {lab=n1}
N 700 -170 700 -150 {lab=n1}
N 320 -70 320 0 {lab=Y}
N 320 0 320 40 {lab=Y}
N 320 0 440 0 {lab=Y}
N 320 100 320 120 {lab=m1}
N 320 120 320 140 {lab=m1}
N 320 120 700 120 {lab=m1}
N 700 120 700 140 {lab=m1}
N 320 200 320 230 {lab=VGND}
N 320 230 700 230 {lab=VGND}
N 700 200 700 230 {lab=VGND}
N 240 -200 280 -200 {lab=A}
N 240 -100 280 -100 {lab=A}
N 240 70 280 70 {lab=A}
N 240 170 280 170 {lab=A}
N 240 -200 240 -100 {lab=A}
N 240 -100 240 -20 {lab=A}
N 240 -20 240 70 {lab=A}
N 240 70 240 170 {lab=A}
N 200 -20 240 -20 {lab=A}
N 600 -200 660 -200 {lab=SLEEP}
N 600 170 660 170 {lab=SLEEP_B}
N 320 -200 440 -200 {lab=VDD}
N 320 -100 440 -100 {lab=VDD}
N 700 -200 820 -200 {lab=VDD}
N 320 70 440 70 {lab=VGND}
N 320 170 440 170 {lab=VGND}
N 700 170 820 170 {lab=VGND}
C {devices/ipin.sym} 0 -240 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -210 0 0 {name=p2 lab=SLEEP}
C {devices/ipin.sym} 0 -180 0 0 {name=p3 lab=SLEEP_B}
C {devices/iopin.sym} 0 -150 0 0 {name=p4 lab=KVDD}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -90 0 0 {name=p6 lab=VGND}
C {devices/iopin.sym} 0 -60 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} 0 -30 0 0 {name=p8 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP1
W=4
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2
W=4
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 -200 0 0 {name=MPS
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 70 0 0 {name=MN1
W=2.6
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 170 0 0 {name=MN2
W=2.6
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 680 170 0 0 {name=MNS
W=2.6
L=0.15
nf=2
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
C {devices/lab_pin.sym} 320 -260 0 0 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 700 -150 0 1 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 440 0 0 1 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 120 0 1 {name=l4 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l5 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l7 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 600 170 0 0 {name=l8 sig_type=std_logic lab=SLEEP_B}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 70 0 1 {name=l12 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 440 170 0 1 {name=l13 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 820 170 0 1 {name=l14 sig_type=std_logic lab=VGND}
