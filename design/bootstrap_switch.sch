v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=BUS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=SAMPLE}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=BOOT}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSW W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=BUS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=BOOT}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=cap_bottom}
T {main switch, W=3: Ron 0.35k at ss_cold over VIN 0 to 1.5 V. Isolated p-well (deep n-well in layout) on cap_bottom, which equals VIN while tracking} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MBIN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l5 lab=cap_bottom}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=BOOT}
C {devices/lab_pin.sym} 20 230 2 0 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 20 200 2 0 {name=l8 lab=cap_bottom}
T {lifts the boot capacitor to VIN. W=4 keeps cap_bottom from dipping below VSS while BOOT charges. Same isolated p-well as MSW} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MBGND W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l9 lab=cap_bottom}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=ground_gate}
C {devices/lab_pin.sym} 20 430 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 400 2 0 {name=l12 lab=VSS}
T {grounds the boot capacitor in hold, W=2 so that cap_top drops fast and MON breaks} 50 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MCHG W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 2 0 {name=l13 lab=cap_top}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=BOOT}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 420 0 2 0 {name=l16 lab=cap_top}
T {recharges the boot capacitor to VDD in hold. n-well rides on cap_top} 450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MON W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 2 0 {name=l17 lab=BOOT}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=pass_gate}
C {devices/lab_pin.sym} 420 170 2 0 {name=l19 lab=cap_top}
C {devices/lab_pin.sym} 420 200 2 0 {name=l20 lab=cap_top}
T {connects cap_top to BOOT while tracking. W=2 charges about 0.2 pF in 2 ns} 450 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPGUP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 2 0 {name=l21 lab=pass_gate}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=SAMPLE}
C {devices/lab_pin.sym} 420 370 2 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 420 400 2 0 {name=l24 lab=VDD}
T {holds MON off in hold, wins over MPGDN while BOOT falls} 450 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MPGDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 2 0 {name=l25 lab=pass_gate}
C {devices/lab_pin.sym} 380 600 0 0 {name=l26 lab=BOOT}
C {devices/lab_pin.sym} 420 630 2 0 {name=l27 lab=cap_bottom}
C {devices/lab_pin.sym} 420 600 2 0 {name=l28 lab=cap_bottom}
T {keeps MON gate at VIN while tracking, so MON sees VDD at most} 450 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 2 0 {name=l29 lab=pass_gate}
C {devices/lab_pin.sym} 380 800 0 0 {name=l30 lab=sample_late}
C {devices/lab_pin.sym} 420 830 2 0 {name=l31 lab=cap_bottom}
C {devices/lab_pin.sym} 420 800 2 0 {name=l32 lab=cap_bottom}
T {starts the boost. Gated one inverter after MOFF, so MON never makes while BOOT is still pulled down} 450 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MCAS W=12 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l33 lab=BOOT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 820 30 2 0 {name=l35 lab=cascode}
C {devices/lab_pin.sym} 820 0 2 0 {name=l36 lab=VSS}
T {5 V cascode of the BOOT pull-down, because its drain-source reaches VIN plus a threshold while BOOT falls. W=12 matches the speed of a thin-oxide W=4} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MOFF W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 2 0 {name=l37 lab=cascode}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 lab=sample_b}
C {devices/lab_pin.sym} 820 230 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 200 2 0 {name=l40 lab=VSS}
T {pulls BOOT down in hold. W=4 breaks the unit switches in about 0.3 ns} 850 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MCLAMP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 2 0 {name=l41 lab=cascode}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=sample_b}
C {devices/lab_pin.sym} 820 370 2 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 400 2 0 {name=l44 lab=VDD}
T {parks the cascode node at VDD while tracking} 850 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MINVP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 2 0 {name=l45 lab=sample_b}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 lab=SAMPLE}
C {devices/lab_pin.sym} 820 570 2 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 820 600 2 0 {name=l48 lab=VDD}
T {SAMPLE inverter, sized for MOFF and MBGND} 850 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MINVN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 2 0 {name=l49 lab=sample_b}
C {devices/lab_pin.sym} 780 800 0 0 {name=l50 lab=SAMPLE}
C {devices/lab_pin.sym} 820 830 2 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 800 2 0 {name=l52 lab=VSS}
T {SAMPLE inverter, sized for MOFF and MBGND} 850 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MLATEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 2 0 {name=l53 lab=sample_late}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l54 lab=sample_b}
C {devices/lab_pin.sym} 820 970 2 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 820 1000 2 0 {name=l56 lab=VDD}
T {second inverter, delays MST} 850 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MLATEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 2 0 {name=l57 lab=sample_late}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l58 lab=sample_b}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 1200 2 0 {name=l60 lab=VSS}
T {second inverter, delays MST} 850 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MGNDP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 2 0 {name=l61 lab=ground_gate}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l62 lab=sample_late}
C {devices/lab_pin.sym} 820 1370 2 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 820 1400 2 0 {name=l64 lab=VDD}
T {third inverter, releases MBGND after MON makes} 850 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MGNDN W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 2 0 {name=l65 lab=ground_gate}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l66 lab=sample_late}
C {devices/lab_pin.sym} 820 1630 2 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 1600 2 0 {name=l68 lab=VSS}
T {third inverter. L=2 holds MBGND on while BOOT rises, so cap_bottom stays anchored} 850 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CBOOT W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l69 lab=cap_top}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l70 lab=cap_bottom}
T {1.47 pF against about 0.1 pF on BOOT (MSW, 64 unit switches, wire), so BOOT - VIN stays above 0.92 VDD} 1230 -10 0 0 0.2 0.2 {}
