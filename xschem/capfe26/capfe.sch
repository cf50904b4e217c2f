v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/capfe.sch.j2 for capfe26 (make schematics).
* Edit the template or waitcalsizer/top_cell.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {capfe of capfe26: capfe_caps, capfe_switch, capfe_dac and capfe_cmp joined at X, D, PRE, VREF, BR and BS} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=X}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=RST}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=PHI_R}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=PHI_S}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=B[9]}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=B[8]}
C {ipin.sym} -600 20 0 0 {name=p9 lab=B[7]}
C {ipin.sym} -600 60 0 0 {name=p10 lab=B[6]}
C {ipin.sym} -600 100 0 0 {name=p11 lab=B[5]}
C {ipin.sym} -600 140 0 0 {name=p12 lab=B[4]}
C {ipin.sym} -600 180 0 0 {name=p13 lab=B[3]}
C {ipin.sym} -600 220 0 0 {name=p14 lab=B[2]}
C {ipin.sym} -600 260 0 0 {name=p15 lab=B[1]}
C {ipin.sym} -600 300 0 0 {name=p16 lab=B[0]}
C {ipin.sym} -600 340 0 0 {name=p17 lab=CLK}
C {opin.sym} -600 380 0 0 {name=p18 lab=CMP}
C {capfe_caps.sym} 0 0 0 0 {name=xcaps}
C {lab_pin.sym} 120.0 -30.0 0 1 {name=lxcaps_0 sig_type=std_logic lab=X}
C {lab_pin.sym} 120.0 -10.0 0 1 {name=lxcaps_1 sig_type=std_logic lab=BR}
C {lab_pin.sym} 120.0 10.0 0 1 {name=lxcaps_2 sig_type=std_logic lab=BS}
C {lab_pin.sym} 120.0 30.0 0 1 {name=lxcaps_3 sig_type=std_logic lab=D}
C {lab_pin.sym} -120.0 -30.0 0 0 {name=lxcaps_4 sig_type=std_logic lab=VSS}
C {capfe_switch.sym} 400 0 0 0 {name=xswitch}
C {lab_pin.sym} 280.0 -50.0 0 0 {name=lxswitch_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280.0 -30.0 0 0 {name=lxswitch_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280.0 -10.0 0 0 {name=lxswitch_2 sig_type=std_logic lab=RST}
C {lab_pin.sym} 280.0 10.0 0 0 {name=lxswitch_3 sig_type=std_logic lab=PHI_R}
C {lab_pin.sym} 280.0 30.0 0 0 {name=lxswitch_4 sig_type=std_logic lab=PHI_S}
C {lab_pin.sym} 520.0 -50.0 0 1 {name=lxswitch_5 sig_type=std_logic lab=X}
C {lab_pin.sym} 520.0 -30.0 0 1 {name=lxswitch_6 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 520.0 -10.0 0 1 {name=lxswitch_7 sig_type=std_logic lab=D}
C {lab_pin.sym} 520.0 10.0 0 1 {name=lxswitch_8 sig_type=std_logic lab=BR}
C {lab_pin.sym} 520.0 30.0 0 1 {name=lxswitch_9 sig_type=std_logic lab=BS}
C {lab_pin.sym} 520.0 50.0 0 1 {name=lxswitch_10 sig_type=std_logic lab=VREF}
C {capfe_dac.sym} 0 500 0 0 {name=xdac}
C {lab_pin.sym} -120.0 390.0 0 0 {name=lxdac_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120.0 410.0 0 0 {name=lxdac_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120.0 430.0 0 0 {name=lxdac_2 sig_type=std_logic lab=B[9]}
C {lab_pin.sym} -120.0 450.0 0 0 {name=lxdac_3 sig_type=std_logic lab=B[8]}
C {lab_pin.sym} -120.0 470.0 0 0 {name=lxdac_4 sig_type=std_logic lab=B[7]}
C {lab_pin.sym} -120.0 490.0 0 0 {name=lxdac_5 sig_type=std_logic lab=B[6]}
C {lab_pin.sym} -120.0 510.0 0 0 {name=lxdac_6 sig_type=std_logic lab=B[5]}
C {lab_pin.sym} -120.0 530.0 0 0 {name=lxdac_7 sig_type=std_logic lab=B[4]}
C {lab_pin.sym} -120.0 550.0 0 0 {name=lxdac_8 sig_type=std_logic lab=B[3]}
C {lab_pin.sym} -120.0 570.0 0 0 {name=lxdac_9 sig_type=std_logic lab=B[2]}
C {lab_pin.sym} -120.0 590.0 0 0 {name=lxdac_10 sig_type=std_logic lab=B[1]}
C {lab_pin.sym} -120.0 610.0 0 0 {name=lxdac_11 sig_type=std_logic lab=B[0]}
C {lab_pin.sym} 120.0 500.0 0 1 {name=lxdac_12 sig_type=std_logic lab=D}
C {capfe_cmp.sym} 800 0 0 0 {name=xcmp}
C {lab_pin.sym} 680.0 -50.0 0 0 {name=lxcmp_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680.0 -30.0 0 0 {name=lxcmp_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680.0 -10.0 0 0 {name=lxcmp_2 sig_type=std_logic lab=X}
C {lab_pin.sym} 680.0 10.0 0 0 {name=lxcmp_3 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920.0 -20.0 0 1 {name=lxcmp_4 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 680.0 30.0 0 0 {name=lxcmp_5 sig_type=std_logic lab=RST}
C {lab_pin.sym} 680.0 50.0 0 0 {name=lxcmp_6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920.0 20.0 0 1 {name=lxcmp_7 sig_type=std_logic lab=CMP}

