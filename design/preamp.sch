v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator preamplifier} -400 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=INN}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=OUTP}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=OUTN}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=NBIAS}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W=5 L=0.5: weak inversion for gm/Id, about 19 fF on the top plate, area for offset} 40 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 lab=INN}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {W=5 L=0.5: matched to M1} 740 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M3 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l11 lab=NBIAS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSS}
T {W=16 L=2: tail, 8 x the reference diode, about 13 uA at tt, low Vdsat at ss_cold} 1440 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=R1 L=95 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l15 lab=VSS}
T {L=95: about 95 kOhm load, gain about 10.6 and output common mode about 1.17 V at tt} 2140 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=R2 L=95 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 0 280 0 0 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=VSS}
T {L=95: matched to R1} 40 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 250 0 0 {name=C4 W=5.3 L=5.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 700 280 0 0 {name=l20 lab=VSS}
T {W=L=5.3: about 60 fF, holds StrongARM kickback, output pole near 26 MHz} 740 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 250 0 0 {name=C5 W=5.3 L=5.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l22 lab=VSS}
T {W=L=5.3: matched to C4} 1440 290 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 250 0 0 {name=C1 value=2f}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} 2100 280 0 0 {name=l24 lab=VSS}
T {wire estimate} 2120 290 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 500 0 0 {name=C2 value=2f}
C {devices/lab_pin.sym} 0 470 0 0 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 0 530 0 0 {name=l26 lab=VSS}
T {wire estimate} 20 540 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 500 0 0 {name=C3 value=1f}
C {devices/lab_pin.sym} 700 470 0 0 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 700 530 0 0 {name=l28 lab=VSS}
T {wire estimate} 720 540 0 0 0 0.2 0.2 {}
