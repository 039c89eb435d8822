v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rstring} 0 -260 0 0 0.4 0.4 {}
T {tap 0 is VREFN and tap 16 is VREFP, so only taps 1 to 15 are ports} 0 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=VREFN}
C {devices/iopin.sym} -200 -80 0 0 {name=p3 lab=T[15:1]}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R[15:0] L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p5 lab=VREFP,T[15:1]}
C {devices/lab_pin.sym} 0 30 0 0 {name=p6 lab=T[15:1],VREFN}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=VSS}
T {L=24: 24.8 kohm a segment, 398 kohm in all, 3.8 uA from a 1.5 V reference} 40 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 0 0 0 {name=CW[15:1] value=2f}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p8 lab=T[15:1]}
C {devices/lab_pin.sym} 300 30 0 0 {name=p9 lab=VSS}
T {wire estimate: tap lead to both tap muxes} 340 -10 0 0 0.2 0.2 {}
