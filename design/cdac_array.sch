v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_array} 0 -260 0 0 0.4 0.4 {}
T {64 MSB units and one LSB unit, top plates (capm) on TOP, bottom plates (met3) driven} 0 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=B[63:0]}
C {devices/iopin.sym} -200 -80 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C[63:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p5 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 0 {name=p6 lab=B[63:0]}
T {W=L=1: smallest unit capm.1 allows, 2.65 fF, sigma 0.41 %} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CL W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p7 lab=TOP}
C {devices/lab_pin.sym} 300 30 0 0 {name=p8 lab=BL}
T {LSB unit: same size, fed by the tap mux} 340 -10 0 0 0.2 0.2 {}
T {VSS ties both plates of the dummy units in the layout. Wire loads come from the extraction.} 0 80 0 0 0.2 0.2 {}
