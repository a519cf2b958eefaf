v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 130 60 130 {}
L 4 -60 -10 -60 130 {}
L 4 60 -10 60 130 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {@name} -50 135 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=D dir=in}
L 4 -80 10 -60 10 {}
T {D} -55 6 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=CLK dir=in}
L 4 -80 30 -60 30 {}
T {CLK} -55 26 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=Q dir=out}
L 4 60 10 80 10 {}
T {Q} 55 6 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=ERR dir=out}
L 4 60 30 80 30 {}
T {ERR} 55 26 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=VPWR dir=inout}
L 4 60 50 80 50 {}
T {VPWR} 55 46 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=VGND dir=inout}
L 4 60 70 80 70 {}
T {VGND} 55 66 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=VPB dir=inout}
L 4 60 90 80 90 {}
T {VPB} 55 86 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=VNB dir=inout}
L 4 60 110 80 110 {}
T {VNB} 55 106 0 1 0.15 0.15 {}
