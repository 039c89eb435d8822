v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=BUS}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=BOOT}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VREFP}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VREFN}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=SAMPLE}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=UP}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=BOT}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MIN W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=BOT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=BOOT}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=BUS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {5 V device because BOOT reaches VIN+VDD against a grounded bulk. Minimum size, it only charges one unit} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MREFP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l5 lab=BOT}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=up_b}
C {devices/lab_pin.sym} 20 170 2 0 {name=l7 lab=VREFP}
C {devices/lab_pin.sym} 20 200 2 0 {name=l8 lab=VDD}
T {W=4: Ron near 1k at ss, well under 5k} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MREFN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l9 lab=BOT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=down}
C {devices/lab_pin.sym} 20 430 2 0 {name=l11 lab=VREFN}
C {devices/lab_pin.sym} 20 400 2 0 {name=l12 lab=VSS}
T {W=1: Ron near 1k at ss} 50 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MINVP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 2 0 {name=l13 lab=up_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=UP}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 420 0 2 0 {name=l16 lab=VDD}
T {W=2 charges CUP fast, so MREFP breaks before MIN makes} 450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MSLOW W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 0 {name=l17 lab=up_b}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 420 230 2 0 {name=l19 lab=slow}
C {devices/lab_pin.sym} 420 200 2 0 {name=l20 lab=VSS}
T {fixed gate, sets the slow fall of up_b with CUP, so MREFP makes about 0.5 ns after UP} 450 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 2 0 {name=l21 lab=slow}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=UP}
C {devices/lab_pin.sym} 420 430 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 400 2 0 {name=l24 lab=VSS}
T {short, and below MSLOW, so UP couples little charge into up_b} 450 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MNORP1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 2 0 {name=l25 lab=nor_mid}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=UP}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 820 0 2 0 {name=l28 lab=VDD}
T {series pull-up, with CDOWN makes MREFN about 1 ns after its inputs fall} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MNORP2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 2 0 {name=l29 lab=down}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 lab=SAMPLE}
C {devices/lab_pin.sym} 820 170 2 0 {name=l31 lab=nor_mid}
C {devices/lab_pin.sym} 820 200 2 0 {name=l32 lab=VDD}
T {series pull-up, with CDOWN makes MREFN about 1 ns after its inputs fall} 850 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNORN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 2 0 {name=l33 lab=down}
C {devices/lab_pin.sym} 780 400 0 0 {name=l34 lab=UP}
C {devices/lab_pin.sym} 820 430 2 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 400 2 0 {name=l36 lab=VSS}
T {W=1 discharges CDOWN fast, so MREFN breaks first} 850 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNORN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 2 0 {name=l37 lab=down}
C {devices/lab_pin.sym} 780 600 0 0 {name=l38 lab=SAMPLE}
C {devices/lab_pin.sym} 820 630 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 600 2 0 {name=l40 lab=VSS}
T {W=1 discharges CDOWN fast, so MREFN breaks first} 850 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CUP W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l41 lab=up_b}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l42 lab=VSS}
T {20 fF holds up_b steady against the channel charge of MSLOW and MINVP, which kicked it 1 V above VDD without it} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CDOWN W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l43 lab=down}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l44 lab=VSS}
T {20 fF holds down steady against the channel charge of MNORP2 when SAMPLE rises} 1230 190 0 0 0.2 0.2 {}
