v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nudge_sc__tap_1} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VPWR}
C {devices/iopin.sym} 40 40 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 40 120 0 0 {name=p4 lab=VNB}
