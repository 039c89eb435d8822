v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_decap} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=VREFN}
C {devices/iopin.sym} -200 -80 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RDAMP W=4 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p4 lab=VREFP}
C {devices/lab_pin.sym} 0 30 0 0 {name=p5 lab=plate}
T {about 12 ohm, near sqrt(L/C) of the two 2 nH bond wires and MDEC, so the loop rings out within a cycle} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MDEC W=800 L=4 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=p6 lab=plate}
C {devices/lab_pin.sym} 20 170 2 0 {name=p7 lab=VREFN}
C {devices/lab_pin.sym} 20 230 2 0 {name=p8 lab=VREFN}
C {devices/lab_pin.sym} 20 200 2 0 {name=p9 lab=VSS}
T {25 pF in inversion at 1.5 V, 3200 um2. A 32-unit step draws 130 fC, a 5 mV dip here. Fingers of 5 um keep the channel resistance under 1 ohm} 50 190 0 0 0.2 0.2 {}
