v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nudge_sc__clkinv_2} 0 -120 0 0 0.6 0.6 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 40 40 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=VPWR}
C {devices/iopin.sym} 40 120 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 40 160 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 40 200 0 0 {name=p6 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN0
L=0.15
W=0.45
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MN0_D lab=Y}
C {devices/lab_pin.sym} 180 60 2 0 {name=l_MN0_G lab=A}
C {devices/lab_pin.sym} 220 90 0 1 {name=l_MN0_S lab=VGND}
C {devices/lab_pin.sym} 220 60 0 1 {name=l_MN0_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 60 0 0 {name=MP0
L=0.15
W=0.9
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MP0_S lab=VPWR}
C {devices/lab_pin.sym} 380 60 2 0 {name=l_MP0_G lab=A}
C {devices/lab_pin.sym} 420 90 0 1 {name=l_MP0_D lab=Y}
C {devices/lab_pin.sym} 420 60 0 1 {name=l_MP0_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN1
L=0.15
W=0.45
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MN1_D lab=Y}
C {devices/lab_pin.sym} 580 60 2 0 {name=l_MN1_G lab=A}
C {devices/lab_pin.sym} 620 90 0 1 {name=l_MN1_S lab=VGND}
C {devices/lab_pin.sym} 620 60 0 1 {name=l_MN1_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 60 0 0 {name=MP1
L=0.15
W=0.9
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_MP1_S lab=VPWR}
C {devices/lab_pin.sym} 780 60 2 0 {name=l_MP1_G lab=A}
C {devices/lab_pin.sym} 820 90 0 1 {name=l_MP1_D lab=Y}
C {devices/lab_pin.sym} 820 60 0 1 {name=l_MP1_B lab=VPB}
