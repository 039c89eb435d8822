v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_decap} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=NBIAS}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CDEC W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=NBIAS}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {about 1 pF, three times the tail and diode gates. The preamp tail's drain swings 0.4 V when a trial flips the pair, and its gate-drain charge kicked NBIAS 6.5 mV, which the 300 fF at the diode's 1/gm gave back over about 35 ns, moving the tail and, through the live input device, the top plate by 0.66 LSB at tt. With 1 pF the kick is a quarter and the half-scale step settles in 10 ns. The top plate on metal4 carries NBIAS, so the bottom plate shields it from the substrate} 30 -10 0 0 0.2 0.2 {}
