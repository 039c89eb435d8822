v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -400 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=0.84 L=0.15: clock buffer input, small load on the logic} 40 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 lab=CLK}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {W=0.42 L=0.15: clock buffer input} 740 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l10 lab=CLKI}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l11 lab=CLKB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=VDD}
T {W=2 L=0.15: drives tail and four reset devices} 1440 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l13 lab=CLKI}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l15 lab=CLKB}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=VSS}
T {W=1 L=0.15: clock buffer output} 2140 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 lab=PS}
C {devices/lab_pin.sym} 20 280 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l19 lab=CLKI}
C {devices/lab_pin.sym} 20 250 0 0 {name=l20 lab=VSS}
T {W=2 L=0.15: tail switch} 40 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l21 lab=XN}
C {devices/lab_pin.sym} 720 280 0 0 {name=l22 lab=PS}
C {devices/lab_pin.sym} 680 250 0 0 {name=l23 lab=INP}
C {devices/lab_pin.sym} 720 250 0 0 {name=l24 lab=VSS}
T {W=4 L=0.15: input pair, wide for low integration noise, offset divided by the preamp gain} 740 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l25 lab=XP}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l26 lab=PS}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l27 lab=INN}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l28 lab=VSS}
T {W=4 L=0.15: matched to M6} 1440 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l30 lab=XN}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l31 lab=OUTP}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l32 lab=VSS}
T {W=1 L=0.15: cross-coupled NMOS} 2140 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 20 530 0 0 {name=l34 lab=XP}
C {devices/lab_pin.sym} -20 500 0 0 {name=l35 lab=OUTN}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 lab=VSS}
T {W=1 L=0.15: cross-coupled NMOS} 40 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 720 530 0 0 {name=l38 lab=OUTN}
C {devices/lab_pin.sym} 680 500 0 0 {name=l39 lab=OUTP}
C {devices/lab_pin.sym} 720 500 0 0 {name=l40 lab=VDD}
T {W=1 L=0.15: cross-coupled PMOS} 740 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l42 lab=OUTP}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l44 lab=VDD}
T {W=1 L=0.15: cross-coupled PMOS} 1440 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l46 lab=OUTN}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l47 lab=CLKI}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l48 lab=VDD}
T {W=0.5 L=0.15: reset to VDD while CLK is low} 2140 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 780 0 0 {name=l50 lab=OUTP}
C {devices/lab_pin.sym} -20 750 0 0 {name=l51 lab=CLKI}
C {devices/lab_pin.sym} 20 750 0 0 {name=l52 lab=VDD}
T {W=0.5 L=0.15: reset to VDD while CLK is low} 40 790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 750 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 720 780 0 0 {name=l54 lab=XN}
C {devices/lab_pin.sym} 680 750 0 0 {name=l55 lab=CLKI}
C {devices/lab_pin.sym} 720 750 0 0 {name=l56 lab=VDD}
T {W=0.5 L=0.15: reset to VDD while CLK is low} 740 790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 750 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l58 lab=XP}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l59 lab=CLKI}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l60 lab=VDD}
T {W=0.5 L=0.15: reset to VDD while CLK is low} 1440 790 0 0 0 0.2 0.2 {}
