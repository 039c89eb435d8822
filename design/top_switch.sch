v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VCM}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=TOPEN}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=TOPEN}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=VCM}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {low threshold because VCM leaves only 0.87 V of drive at ss_cold. About 11k there, L=0.5 keeps the hold leakage near 2 pA at ff_hot} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l5 lab=TOP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=topen_b}
C {devices/lab_pin.sym} 20 170 2 0 {name=l7 lab=VCM}
C {devices/lab_pin.sym} 20 200 2 0 {name=l8 lab=VDD}
T {PMOS half, same size, offsets part of the NMOS injection} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MINVP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 2 0 {name=l9 lab=topen_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=TOPEN}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 2 0 {name=l12 lab=VDD}
T {TOPEN inverter} 450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 0 {name=l13 lab=topen_b}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=TOPEN}
C {devices/lab_pin.sym} 420 230 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 200 2 0 {name=l16 lab=VSS}
T {TOPEN inverter} 450 190 0 0 0.2 0.2 {}
