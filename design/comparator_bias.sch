v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator bias} -400 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=EN}
C {devices/opin.sym} -400 40 0 0 {name=p1 lab=NBIAS}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=0.42 L=0.15: enable inverter, minimum} 40 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {W=0.42 L=0.15: enable inverter, minimum} 740 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l10 lab=RTOP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l11 lab=ENB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=VDD}
T {W=1 L=0.15: supply switch, drop under 10 mV at 1 uA} 1440 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=R1 L=1800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l13 lab=RTOP}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l14 lab=NBIAS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l15 lab=VSS}
T {L=1800: about 1.8 MOhm, 0.6 uA reference at tt} 2140 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M4 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l16 lab=NBIAS}
C {devices/lab_pin.sym} 20 280 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=NBIAS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 lab=VSS}
T {W=1 L=4: reference diode, 1/8 of the preamp tail} 40 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l20 lab=NBIAS}
C {devices/lab_pin.sym} 720 280 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 680 250 0 0 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 720 250 0 0 {name=l23 lab=VSS}
T {W=0.42 L=0.15: holds the tail off while EN is low} 740 290 0 0 0 0.2 0.2 {}
