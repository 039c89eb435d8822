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
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=M1 W=5 L=2.5 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W=5 L=2.5: native, so the tail stays over 170 mV above saturation at a 0.65 V common mode; area for offset} 40 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 700 0 0 0 {name=M2 W=5 L=2.5 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 lab=INN}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {W=5 L=2.5: matched to M1} 740 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M3 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l11 lab=NBIAS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSS}
T {W=8 L=4: tail, 8 times the width of the reference diode, about 6.5 uA at tt; long, so that steps on TAIL barely move NBIAS} 1440 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=R1 L=210 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l15 lab=VSS}
T {L=210: about 210 kOhm load, gain about 10.7 and output common mode about 1.12 V at tt} 2140 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=R2 L=210 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 0 280 0 0 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=VSS}
T {L=210: matched to R1} 40 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 250 0 0 {name=C4 W=5.3 L=5.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 700 280 0 0 {name=l20 lab=VSS}
T {W=L=5.3: about 60 fF, holds StrongARM kickback, output pole near 10 MHz} 740 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 250 0 0 {name=C5 W=5.3 L=5.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l22 lab=VSS}
T {W=L=5.3: matched to C4} 1440 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2100 250 0 0 {name=M4 W=1 L=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l24 lab=OUTN}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l26 lab=VSS}
T {W=1 L=2: native clamp, no current at balance, holds the outputs within about 0.5 V of each other in overload} 2140 290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 500 0 0 {name=M5 W=1 L=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l28 lab=OUTP}
C {devices/lab_pin.sym} -20 500 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 20 500 0 0 {name=l30 lab=VSS}
T {W=1 L=2: matched to M4} 40 540 0 0 0 0.2 0.2 {}
