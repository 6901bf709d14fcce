v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ufsar_rh__fill_4: rails and wells only} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VGND}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=VNB}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=VPB}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=VPWR}
