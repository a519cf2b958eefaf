v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nudge_sc__fill_8} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VPWR}
C {devices/iopin.sym} 40 40 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 40 120 0 0 {name=p4 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN0
L=2.85
W=0.5
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MN0_D lab=VGND}
C {devices/lab_pin.sym} 180 60 2 0 {name=l_MN0_G lab=VPWR}
C {devices/lab_pin.sym} 220 90 0 1 {name=l_MN0_S lab=VGND}
C {devices/lab_pin.sym} 220 60 0 1 {name=l_MN0_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 60 0 0 {name=MP0
L=2.85
W=0.55
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MP0_S lab=VPWR}
C {devices/lab_pin.sym} 380 60 2 0 {name=l_MP0_G lab=VGND}
C {devices/lab_pin.sym} 420 90 0 1 {name=l_MP0_D lab=VPWR}
C {devices/lab_pin.sym} 420 60 0 1 {name=l_MP0_B lab=VPB}
