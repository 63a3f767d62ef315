v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ivsleep_retdff_1.sch    retention flip-flop, balloon latch on KVDD
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -240 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 -210 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=RETN}
C {devices/iopin.sym} -200 -150 0 0 {name=p4 lab=KVDD}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -90 0 0 {name=p6 lab=VGND}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} -200 -30 0 0 {name=p8 lab=Q}
T {clock} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -240 0 0 {name=MPC1
W=1.0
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
C {devices/lab_pin.sym} 60 -270 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l3 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -120 0 0 {name=MNC1
W=0.65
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
C {devices/lab_pin.sym} 60 -150 0 1 {name=l5 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MPC2
W=1.0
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
C {devices/lab_pin.sym} 60 -30 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 60 30 0 1 {name=l11 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 60 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 120 0 0 {name=MNC2
W=0.65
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
C {devices/lab_pin.sym} 60 90 0 1 {name=l13 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 20 120 0 0 {name=l14 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 60 150 0 1 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 60 120 0 1 {name=l16 sig_type=std_logic lab=VGND}
T {master} 240 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -240 0 0 {name=MPD
W=1.0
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
C {devices/lab_pin.sym} 300 -270 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l18 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l19 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -120 0 0 {name=MND
W=0.65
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
C {devices/lab_pin.sym} 300 -150 0 1 {name=l21 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 260 -120 0 0 {name=l22 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l24 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 280 0 0 0 {name=MPT
W=0.84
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
C {devices/lab_pin.sym} 300 -30 0 1 {name=l25 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 260 0 0 0 {name=l26 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 300 30 0 1 {name=l27 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 300 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 120 0 0 {name=MNT
W=0.64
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
C {devices/lab_pin.sym} 300 90 0 1 {name=l29 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 260 120 0 0 {name=l30 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 300 150 0 1 {name=l31 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 300 120 0 1 {name=l32 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 280 240 0 0 {name=MPM
W=1.0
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
C {devices/lab_pin.sym} 300 210 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 240 0 0 {name=l34 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 300 270 0 1 {name=l35 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 300 240 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 360 0 0 {name=MNM
W=0.65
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
C {devices/lab_pin.sym} 300 330 0 1 {name=l37 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 260 360 0 0 {name=l38 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 300 390 0 1 {name=l39 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 300 360 0 1 {name=l40 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 280 480 0 0 {name=MPF1
W=0.42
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
C {devices/lab_pin.sym} 300 450 0 1 {name=l41 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 480 0 0 {name=l42 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 300 510 0 1 {name=l43 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 300 480 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 600 0 0 {name=MPF2
W=0.42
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
C {devices/lab_pin.sym} 300 570 0 1 {name=l45 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 260 600 0 0 {name=l46 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 300 630 0 1 {name=l47 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 300 600 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 720 0 0 {name=MNF2
W=0.42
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
C {devices/lab_pin.sym} 300 690 0 1 {name=l49 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 260 720 0 0 {name=l50 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 300 750 0 1 {name=l51 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 300 720 0 1 {name=l52 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 840 0 0 {name=MNF1
W=0.42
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
C {devices/lab_pin.sym} 300 810 0 1 {name=l53 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 260 840 0 0 {name=l54 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 300 870 0 1 {name=l55 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 300 840 0 1 {name=l56 sig_type=std_logic lab=VGND}
T {slave: input and keeper branches share one RETQ device} 480 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -240 0 0 {name=MPS1
W=0.84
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
C {devices/lab_pin.sym} 540 -270 0 1 {name=l57 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l58 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l59 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 -120 0 0 {name=MPS2
W=0.84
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
C {devices/lab_pin.sym} 540 -150 0 1 {name=l61 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l62 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l63 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 540 -120 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPS3
W=0.42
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l65 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 500 0 0 0 {name=l66 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 540 30 0 1 {name=l67 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 540 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 120 0 0 {name=MPS4
W=0.42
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
C {devices/lab_pin.sym} 540 90 0 1 {name=l69 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 500 120 0 0 {name=l70 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 540 150 0 1 {name=l71 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 540 120 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MPSR
W=0.84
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
C {devices/lab_pin.sym} 540 210 0 1 {name=l73 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 500 240 0 0 {name=l74 sig_type=std_logic lab=rqb}
C {devices/lab_pin.sym} 540 270 0 1 {name=l75 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 540 240 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 360 0 0 {name=MNSR
W=0.64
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
C {devices/lab_pin.sym} 540 330 0 1 {name=l77 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 500 360 0 0 {name=l78 sig_type=std_logic lab=rq}
C {devices/lab_pin.sym} 540 390 0 1 {name=l79 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 540 360 0 1 {name=l80 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 480 0 0 {name=MNS2
W=0.64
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
C {devices/lab_pin.sym} 540 450 0 1 {name=l81 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 500 480 0 0 {name=l82 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 540 510 0 1 {name=l83 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 540 480 0 1 {name=l84 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MNS1
W=0.64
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
C {devices/lab_pin.sym} 540 570 0 1 {name=l85 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 500 600 0 0 {name=l86 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 540 630 0 1 {name=l87 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 540 600 0 1 {name=l88 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 720 0 0 {name=MNS4
W=0.42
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
C {devices/lab_pin.sym} 540 690 0 1 {name=l89 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 500 720 0 0 {name=l90 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 540 750 0 1 {name=l91 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 540 720 0 1 {name=l92 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 840 0 0 {name=MNS3
W=0.42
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
C {devices/lab_pin.sym} 540 810 0 1 {name=l93 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 500 840 0 0 {name=l94 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 540 870 0 1 {name=l95 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 540 840 0 1 {name=l96 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MPS
W=0.84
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
C {devices/lab_pin.sym} 540 930 0 1 {name=l97 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 500 960 0 0 {name=l98 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 540 990 0 1 {name=l99 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 540 960 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1080 0 0 {name=MNS
W=0.64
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
C {devices/lab_pin.sym} 540 1050 0 1 {name=l101 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l102 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 540 1110 0 1 {name=l103 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 540 1080 0 1 {name=l104 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MPQ
W=1.0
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
C {devices/lab_pin.sym} 540 1170 0 1 {name=l105 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l106 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l107 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1320 0 0 {name=MNQ
W=0.65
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
C {devices/lab_pin.sym} 540 1290 0 1 {name=l109 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l110 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 540 1350 0 1 {name=l111 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 540 1320 0 1 {name=l112 sig_type=std_logic lab=VGND}
T {restore driver, balloon into the slave while RETQ = 0} 720 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -240 0 0 {name=MPR1
W=0.42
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
C {devices/lab_pin.sym} 780 -270 0 1 {name=l113 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 740 -240 0 0 {name=l114 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 780 -210 0 1 {name=l115 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 780 -240 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -120 0 0 {name=MPR2
W=0.42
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
C {devices/lab_pin.sym} 780 -150 0 1 {name=l117 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 740 -120 0 0 {name=l118 sig_type=std_logic lab=rq}
C {devices/lab_pin.sym} 780 -90 0 1 {name=l119 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 0 0 0 {name=MNR2
W=0.42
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
C {devices/lab_pin.sym} 780 -30 0 1 {name=l121 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 740 0 0 0 {name=l122 sig_type=std_logic lab=rqb}
C {devices/lab_pin.sym} 780 30 0 1 {name=l123 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 780 0 0 1 {name=l124 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 120 0 0 {name=MNR1
W=0.42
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
C {devices/lab_pin.sym} 780 90 0 1 {name=l125 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 740 120 0 0 {name=l126 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 780 150 0 1 {name=l127 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 780 120 0 1 {name=l128 sig_type=std_logic lab=VGND}
T {RETQ latch, open while CLK is low, cleared while RETN is low} 960 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 0 {name=MPRI
W=0.84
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
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l129 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l130 sig_type=std_logic lab=RETN}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l131 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -120 0 0 {name=MNRI
W=0.64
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
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l133 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l134 sig_type=std_logic lab=RETN}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l135 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l136 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPRT
W=0.84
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l137 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 980 0 0 0 {name=l138 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l139 sig_type=std_logic lab=rqb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 120 0 0 {name=MNRT
W=0.64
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
C {devices/lab_pin.sym} 1020 90 0 1 {name=l141 sig_type=std_logic lab=rqb}
C {devices/lab_pin.sym} 980 120 0 0 {name=l142 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l143 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l144 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1000 240 0 0 {name=MPRQ
W=0.84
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
C {devices/lab_pin.sym} 1020 210 0 1 {name=l145 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 980 240 0 0 {name=l146 sig_type=std_logic lab=rqb}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l147 sig_type=std_logic lab=rq}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 360 0 0 {name=MNRQ
W=0.64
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
C {devices/lab_pin.sym} 1020 330 0 1 {name=l149 sig_type=std_logic lab=rq}
C {devices/lab_pin.sym} 980 360 0 0 {name=l150 sig_type=std_logic lab=rqb}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l151 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l152 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MPL1
W=0.42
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
C {devices/lab_pin.sym} 1020 450 0 1 {name=l153 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 980 480 0 0 {name=l154 sig_type=std_logic lab=rq}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l155 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPL2
W=0.42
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
C {devices/lab_pin.sym} 1020 570 0 1 {name=l157 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 980 600 0 0 {name=l158 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l159 sig_type=std_logic lab=rqb}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 720 0 0 {name=MNL2
W=0.42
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
C {devices/lab_pin.sym} 1020 690 0 1 {name=l161 sig_type=std_logic lab=rqb}
C {devices/lab_pin.sym} 980 720 0 0 {name=l162 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l163 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l164 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 840 0 0 {name=MNL1
W=0.42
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
C {devices/lab_pin.sym} 1020 810 0 1 {name=l165 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 980 840 0 0 {name=l166 sig_type=std_logic lab=rq}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l167 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1020 840 0 1 {name=l168 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 960 0 0 {name=MNLR
W=0.42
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
C {devices/lab_pin.sym} 1020 930 0 1 {name=l169 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 980 960 0 0 {name=l170 sig_type=std_logic lab=RETN}
C {devices/lab_pin.sym} 1020 990 0 1 {name=l171 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l172 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1080 0 0 {name=MPRF
W=0.84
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
C {devices/lab_pin.sym} 1020 1050 0 1 {name=l173 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 980 1080 0 0 {name=l174 sig_type=std_logic lab=RETN}
C {devices/lab_pin.sym} 1020 1110 0 1 {name=l175 sig_type=std_logic lab=rqb}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {balloon on KVDD} 1200 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -240 0 0 {name=MPB0
W=0.42
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1260 -270 0 1 {name=l177 sig_type=std_logic lab=KVDD}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l178 sig_type=std_logic lab=RETN}
C {devices/lab_pin.sym} 1260 -210 0 1 {name=l179 sig_type=std_logic lab=retnb}
C {devices/lab_pin.sym} 1260 -240 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -120 0 0 {name=MNB0
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l181 sig_type=std_logic lab=retnb}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l182 sig_type=std_logic lab=RETN}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l183 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1260 -120 0 1 {name=l184 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 0 0 0 {name=MPW
W=0.64
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l185 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l186 sig_type=std_logic lab=retnb}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l187 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 120 0 0 {name=MNW
W=0.64
L=0.15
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
C {devices/lab_pin.sym} 1260 90 0 1 {name=l189 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l190 sig_type=std_logic lab=RETN}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l191 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l192 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 240 0 0 {name=MPB1
W=0.42
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1260 210 0 1 {name=l193 sig_type=std_logic lab=KVDD}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l194 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l195 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1260 240 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 360 0 0 {name=MNB1
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1260 330 0 1 {name=l197 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l198 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l199 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1260 360 0 1 {name=l200 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 480 0 0 {name=MPB2
W=0.42
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1260 450 0 1 {name=l201 sig_type=std_logic lab=KVDD}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l202 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l203 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 600 0 0 {name=MPB3
W=0.42
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1260 570 0 1 {name=l205 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l206 sig_type=std_logic lab=RETN}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l207 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 720 0 0 {name=MNB3
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1260 690 0 1 {name=l209 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l210 sig_type=std_logic lab=retnb}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l211 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l212 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1240 840 0 0 {name=MNB2
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1260 810 0 1 {name=l213 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1220 840 0 0 {name=l214 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l215 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1260 840 0 1 {name=l216 sig_type=std_logic lab=VGND}
