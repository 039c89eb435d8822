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
C {devices/capa.sym} 0 200 0 0 {name=CWT value=20f}
C {devices/lab_pin.sym} 0 170 0 0 {name=p9 lab=TOP}
C {devices/lab_pin.sym} 0 230 0 0 {name=p10 lab=VSS}
T {wire estimate: met4 top-plate grid over 65 units and the run to the comparator} 40 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 200 0 0 {name=CWB[63:0] value=1f}
C {devices/lab_pin.sym} 300 170 0 0 {name=p11 lab=B[63:0]}
C {devices/lab_pin.sym} 300 230 0 0 {name=p12 lab=VSS}
T {wire estimate: met2 bottom-plate lead from its driver, per unit} 340 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 200 0 0 {name=CWL value=1f}
C {devices/lab_pin.sym} 600 170 0 0 {name=p13 lab=BL}
C {devices/lab_pin.sym} 600 230 0 0 {name=p14 lab=VSS}
T {wire estimate: LSB bottom-plate lead} 640 190 0 0 0.2 0.2 {}
