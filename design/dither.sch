v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dither} 0 -360 0 0 0.4 0.4 {}
T {small capacitor stepped over taps 8 to 11 by S, one array unit over taps 8 and 9 by M} 0 -320 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -280 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -200 -250 0 0 {name=p2 lab=T8}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=T9}
C {devices/iopin.sym} -200 -190 0 0 {name=p4 lab=T10}
C {devices/iopin.sym} -200 -160 0 0 {name=p5 lab=T11}
C {devices/ipin.sym} -200 -130 0 0 {name=p6 lab=S0}
C {devices/ipin.sym} -200 -100 0 0 {name=p7 lab=S1}
C {devices/ipin.sym} -200 -70 0 0 {name=p8 lab=S2}
C {devices/ipin.sym} -200 -40 0 0 {name=p9 lab=S3}
C {devices/ipin.sym} -200 -10 0 0 {name=p10 lab=M0}
C {devices/ipin.sym} -200 20 0 0 {name=p11 lab=M1}
C {devices/iopin.sym} -200 50 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -200 80 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/vpp_cap.sym} 0 0 0 0 {name=CS model=cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3 mult=1 spiceprefix=X
format="@spiceprefix@name @pinlist BS sky130_fd_pr__@model mult=@mult"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=BS}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=TOP}
C {devices/lab_pin.sym} -20 10 0 0 {name=l3 lab=VSS}
T {0.76 fF to TOP with its floating m3 plate tied to BS, 0.13 LSB a tap step at tt, ss_cold and ff_hot. Its ratio to the array unit moves 3 % over the cap corners, against 6 % for the smaller 01p8x01p8 device, which reached 0.155 LSB at cap low against a bare unit. The m3 plate is named in the instance line because the kit symbol has no pin for it} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CM W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 lab=TOP}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 lab=BM}
T {the array unit, so its tap step is half an LSB at every corner} 40 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 200 0 0 {name=CWM value=0.25f}
C {devices/lab_pin.sym} 300 170 0 0 {name=l38 lab=TOP}
C {devices/lab_pin.sym} 300 230 0 0 {name=l39 lab=BM}
T {wire estimate: the unit's top-plate stub over its own plate, 0.22 to 0.28 fF in the drawn array} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNS[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l6 lab=T11,T10,T9,T8}
C {devices/lab_pin.sym} -20 400 0 0 {name=l7 lab=S3,S2,S1,S0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l8 lab=BS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 550 0 0 {name=MPS[3:0] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l10 lab=T11,T10,T9,T8}
C {devices/lab_pin.sym} -20 550 0 0 {name=l11 lab=SB3,SB2,SB1,SB0}
C {devices/lab_pin.sym} 20 580 0 0 {name=l12 lab=BS}
C {devices/lab_pin.sym} 20 550 0 0 {name=l13 lab=VDD}
T {transmission gates as in the tap mux: tap 11 sits at 1.03 V, where the nMOS alone barely conducts at 1.62 V. Minimum size, each charges under 1 fF} 50 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MNM[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l14 lab=T9,T8}
C {devices/lab_pin.sym} 380 400 0 0 {name=l15 lab=M1,M0}
C {devices/lab_pin.sym} 420 430 0 0 {name=l16 lab=BM}
C {devices/lab_pin.sym} 420 400 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 550 0 0 {name=MPM[1:0] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 0 {name=l18 lab=T9,T8}
C {devices/lab_pin.sym} 380 550 0 0 {name=l19 lab=MB1,MB0}
C {devices/lab_pin.sym} 420 580 0 0 {name=l20 lab=BM}
C {devices/lab_pin.sym} 420 550 0 0 {name=l21 lab=VDD}
T {same gates for the unit, 2.65 fF} 450 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MIPS[3:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -20 750 0 0 {name=l23 lab=S3,S2,S1,S0}
C {devices/lab_pin.sym} 20 780 0 0 {name=l24 lab=SB3,SB2,SB1,SB0}
C {devices/lab_pin.sym} 20 750 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MINS[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l26 lab=SB3,SB2,SB1,SB0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l27 lab=S3,S2,S1,S0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=MIPM[1:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 380 750 0 0 {name=l31 lab=M1,M0}
C {devices/lab_pin.sym} 420 780 0 0 {name=l32 lab=MB1,MB0}
C {devices/lab_pin.sym} 420 750 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MINM[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l34 lab=MB1,MB0}
C {devices/lab_pin.sym} 380 900 0 0 {name=l35 lab=M1,M0}
C {devices/lab_pin.sym} 420 930 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 420 900 0 0 {name=l37 lab=VSS}
T {select inverters: minimum, each drives one pMOS gate} 50 810 0 0 0.2 0.2 {}
