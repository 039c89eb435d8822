v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_mux} 0 -260 0 0 0.4 0.4 {}
T {one-hot transmission-gate mux, input i passes when SEL[i] is high} 0 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=T[15:0]}
C {devices/ipin.sym} -200 -120 0 0 {name=p2 lab=SEL[15:0]}
C {devices/iopin.sym} -200 -80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 0 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN[15:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p6 lab=T[15:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=SEL[15:0]}
C {devices/lab_pin.sym} 20 30 0 0 {name=p8 lab=OUT}
C {devices/lab_pin.sym} 20 0 0 0 {name=p9 lab=VSS}
T {low threshold: standard devices barely conduct at the middle taps at ss_cold, where tap 8 took 55 ns to settle. W=0.42 L=0.15: minimum, the tap source is up to 100 kohm} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MP[15:0] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=p10 lab=T[15:0]}
C {devices/lab_pin.sym} -20 150 0 0 {name=p11 lab=SELB[15:0]}
C {devices/lab_pin.sym} 20 180 0 0 {name=p12 lab=OUT}
C {devices/lab_pin.sym} 20 150 0 0 {name=p13 lab=VDD}
T {passes the upper taps that the nMOS can't. L=0.35: the shortest low-threshold pMOS} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MIP[15:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p14 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=p15 lab=SEL[15:0]}
C {devices/lab_pin.sym} 320 30 0 0 {name=p16 lab=SELB[15:0]}
C {devices/lab_pin.sym} 320 0 0 0 {name=p17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MIN[15:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=p18 lab=SELB[15:0]}
C {devices/lab_pin.sym} 280 150 0 0 {name=p19 lab=SEL[15:0]}
C {devices/lab_pin.sym} 320 180 0 0 {name=p20 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 0 {name=p21 lab=VSS}
T {select inverters: minimum, each drives one pMOS gate} 350 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=CW value=5f}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p22 lab=OUT}
C {devices/lab_pin.sym} 600 30 0 0 {name=p23 lab=VSS}
T {wire estimate: output run to the LSB unit} 640 -10 0 0 0.2 0.2 {}
