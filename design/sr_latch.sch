v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch and output buffer} -400 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=SETN}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=RESETN}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=CMP}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=SET}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=SETN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=0.84/0.42 L=0.15: input buffer, same load on both StrongARM outputs in every latch state} 40 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=SET}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 lab=SETN}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {W=0.84/0.42 L=0.15: input buffer, same load on both StrongARM outputs in every latch state} 740 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l10 lab=SETI}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l11 lab=SET}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=VDD}
T {W=0.84/0.42 L=0.15: input buffer} 1440 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l13 lab=SETI}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l15 lab=SET}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=VSS}
T {W=0.84/0.42 L=0.15: input buffer} 2140 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 280 0 0 {name=l18 lab=RESET}
C {devices/lab_pin.sym} -20 250 0 0 {name=l19 lab=RESETN}
C {devices/lab_pin.sym} 20 250 0 0 {name=l20 lab=VDD}
T {W=0.84/0.42 L=0.15: input buffer, same load on both StrongARM outputs in every latch state} 40 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l21 lab=RESET}
C {devices/lab_pin.sym} 720 280 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 680 250 0 0 {name=l23 lab=RESETN}
C {devices/lab_pin.sym} 720 250 0 0 {name=l24 lab=VSS}
T {W=0.84/0.42 L=0.15: input buffer, same load on both StrongARM outputs in every latch state} 740 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l26 lab=RESETI}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l27 lab=RESET}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l28 lab=VDD}
T {W=0.84/0.42 L=0.15: input buffer} 1440 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l29 lab=RESETI}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l31 lab=RESET}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l32 lab=VSS}
T {W=0.84/0.42 L=0.15: input buffer} 2140 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 20 530 0 0 {name=l34 lab=Q}
C {devices/lab_pin.sym} -20 500 0 0 {name=l35 lab=SETI}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 lab=VDD}
T {W=0.84 L=0.15: NAND pull-up} 40 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 720 530 0 0 {name=l38 lab=Q}
C {devices/lab_pin.sym} 680 500 0 0 {name=l39 lab=QB}
C {devices/lab_pin.sym} 720 500 0 0 {name=l40 lab=VDD}
T {W=0.84 L=0.15: NAND pull-up} 740 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l41 lab=Q}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l42 lab=MIDQ}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l43 lab=SETI}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l44 lab=VSS}
T {W=0.84 L=0.15: NAND stack, 2 x for the series pair} 1440 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l45 lab=MIDQ}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l47 lab=QB}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l48 lab=VSS}
T {W=0.84 L=0.15: NAND stack} 2140 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 780 0 0 {name=l50 lab=QB}
C {devices/lab_pin.sym} -20 750 0 0 {name=l51 lab=RESETI}
C {devices/lab_pin.sym} 20 750 0 0 {name=l52 lab=VDD}
T {W=0.84 L=0.15: NAND pull-up} 40 790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 750 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 720 780 0 0 {name=l54 lab=QB}
C {devices/lab_pin.sym} 680 750 0 0 {name=l55 lab=Q}
C {devices/lab_pin.sym} 720 750 0 0 {name=l56 lab=VDD}
T {W=0.84 L=0.15: NAND pull-up} 740 790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l57 lab=QB}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l58 lab=MIDQB}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l59 lab=RESETI}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l60 lab=VSS}
T {W=0.84 L=0.15: NAND stack, 2 x for the series pair} 1440 790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l61 lab=MIDQB}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l63 lab=Q}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l64 lab=VSS}
T {W=0.84 L=0.15: NAND stack} 2140 790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l66 lab=CMP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l67 lab=QB}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l68 lab=VDD}
T {W=1.68 L=0.15: output buffer, drives bridge input and wire} 40 1040 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l69 lab=CMP}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l71 lab=QB}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l72 lab=VSS}
T {W=0.84 L=0.15: output buffer} 740 1040 0 0 0 0.2 0.2 {}
