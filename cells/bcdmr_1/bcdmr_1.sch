v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ufsar_rh__bcdmr_1: BCDMR positive-edge D flip-flop (cells/bcdmr_1/README.md)} 0 -260 0 0 0.5 0.5 {}
T {clock: cn = !CLK, cp = !cn} 400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MCK1N
L=0.15
W=0.42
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
C {lab_pin.sym} 540 30 0 1 {name=l1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 540 90 0 1 {name=l2 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 500 60 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 60 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 850 60 0 0 {name=MCK1P
L=0.15
W=0.64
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
C {lab_pin.sym} 870 30 0 1 {name=l5 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 870 90 0 1 {name=l6 sig_type=std_logic lab=cn}
C {lab_pin.sym} 830 60 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 870 60 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MCK2N
L=0.15
W=0.42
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
C {lab_pin.sym} 540 190 0 1 {name=l9 sig_type=std_logic lab=cp}
C {lab_pin.sym} 540 250 0 1 {name=l10 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 500 220 0 0 {name=l11 sig_type=std_logic lab=cn}
C {lab_pin.sym} 540 220 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 850 220 0 0 {name=MCK2P
L=0.15
W=0.64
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
C {lab_pin.sym} 870 190 0 1 {name=l13 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 870 250 0 1 {name=l14 sig_type=std_logic lab=cp}
C {lab_pin.sym} 830 220 0 0 {name=l15 sig_type=std_logic lab=cn}
C {lab_pin.sym} 870 220 0 1 {name=l16 sig_type=std_logic lab=VPB}
T {db = !D} 1100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 60 0 0 {name=MDIN
L=0.15
W=0.42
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
C {lab_pin.sym} 1240 30 0 1 {name=l17 sig_type=std_logic lab=db}
C {lab_pin.sym} 1240 90 0 1 {name=l18 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1200 60 0 0 {name=l19 sig_type=std_logic lab=D}
C {lab_pin.sym} 1240 60 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1550 60 0 0 {name=MDIP
L=0.15
W=0.64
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
C {lab_pin.sym} 1570 30 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1570 90 0 1 {name=l22 sig_type=std_logic lab=db}
C {lab_pin.sym} 1530 60 0 0 {name=l23 sig_type=std_logic lab=D}
C {lab_pin.sym} 1570 60 0 1 {name=l24 sig_type=std_logic lab=VPB}
T {ML0 master latch (D; transparent at CLK=0)} 1800 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 60 0 0 {name=MML0TN
L=0.15
W=0.42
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
C {lab_pin.sym} 1940 30 0 1 {name=l25 sig_type=std_logic lab=m0a}
C {lab_pin.sym} 1940 90 0 1 {name=l26 sig_type=std_logic lab=D}
C {lab_pin.sym} 1900 60 0 0 {name=l27 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1940 60 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 60 0 0 {name=MML0TP
L=0.15
W=0.42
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
C {lab_pin.sym} 2270 30 0 1 {name=l29 sig_type=std_logic lab=D}
C {lab_pin.sym} 2270 90 0 1 {name=l30 sig_type=std_logic lab=m0a}
C {lab_pin.sym} 2230 60 0 0 {name=l31 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2270 60 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 220 0 0 {name=MML0IN
L=0.15
W=0.42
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
C {lab_pin.sym} 1940 190 0 1 {name=l33 sig_type=std_logic lab=m0b}
C {lab_pin.sym} 1940 250 0 1 {name=l34 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1900 220 0 0 {name=l35 sig_type=std_logic lab=m0a}
C {lab_pin.sym} 1940 220 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 220 0 0 {name=MML0IP
L=0.15
W=0.64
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
C {lab_pin.sym} 2270 190 0 1 {name=l37 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2270 250 0 1 {name=l38 sig_type=std_logic lab=m0b}
C {lab_pin.sym} 2230 220 0 0 {name=l39 sig_type=std_logic lab=m0a}
C {lab_pin.sym} 2270 220 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 380 0 0 {name=MML0FN2
L=0.15
W=0.42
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
C {lab_pin.sym} 1940 350 0 1 {name=l41 sig_type=std_logic lab=m0a}
C {lab_pin.sym} 1940 410 0 1 {name=l42 sig_type=std_logic lab=m0x}
C {lab_pin.sym} 1900 380 0 0 {name=l43 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1940 380 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2250 380 0 0 {name=MML0FN1
L=0.15
W=0.42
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
C {lab_pin.sym} 2270 350 0 1 {name=l45 sig_type=std_logic lab=m0x}
C {lab_pin.sym} 2270 410 0 1 {name=l46 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2230 380 0 0 {name=l47 sig_type=std_logic lab=m0b}
C {lab_pin.sym} 2270 380 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 540 0 0 {name=MML0FP2
L=0.15
W=0.42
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
C {lab_pin.sym} 1940 510 0 1 {name=l49 sig_type=std_logic lab=m0y}
C {lab_pin.sym} 1940 570 0 1 {name=l50 sig_type=std_logic lab=m0a}
C {lab_pin.sym} 1900 540 0 0 {name=l51 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1940 540 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 540 0 0 {name=MML0FP1
L=0.15
W=0.42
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
C {lab_pin.sym} 2270 510 0 1 {name=l53 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2270 570 0 1 {name=l54 sig_type=std_logic lab=m0y}
C {lab_pin.sym} 2230 540 0 0 {name=l55 sig_type=std_logic lab=m0b}
C {lab_pin.sym} 2270 540 0 1 {name=l56 sig_type=std_logic lab=VPB}
T {ML1 master latch (db; transparent at CLK=0)} 2500 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 60 0 0 {name=MML1TN
L=0.15
W=0.42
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
C {lab_pin.sym} 2640 30 0 1 {name=l57 sig_type=std_logic lab=m1a}
C {lab_pin.sym} 2640 90 0 1 {name=l58 sig_type=std_logic lab=db}
C {lab_pin.sym} 2600 60 0 0 {name=l59 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2640 60 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2950 60 0 0 {name=MML1TP
L=0.15
W=0.42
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
C {lab_pin.sym} 2970 30 0 1 {name=l61 sig_type=std_logic lab=db}
C {lab_pin.sym} 2970 90 0 1 {name=l62 sig_type=std_logic lab=m1a}
C {lab_pin.sym} 2930 60 0 0 {name=l63 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2970 60 0 1 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2620 220 0 0 {name=MML1IN
L=0.15
W=0.42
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
C {lab_pin.sym} 2640 190 0 1 {name=l65 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 2640 250 0 1 {name=l66 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2600 220 0 0 {name=l67 sig_type=std_logic lab=m1a}
C {lab_pin.sym} 2640 220 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2950 220 0 0 {name=MML1IP
L=0.15
W=0.64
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
C {lab_pin.sym} 2970 190 0 1 {name=l69 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2970 250 0 1 {name=l70 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 2930 220 0 0 {name=l71 sig_type=std_logic lab=m1a}
C {lab_pin.sym} 2970 220 0 1 {name=l72 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2620 380 0 0 {name=MML1FN2
L=0.15
W=0.42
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
C {lab_pin.sym} 2640 350 0 1 {name=l73 sig_type=std_logic lab=m1a}
C {lab_pin.sym} 2640 410 0 1 {name=l74 sig_type=std_logic lab=m1x}
C {lab_pin.sym} 2600 380 0 0 {name=l75 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2640 380 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2950 380 0 0 {name=MML1FN1
L=0.15
W=0.42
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
C {lab_pin.sym} 2970 350 0 1 {name=l77 sig_type=std_logic lab=m1x}
C {lab_pin.sym} 2970 410 0 1 {name=l78 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2930 380 0 0 {name=l79 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 2970 380 0 1 {name=l80 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2620 540 0 0 {name=MML1FP2
L=0.15
W=0.42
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
C {lab_pin.sym} 2640 510 0 1 {name=l81 sig_type=std_logic lab=m1y}
C {lab_pin.sym} 2640 570 0 1 {name=l82 sig_type=std_logic lab=m1a}
C {lab_pin.sym} 2600 540 0 0 {name=l83 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2640 540 0 1 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2950 540 0 0 {name=MML1FP1
L=0.15
W=0.42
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
C {lab_pin.sym} 2970 510 0 1 {name=l85 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2970 570 0 1 {name=l86 sig_type=std_logic lab=m1y}
C {lab_pin.sym} 2930 540 0 0 {name=l87 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 2970 540 0 1 {name=l88 sig_type=std_logic lab=VPB}
T {CM0 C-element (m0a, m1b) -> km0} 3200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3320 60 0 0 {name=MCM0P1
L=0.15
W=1.5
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
C {lab_pin.sym} 3340 30 0 1 {name=l89 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 3340 90 0 1 {name=l90 sig_type=std_logic lab=c0p}
C {lab_pin.sym} 3300 60 0 0 {name=l91 sig_type=std_logic lab=m0a}
C {lab_pin.sym} 3340 60 0 1 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3650 60 0 0 {name=MCM0P2
L=0.15
W=1.5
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
C {lab_pin.sym} 3670 30 0 1 {name=l93 sig_type=std_logic lab=c0p}
C {lab_pin.sym} 3670 90 0 1 {name=l94 sig_type=std_logic lab=km0}
C {lab_pin.sym} 3630 60 0 0 {name=l95 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 3670 60 0 1 {name=l96 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3320 220 0 0 {name=MCM0N2
L=0.15
W=0.84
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
C {lab_pin.sym} 3340 190 0 1 {name=l97 sig_type=std_logic lab=km0}
C {lab_pin.sym} 3340 250 0 1 {name=l98 sig_type=std_logic lab=c0n}
C {lab_pin.sym} 3300 220 0 0 {name=l99 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 3340 220 0 1 {name=l100 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3650 220 0 0 {name=MCM0N1
L=0.15
W=0.84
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
C {lab_pin.sym} 3670 190 0 1 {name=l101 sig_type=std_logic lab=c0n}
C {lab_pin.sym} 3670 250 0 1 {name=l102 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 3630 220 0 0 {name=l103 sig_type=std_logic lab=m0a}
C {lab_pin.sym} 3670 220 0 1 {name=l104 sig_type=std_logic lab=VNB}
T {CM1 C-element (m0b, m1a) -> km1} 3900 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4020 60 0 0 {name=MCM1P1
L=0.15
W=1.5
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
C {lab_pin.sym} 4040 30 0 1 {name=l105 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 4040 90 0 1 {name=l106 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 4000 60 0 0 {name=l107 sig_type=std_logic lab=m0b}
C {lab_pin.sym} 4040 60 0 1 {name=l108 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4350 60 0 0 {name=MCM1P2
L=0.15
W=1.5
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
C {lab_pin.sym} 4370 30 0 1 {name=l109 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 4370 90 0 1 {name=l110 sig_type=std_logic lab=km1}
C {lab_pin.sym} 4330 60 0 0 {name=l111 sig_type=std_logic lab=m1a}
C {lab_pin.sym} 4370 60 0 1 {name=l112 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 4020 220 0 0 {name=MCM1N2
L=0.15
W=0.84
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
C {lab_pin.sym} 4040 190 0 1 {name=l113 sig_type=std_logic lab=km1}
C {lab_pin.sym} 4040 250 0 1 {name=l114 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 4000 220 0 0 {name=l115 sig_type=std_logic lab=m1a}
C {lab_pin.sym} 4040 220 0 1 {name=l116 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 4350 220 0 0 {name=MCM1N1
L=0.15
W=0.84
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
C {lab_pin.sym} 4370 190 0 1 {name=l117 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 4370 250 0 1 {name=l118 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 4330 220 0 0 {name=l119 sig_type=std_logic lab=m0b}
C {lab_pin.sym} 4370 220 0 1 {name=l120 sig_type=std_logic lab=VNB}
T {KM keeper (km0 <-> km1), L = 1} 400 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1060 0 0 {name=MKM0N
L=1
W=0.42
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
C {lab_pin.sym} 540 1030 0 1 {name=l121 sig_type=std_logic lab=km1}
C {lab_pin.sym} 540 1090 0 1 {name=l122 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 500 1060 0 0 {name=l123 sig_type=std_logic lab=km0}
C {lab_pin.sym} 540 1060 0 1 {name=l124 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 850 1060 0 0 {name=MKM0P
L=1
W=0.42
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
C {lab_pin.sym} 870 1030 0 1 {name=l125 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 870 1090 0 1 {name=l126 sig_type=std_logic lab=km1}
C {lab_pin.sym} 830 1060 0 0 {name=l127 sig_type=std_logic lab=km0}
C {lab_pin.sym} 870 1060 0 1 {name=l128 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 520 1220 0 0 {name=MKM1N
L=1
W=0.42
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
C {lab_pin.sym} 540 1190 0 1 {name=l129 sig_type=std_logic lab=km0}
C {lab_pin.sym} 540 1250 0 1 {name=l130 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 500 1220 0 0 {name=l131 sig_type=std_logic lab=km1}
C {lab_pin.sym} 540 1220 0 1 {name=l132 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 850 1220 0 0 {name=MKM1P
L=1
W=0.42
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
C {lab_pin.sym} 870 1190 0 1 {name=l133 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 870 1250 0 1 {name=l134 sig_type=std_logic lab=km0}
C {lab_pin.sym} 830 1220 0 0 {name=l135 sig_type=std_logic lab=km1}
C {lab_pin.sym} 870 1220 0 1 {name=l136 sig_type=std_logic lab=VPB}
T {SL0 slave latch (s0a = !km0; transparent at CLK=1)} 1100 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1060 0 0 {name=MSL0CN2
L=0.15
W=0.42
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
C {lab_pin.sym} 1240 1030 0 1 {name=l137 sig_type=std_logic lab=s0a}
C {lab_pin.sym} 1240 1090 0 1 {name=l138 sig_type=std_logic lab=s0w}
C {lab_pin.sym} 1200 1060 0 0 {name=l139 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1240 1060 0 1 {name=l140 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1550 1060 0 0 {name=MSL0CN1
L=0.15
W=0.42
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
C {lab_pin.sym} 1570 1030 0 1 {name=l141 sig_type=std_logic lab=s0w}
C {lab_pin.sym} 1570 1090 0 1 {name=l142 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1530 1060 0 0 {name=l143 sig_type=std_logic lab=km0}
C {lab_pin.sym} 1570 1060 0 1 {name=l144 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1220 1220 0 0 {name=MSL0CP2
L=0.15
W=0.42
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
C {lab_pin.sym} 1240 1190 0 1 {name=l145 sig_type=std_logic lab=s0z}
C {lab_pin.sym} 1240 1250 0 1 {name=l146 sig_type=std_logic lab=s0a}
C {lab_pin.sym} 1200 1220 0 0 {name=l147 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1240 1220 0 1 {name=l148 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1550 1220 0 0 {name=MSL0CP1
L=0.15
W=0.42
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
C {lab_pin.sym} 1570 1190 0 1 {name=l149 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1570 1250 0 1 {name=l150 sig_type=std_logic lab=s0z}
C {lab_pin.sym} 1530 1220 0 0 {name=l151 sig_type=std_logic lab=km0}
C {lab_pin.sym} 1570 1220 0 1 {name=l152 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1380 0 0 {name=MSL0IN
L=0.15
W=0.42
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
C {lab_pin.sym} 1240 1350 0 1 {name=l153 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1240 1410 0 1 {name=l154 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1200 1380 0 0 {name=l155 sig_type=std_logic lab=s0a}
C {lab_pin.sym} 1240 1380 0 1 {name=l156 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1550 1380 0 0 {name=MSL0IP
L=0.15
W=0.64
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
C {lab_pin.sym} 1570 1350 0 1 {name=l157 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1570 1410 0 1 {name=l158 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1530 1380 0 0 {name=l159 sig_type=std_logic lab=s0a}
C {lab_pin.sym} 1570 1380 0 1 {name=l160 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1540 0 0 {name=MSL0FN2
L=0.15
W=0.42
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
C {lab_pin.sym} 1240 1510 0 1 {name=l161 sig_type=std_logic lab=s0a}
C {lab_pin.sym} 1240 1570 0 1 {name=l162 sig_type=std_logic lab=s0x}
C {lab_pin.sym} 1200 1540 0 0 {name=l163 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1240 1540 0 1 {name=l164 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1550 1540 0 0 {name=MSL0FN1
L=0.15
W=0.42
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
C {lab_pin.sym} 1570 1510 0 1 {name=l165 sig_type=std_logic lab=s0x}
C {lab_pin.sym} 1570 1570 0 1 {name=l166 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1530 1540 0 0 {name=l167 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1570 1540 0 1 {name=l168 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1220 1700 0 0 {name=MSL0FP2
L=0.15
W=0.42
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
C {lab_pin.sym} 1240 1670 0 1 {name=l169 sig_type=std_logic lab=s0y}
C {lab_pin.sym} 1240 1730 0 1 {name=l170 sig_type=std_logic lab=s0a}
C {lab_pin.sym} 1200 1700 0 0 {name=l171 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1240 1700 0 1 {name=l172 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1550 1700 0 0 {name=MSL0FP1
L=0.15
W=0.42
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
C {lab_pin.sym} 1570 1670 0 1 {name=l173 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1570 1730 0 1 {name=l174 sig_type=std_logic lab=s0y}
C {lab_pin.sym} 1530 1700 0 0 {name=l175 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1570 1700 0 1 {name=l176 sig_type=std_logic lab=VPB}
T {SL1 slave latch (s1a = !km1; transparent at CLK=1)} 1800 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1060 0 0 {name=MSL1CN2
L=0.15
W=0.42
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
C {lab_pin.sym} 1940 1030 0 1 {name=l177 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1940 1090 0 1 {name=l178 sig_type=std_logic lab=s1w}
C {lab_pin.sym} 1900 1060 0 0 {name=l179 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1940 1060 0 1 {name=l180 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1060 0 0 {name=MSL1CN1
L=0.15
W=0.42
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
C {lab_pin.sym} 2270 1030 0 1 {name=l181 sig_type=std_logic lab=s1w}
C {lab_pin.sym} 2270 1090 0 1 {name=l182 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2230 1060 0 0 {name=l183 sig_type=std_logic lab=km1}
C {lab_pin.sym} 2270 1060 0 1 {name=l184 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 1220 0 0 {name=MSL1CP2
L=0.15
W=0.42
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
C {lab_pin.sym} 1940 1190 0 1 {name=l185 sig_type=std_logic lab=s1z}
C {lab_pin.sym} 1940 1250 0 1 {name=l186 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1900 1220 0 0 {name=l187 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1940 1220 0 1 {name=l188 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 1220 0 0 {name=MSL1CP1
L=0.15
W=0.42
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
C {lab_pin.sym} 2270 1190 0 1 {name=l189 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2270 1250 0 1 {name=l190 sig_type=std_logic lab=s1z}
C {lab_pin.sym} 2230 1220 0 0 {name=l191 sig_type=std_logic lab=km1}
C {lab_pin.sym} 2270 1220 0 1 {name=l192 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1380 0 0 {name=MSL1IN
L=0.15
W=0.42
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
C {lab_pin.sym} 1940 1350 0 1 {name=l193 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1940 1410 0 1 {name=l194 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1900 1380 0 0 {name=l195 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1940 1380 0 1 {name=l196 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 1380 0 0 {name=MSL1IP
L=0.15
W=0.64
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
C {lab_pin.sym} 2270 1350 0 1 {name=l197 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2270 1410 0 1 {name=l198 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 2230 1380 0 0 {name=l199 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 2270 1380 0 1 {name=l200 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1540 0 0 {name=MSL1FN2
L=0.15
W=0.42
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
C {lab_pin.sym} 1940 1510 0 1 {name=l201 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1940 1570 0 1 {name=l202 sig_type=std_logic lab=s1x}
C {lab_pin.sym} 1900 1540 0 0 {name=l203 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1940 1540 0 1 {name=l204 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1540 0 0 {name=MSL1FN1
L=0.15
W=0.42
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
C {lab_pin.sym} 2270 1510 0 1 {name=l205 sig_type=std_logic lab=s1x}
C {lab_pin.sym} 2270 1570 0 1 {name=l206 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2230 1540 0 0 {name=l207 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 2270 1540 0 1 {name=l208 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 1700 0 0 {name=MSL1FP2
L=0.15
W=0.42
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
C {lab_pin.sym} 1940 1670 0 1 {name=l209 sig_type=std_logic lab=s1y}
C {lab_pin.sym} 1940 1730 0 1 {name=l210 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1900 1700 0 0 {name=l211 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1940 1700 0 1 {name=l212 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 1700 0 0 {name=MSL1FP1
L=0.15
W=0.42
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
C {lab_pin.sym} 2270 1670 0 1 {name=l213 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2270 1730 0 1 {name=l214 sig_type=std_logic lab=s1y}
C {lab_pin.sym} 2230 1700 0 0 {name=l215 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 2270 1700 0 1 {name=l216 sig_type=std_logic lab=VPB}
T {CS0 C-element (s0a, s1b) -> ks0} 2500 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2620 1060 0 0 {name=MCS0P1
L=0.15
W=1.5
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
C {lab_pin.sym} 2640 1030 0 1 {name=l217 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2640 1090 0 1 {name=l218 sig_type=std_logic lab=d0p}
C {lab_pin.sym} 2600 1060 0 0 {name=l219 sig_type=std_logic lab=s0a}
C {lab_pin.sym} 2640 1060 0 1 {name=l220 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2950 1060 0 0 {name=MCS0P2
L=0.15
W=1.5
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
C {lab_pin.sym} 2970 1030 0 1 {name=l221 sig_type=std_logic lab=d0p}
C {lab_pin.sym} 2970 1090 0 1 {name=l222 sig_type=std_logic lab=ks0}
C {lab_pin.sym} 2930 1060 0 0 {name=l223 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 2970 1060 0 1 {name=l224 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1220 0 0 {name=MCS0N2
L=0.15
W=0.84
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
C {lab_pin.sym} 2640 1190 0 1 {name=l225 sig_type=std_logic lab=ks0}
C {lab_pin.sym} 2640 1250 0 1 {name=l226 sig_type=std_logic lab=d0n}
C {lab_pin.sym} 2600 1220 0 0 {name=l227 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 2640 1220 0 1 {name=l228 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2950 1220 0 0 {name=MCS0N1
L=0.15
W=0.84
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
C {lab_pin.sym} 2970 1190 0 1 {name=l229 sig_type=std_logic lab=d0n}
C {lab_pin.sym} 2970 1250 0 1 {name=l230 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2930 1220 0 0 {name=l231 sig_type=std_logic lab=s0a}
C {lab_pin.sym} 2970 1220 0 1 {name=l232 sig_type=std_logic lab=VNB}
T {CS1 C-element (s0b, s1a) -> ks1} 3200 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3320 1060 0 0 {name=MCS1P1
L=0.15
W=1.5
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
C {lab_pin.sym} 3340 1030 0 1 {name=l233 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 3340 1090 0 1 {name=l234 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 3300 1060 0 0 {name=l235 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 3340 1060 0 1 {name=l236 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3650 1060 0 0 {name=MCS1P2
L=0.15
W=1.5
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
C {lab_pin.sym} 3670 1030 0 1 {name=l237 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 3670 1090 0 1 {name=l238 sig_type=std_logic lab=ks1}
C {lab_pin.sym} 3630 1060 0 0 {name=l239 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 3670 1060 0 1 {name=l240 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3320 1220 0 0 {name=MCS1N2
L=0.15
W=0.84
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
C {lab_pin.sym} 3340 1190 0 1 {name=l241 sig_type=std_logic lab=ks1}
C {lab_pin.sym} 3340 1250 0 1 {name=l242 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 3300 1220 0 0 {name=l243 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 3340 1220 0 1 {name=l244 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3650 1220 0 0 {name=MCS1N1
L=0.15
W=0.84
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
C {lab_pin.sym} 3670 1190 0 1 {name=l245 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 3670 1250 0 1 {name=l246 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 3630 1220 0 0 {name=l247 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 3670 1220 0 1 {name=l248 sig_type=std_logic lab=VNB}
T {KS keeper (ks0 <-> ks1), L = 1} 3900 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 1060 0 0 {name=MKS0N
L=1
W=0.42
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
C {lab_pin.sym} 4040 1030 0 1 {name=l249 sig_type=std_logic lab=ks1}
C {lab_pin.sym} 4040 1090 0 1 {name=l250 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 4000 1060 0 0 {name=l251 sig_type=std_logic lab=ks0}
C {lab_pin.sym} 4040 1060 0 1 {name=l252 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4350 1060 0 0 {name=MKS0P
L=1
W=0.42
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
C {lab_pin.sym} 4370 1030 0 1 {name=l253 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 4370 1090 0 1 {name=l254 sig_type=std_logic lab=ks1}
C {lab_pin.sym} 4330 1060 0 0 {name=l255 sig_type=std_logic lab=ks0}
C {lab_pin.sym} 4370 1060 0 1 {name=l256 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 4020 1220 0 0 {name=MKS1N
L=1
W=0.42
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
C {lab_pin.sym} 4040 1190 0 1 {name=l257 sig_type=std_logic lab=ks0}
C {lab_pin.sym} 4040 1250 0 1 {name=l258 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 4000 1220 0 0 {name=l259 sig_type=std_logic lab=ks1}
C {lab_pin.sym} 4040 1220 0 1 {name=l260 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4350 1220 0 0 {name=MKS1P
L=1
W=0.42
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
C {lab_pin.sym} 4370 1190 0 1 {name=l261 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 4370 1250 0 1 {name=l262 sig_type=std_logic lab=ks0}
C {lab_pin.sym} 4330 1220 0 0 {name=l263 sig_type=std_logic lab=ks1}
C {lab_pin.sym} 4370 1220 0 1 {name=l264 sig_type=std_logic lab=VPB}
T {Q = !ks0} 400 1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2060 0 0 {name=MQBN
L=0.15
W=0.65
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
C {lab_pin.sym} 540 2030 0 1 {name=l265 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 2090 0 1 {name=l266 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 500 2060 0 0 {name=l267 sig_type=std_logic lab=ks0}
C {lab_pin.sym} 540 2060 0 1 {name=l268 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 850 2060 0 0 {name=MQBP
L=0.15
W=1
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
C {lab_pin.sym} 870 2030 0 1 {name=l269 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 870 2090 0 1 {name=l270 sig_type=std_logic lab=Q}
C {lab_pin.sym} 830 2060 0 0 {name=l271 sig_type=std_logic lab=ks0}
C {lab_pin.sym} 870 2060 0 1 {name=l272 sig_type=std_logic lab=VPB}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=D}
C {ipin.sym} 0 -170 0 0 {name=p2 lab=CLK}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=VGND}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=VNB}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=VPB}
C {iopin.sym} 0 -50 0 0 {name=p6 lab=VPWR}
C {opin.sym} 0 -20 0 0 {name=p7 lab=Q}
