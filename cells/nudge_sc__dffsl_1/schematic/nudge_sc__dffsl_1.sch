v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nudge_sc__dffsl_1} 0 -120 0 0 0.6 0.6 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} 40 80 0 0 {name=p3 lab=Q}
C {devices/opin.sym} 40 120 0 0 {name=p4 lab=ERR}
C {devices/iopin.sym} 40 160 0 0 {name=p5 lab=VPWR}
C {devices/iopin.sym} 40 200 0 0 {name=p6 lab=VGND}
C {devices/iopin.sym} 40 240 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} 40 280 0 0 {name=p8 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN1
L=0.15
W=0.385
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MN1_D lab=ckb}
C {devices/lab_pin.sym} 180 60 2 0 {name=l_MN1_G lab=CLK}
C {devices/lab_pin.sym} 220 90 0 1 {name=l_MN1_S lab=VGND}
C {devices/lab_pin.sym} 220 60 0 1 {name=l_MN1_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 60 0 0 {name=MP1
L=0.15
W=0.565
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MP1_S lab=VPWR}
C {devices/lab_pin.sym} 380 60 2 0 {name=l_MP1_G lab=CLK}
C {devices/lab_pin.sym} 420 90 0 1 {name=l_MP1_D lab=ckb}
C {devices/lab_pin.sym} 420 60 0 1 {name=l_MP1_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN2
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MN2_D lab=ck}
C {devices/lab_pin.sym} 580 60 2 0 {name=l_MN2_G lab=ckb}
C {devices/lab_pin.sym} 620 90 0 1 {name=l_MN2_S lab=VGND}
C {devices/lab_pin.sym} 620 60 0 1 {name=l_MN2_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 60 0 0 {name=MP2
L=0.15
W=0.53
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_MP2_S lab=VPWR}
C {devices/lab_pin.sym} 780 60 2 0 {name=l_MP2_G lab=ckb}
C {devices/lab_pin.sym} 820 90 0 1 {name=l_MP2_D lab=ck}
C {devices/lab_pin.sym} 820 60 0 1 {name=l_MP2_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MN3
L=0.15
W=0.41
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_MN3_D lab=m1}
C {devices/lab_pin.sym} 980 60 2 0 {name=l_MN3_G lab=ckb}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l_MN3_S lab=D}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l_MN3_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 60 0 0 {name=MP3
L=0.15
W=0.565
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_MP3_S lab=D}
C {devices/lab_pin.sym} 1180 60 2 0 {name=l_MP3_G lab=ck}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l_MP3_D lab=m1}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l_MP3_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MN4
L=0.15
W=0.41
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_MN4_D lab=m3}
C {devices/lab_pin.sym} 180 260 2 0 {name=l_MN4_G lab=ck}
C {devices/lab_pin.sym} 220 290 0 1 {name=l_MN4_S lab=m1}
C {devices/lab_pin.sym} 220 260 0 1 {name=l_MN4_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 260 0 0 {name=MP4
L=0.15
W=0.565
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_MP4_S lab=m1}
C {devices/lab_pin.sym} 380 260 2 0 {name=l_MP4_G lab=ckb}
C {devices/lab_pin.sym} 420 290 0 1 {name=l_MP4_D lab=m3}
C {devices/lab_pin.sym} 420 260 0 1 {name=l_MP4_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MN5
L=0.15
W=0.405
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_MN5_D lab=m2}
C {devices/lab_pin.sym} 580 260 2 0 {name=l_MN5_G lab=m1}
C {devices/lab_pin.sym} 620 290 0 1 {name=l_MN5_S lab=VGND}
C {devices/lab_pin.sym} 620 260 0 1 {name=l_MN5_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 260 0 0 {name=MP5
L=0.15
W=0.57
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_MP5_S lab=VPWR}
C {devices/lab_pin.sym} 780 260 2 0 {name=l_MP5_G lab=m1}
C {devices/lab_pin.sym} 820 290 0 1 {name=l_MP5_D lab=m2}
C {devices/lab_pin.sym} 820 260 0 1 {name=l_MP5_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MN6
L=0.15
W=0.405
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l_MN6_D lab=m3}
C {devices/lab_pin.sym} 980 260 2 0 {name=l_MN6_G lab=m2}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l_MN6_S lab=VGND}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l_MN6_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 260 0 0 {name=MP6
L=0.15
W=0.57
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l_MP6_S lab=VPWR}
C {devices/lab_pin.sym} 1180 260 2 0 {name=l_MP6_G lab=m2}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l_MP6_D lab=m3}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l_MP6_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MN7
L=0.15
W=0.41
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 1 {name=l_MN7_D lab=s1}
C {devices/lab_pin.sym} 180 460 2 0 {name=l_MN7_G lab=ck}
C {devices/lab_pin.sym} 220 490 0 1 {name=l_MN7_S lab=m2}
C {devices/lab_pin.sym} 220 460 0 1 {name=l_MN7_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 460 0 0 {name=MP7
L=0.15
W=0.595
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_MP7_S lab=m2}
C {devices/lab_pin.sym} 380 460 2 0 {name=l_MP7_G lab=ckb}
C {devices/lab_pin.sym} 420 490 0 1 {name=l_MP7_D lab=s1}
C {devices/lab_pin.sym} 420 460 0 1 {name=l_MP7_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=MN8
L=0.15
W=0.4
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l_MN8_D lab=s3}
C {devices/lab_pin.sym} 580 460 2 0 {name=l_MN8_G lab=ckb}
C {devices/lab_pin.sym} 620 490 0 1 {name=l_MN8_S lab=s1}
C {devices/lab_pin.sym} 620 460 0 1 {name=l_MN8_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 460 0 0 {name=MP8
L=0.15
W=0.595
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_MP8_S lab=s1}
C {devices/lab_pin.sym} 780 460 2 0 {name=l_MP8_G lab=ck}
C {devices/lab_pin.sym} 820 490 0 1 {name=l_MP8_D lab=s3}
C {devices/lab_pin.sym} 820 460 0 1 {name=l_MP8_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=MN9
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l_MN9_D lab=s2}
C {devices/lab_pin.sym} 980 460 2 0 {name=l_MN9_G lab=s1}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l_MN9_S lab=VGND}
C {devices/lab_pin.sym} 1020 460 0 1 {name=l_MN9_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 460 0 0 {name=MP9
L=0.15
W=0.545
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_MP9_S lab=VPWR}
C {devices/lab_pin.sym} 1180 460 2 0 {name=l_MP9_G lab=s1}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l_MP9_D lab=s2}
C {devices/lab_pin.sym} 1220 460 0 1 {name=l_MP9_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MN10
L=0.15
W=0.4
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 630 0 1 {name=l_MN10_D lab=s3}
C {devices/lab_pin.sym} 180 660 2 0 {name=l_MN10_G lab=s2}
C {devices/lab_pin.sym} 220 690 0 1 {name=l_MN10_S lab=VGND}
C {devices/lab_pin.sym} 220 660 0 1 {name=l_MN10_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 660 0 0 {name=MP10
L=0.15
W=0.56
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 630 0 1 {name=l_MP10_S lab=VPWR}
C {devices/lab_pin.sym} 380 660 2 0 {name=l_MP10_G lab=s2}
C {devices/lab_pin.sym} 420 690 0 1 {name=l_MP10_D lab=s3}
C {devices/lab_pin.sym} 420 660 0 1 {name=l_MP10_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MN11
L=0.15
W=0.395
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 630 0 1 {name=l_MN11_D lab=Q}
C {devices/lab_pin.sym} 580 660 2 0 {name=l_MN11_G lab=s1}
C {devices/lab_pin.sym} 620 690 0 1 {name=l_MN11_S lab=VGND}
C {devices/lab_pin.sym} 620 660 0 1 {name=l_MN11_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 660 0 0 {name=MP11
L=0.15
W=0.53
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 630 0 1 {name=l_MP11_S lab=VPWR}
C {devices/lab_pin.sym} 780 660 2 0 {name=l_MP11_G lab=s1}
C {devices/lab_pin.sym} 820 690 0 1 {name=l_MP11_D lab=Q}
C {devices/lab_pin.sym} 820 660 0 1 {name=l_MP11_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 660 0 0 {name=MN12
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l_MN12_D lab=h1}
C {devices/lab_pin.sym} 980 660 2 0 {name=l_MN12_G lab=ck}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l_MN12_S lab=D}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l_MN12_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 660 0 0 {name=MP12
L=0.15
W=0.56
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l_MP12_S lab=D}
C {devices/lab_pin.sym} 1180 660 2 0 {name=l_MP12_G lab=ckb}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l_MP12_D lab=h1}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l_MP12_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=MN13
L=0.15
W=0.41
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 830 0 1 {name=l_MN13_D lab=h3}
C {devices/lab_pin.sym} 180 860 2 0 {name=l_MN13_G lab=ckb}
C {devices/lab_pin.sym} 220 890 0 1 {name=l_MN13_S lab=h1}
C {devices/lab_pin.sym} 220 860 0 1 {name=l_MN13_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 860 0 0 {name=MP13
L=0.15
W=0.515
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_MP13_S lab=h1}
C {devices/lab_pin.sym} 380 860 2 0 {name=l_MP13_G lab=ck}
C {devices/lab_pin.sym} 420 890 0 1 {name=l_MP13_D lab=h3}
C {devices/lab_pin.sym} 420 860 0 1 {name=l_MP13_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 860 0 0 {name=MN14
L=0.15
W=0.41
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 830 0 1 {name=l_MN14_D lab=h2}
C {devices/lab_pin.sym} 580 860 2 0 {name=l_MN14_G lab=h1}
C {devices/lab_pin.sym} 620 890 0 1 {name=l_MN14_S lab=VGND}
C {devices/lab_pin.sym} 620 860 0 1 {name=l_MN14_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 860 0 0 {name=MP14
L=0.15
W=0.46
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 830 0 1 {name=l_MP14_S lab=VPWR}
C {devices/lab_pin.sym} 780 860 2 0 {name=l_MP14_G lab=h1}
C {devices/lab_pin.sym} 820 890 0 1 {name=l_MP14_D lab=h2}
C {devices/lab_pin.sym} 820 860 0 1 {name=l_MP14_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 860 0 0 {name=MN15
L=0.15
W=0.41
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l_MN15_D lab=h3}
C {devices/lab_pin.sym} 980 860 2 0 {name=l_MN15_G lab=h2}
C {devices/lab_pin.sym} 1020 890 0 1 {name=l_MN15_S lab=VGND}
C {devices/lab_pin.sym} 1020 860 0 1 {name=l_MN15_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 860 0 0 {name=MP15
L=0.15
W=0.46
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l_MP15_S lab=VPWR}
C {devices/lab_pin.sym} 1180 860 2 0 {name=l_MP15_G lab=h2}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l_MP15_D lab=h3}
C {devices/lab_pin.sym} 1220 860 0 1 {name=l_MP15_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MN16
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l_MN16_D lab=mx}
C {devices/lab_pin.sym} 180 1060 2 0 {name=l_MN16_G lab=h1}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l_MN16_S lab=Q}
C {devices/lab_pin.sym} 220 1060 0 1 {name=l_MN16_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1060 0 0 {name=MP16
L=0.15
W=0.595
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l_MP16_S lab=Q}
C {devices/lab_pin.sym} 380 1060 2 0 {name=l_MP16_G lab=h2}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l_MP16_D lab=mx}
C {devices/lab_pin.sym} 420 1060 0 1 {name=l_MP16_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 1060 0 0 {name=MN17
L=0.15
W=0.4
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l_MN17_D lab=mx}
C {devices/lab_pin.sym} 580 1060 2 0 {name=l_MN17_G lab=h2}
C {devices/lab_pin.sym} 620 1090 0 1 {name=l_MN17_S lab=s1}
C {devices/lab_pin.sym} 620 1060 0 1 {name=l_MN17_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 1060 0 0 {name=MP17
L=0.15
W=0.585
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l_MP17_S lab=s1}
C {devices/lab_pin.sym} 780 1060 2 0 {name=l_MP17_G lab=h1}
C {devices/lab_pin.sym} 820 1090 0 1 {name=l_MP17_D lab=mx}
C {devices/lab_pin.sym} 820 1060 0 1 {name=l_MP17_B lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1060 0 0 {name=MN19
L=0.15
W=0.395
nf=1 mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l_MN19_D lab=ERR}
C {devices/lab_pin.sym} 980 1060 2 0 {name=l_MN19_G lab=mx}
C {devices/lab_pin.sym} 1020 1090 0 1 {name=l_MN19_S lab=VGND}
C {devices/lab_pin.sym} 1020 1060 0 1 {name=l_MN19_B lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1060 0 0 {name=MP19
L=0.15
W=0.565
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l_MP19_S lab=VPWR}
C {devices/lab_pin.sym} 1180 1060 2 0 {name=l_MP19_G lab=mx}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l_MP19_D lab=ERR}
C {devices/lab_pin.sym} 1220 1060 0 1 {name=l_MP19_B lab=VPB}
