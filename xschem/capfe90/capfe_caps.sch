v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/capfe_caps.sch.j2 for capfe90 (make schematics).
* Edit the template or the sizing, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {capfe_caps of capfe90: 8 units Cr, 8 units Cs, 1 units C_C, 32 dummies, unit 11.243 fF (2.685 um square)} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=X}
C {iopin.sym} -200 40 0 0 {name=p2 lab=BR}
C {iopin.sym} -200 80 0 0 {name=p3 lab=BS}
C {iopin.sym} -200 120 0 0 {name=p4 lab=D}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CD1
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 30 0 0 {name=l1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=CD2
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l2t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 30 0 0 {name=l2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=CD3
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 30 0 0 {name=l3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CD4
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l4t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 30 0 0 {name=l4b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CD5
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 30 0 0 {name=l5b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CD6
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l6t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 30 0 0 {name=l6b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CD7
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l7t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 30 0 0 {name=l7b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=CD8
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l8t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -90 0 0 {name=l8b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 -120 0 0 {name=CD9
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l9t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -90 0 0 {name=l9b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 -120 0 0 {name=CR1
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -150 0 0 {name=l10t sig_type=std_logic lab=X}
C {lab_pin.sym} 240 -90 0 0 {name=l10b sig_type=std_logic lab=BR}
C {sg13g2_pr/cap_cmim.sym} 360 -120 0 0 {name=CR2
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -150 0 0 {name=l11t sig_type=std_logic lab=X}
C {lab_pin.sym} 360 -90 0 0 {name=l11b sig_type=std_logic lab=BR}
C {sg13g2_pr/cap_cmim.sym} 480 -120 0 0 {name=CS1
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=l12t sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -90 0 0 {name=l12b sig_type=std_logic lab=BS}
C {sg13g2_pr/cap_cmim.sym} 600 -120 0 0 {name=CD10
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -150 0 0 {name=l13t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -90 0 0 {name=l13b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -120 0 0 {name=CD11
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -150 0 0 {name=l14t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -90 0 0 {name=l14b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -240 0 0 {name=CD12
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -270 0 0 {name=l15t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -210 0 0 {name=l15b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 -240 0 0 {name=CD13
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 -270 0 0 {name=l16t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -210 0 0 {name=l16b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 -240 0 0 {name=CR3
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -270 0 0 {name=l17t sig_type=std_logic lab=X}
C {lab_pin.sym} 240 -210 0 0 {name=l17b sig_type=std_logic lab=BR}
C {sg13g2_pr/cap_cmim.sym} 360 -240 0 0 {name=CR4
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -270 0 0 {name=l18t sig_type=std_logic lab=X}
C {lab_pin.sym} 360 -210 0 0 {name=l18b sig_type=std_logic lab=BR}
C {sg13g2_pr/cap_cmim.sym} 480 -240 0 0 {name=CS2
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 -270 0 0 {name=l19t sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -210 0 0 {name=l19b sig_type=std_logic lab=BS}
C {sg13g2_pr/cap_cmim.sym} 600 -240 0 0 {name=CD14
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -270 0 0 {name=l20t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -210 0 0 {name=l20b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -240 0 0 {name=CD15
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -270 0 0 {name=l21t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -210 0 0 {name=l21b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -360 0 0 {name=CD16
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -390 0 0 {name=l22t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -330 0 0 {name=l22b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 -360 0 0 {name=CS3
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 -390 0 0 {name=l23t sig_type=std_logic lab=X}
C {lab_pin.sym} 120 -330 0 0 {name=l23b sig_type=std_logic lab=BS}
C {sg13g2_pr/cap_cmim.sym} 240 -360 0 0 {name=CS4
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -390 0 0 {name=l24t sig_type=std_logic lab=X}
C {lab_pin.sym} 240 -330 0 0 {name=l24b sig_type=std_logic lab=BS}
C {sg13g2_pr/cap_cmim.sym} 360 -360 0 0 {name=CC1
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -390 0 0 {name=l25t sig_type=std_logic lab=X}
C {lab_pin.sym} 360 -330 0 0 {name=l25b sig_type=std_logic lab=D}
C {sg13g2_pr/cap_cmim.sym} 480 -360 0 0 {name=CS5
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 -390 0 0 {name=l26t sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -330 0 0 {name=l26b sig_type=std_logic lab=BS}
C {sg13g2_pr/cap_cmim.sym} 600 -360 0 0 {name=CS6
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -390 0 0 {name=l27t sig_type=std_logic lab=X}
C {lab_pin.sym} 600 -330 0 0 {name=l27b sig_type=std_logic lab=BS}
C {sg13g2_pr/cap_cmim.sym} 720 -360 0 0 {name=CD17
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -390 0 0 {name=l28t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -330 0 0 {name=l28b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -480 0 0 {name=CD18
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -510 0 0 {name=l29t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -450 0 0 {name=l29b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 -480 0 0 {name=CD19
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 -510 0 0 {name=l30t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -450 0 0 {name=l30b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 -480 0 0 {name=CS7
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -510 0 0 {name=l31t sig_type=std_logic lab=X}
C {lab_pin.sym} 240 -450 0 0 {name=l31b sig_type=std_logic lab=BS}
C {sg13g2_pr/cap_cmim.sym} 360 -480 0 0 {name=CR5
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -510 0 0 {name=l32t sig_type=std_logic lab=X}
C {lab_pin.sym} 360 -450 0 0 {name=l32b sig_type=std_logic lab=BR}
C {sg13g2_pr/cap_cmim.sym} 480 -480 0 0 {name=CR6
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 -510 0 0 {name=l33t sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -450 0 0 {name=l33b sig_type=std_logic lab=BR}
C {sg13g2_pr/cap_cmim.sym} 600 -480 0 0 {name=CD20
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -510 0 0 {name=l34t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -450 0 0 {name=l34b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -480 0 0 {name=CD21
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -510 0 0 {name=l35t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -450 0 0 {name=l35b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=CD22
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l36t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -570 0 0 {name=l36b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 -600 0 0 {name=CD23
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 -630 0 0 {name=l37t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -570 0 0 {name=l37b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 -600 0 0 {name=CS8
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -630 0 0 {name=l38t sig_type=std_logic lab=X}
C {lab_pin.sym} 240 -570 0 0 {name=l38b sig_type=std_logic lab=BS}
C {sg13g2_pr/cap_cmim.sym} 360 -600 0 0 {name=CR7
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -630 0 0 {name=l39t sig_type=std_logic lab=X}
C {lab_pin.sym} 360 -570 0 0 {name=l39b sig_type=std_logic lab=BR}
C {sg13g2_pr/cap_cmim.sym} 480 -600 0 0 {name=CR8
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 -630 0 0 {name=l40t sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -570 0 0 {name=l40b sig_type=std_logic lab=BR}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=CD24
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l41t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -570 0 0 {name=l41b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -600 0 0 {name=CD25
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -630 0 0 {name=l42t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -570 0 0 {name=l42b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -720 0 0 {name=CD26
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -750 0 0 {name=l43t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -690 0 0 {name=l43b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 -720 0 0 {name=CD27
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 -750 0 0 {name=l44t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -690 0 0 {name=l44b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 -720 0 0 {name=CD28
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -750 0 0 {name=l45t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -690 0 0 {name=l45b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 -720 0 0 {name=CD29
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -750 0 0 {name=l46t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -690 0 0 {name=l46b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 -720 0 0 {name=CD30
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 -750 0 0 {name=l47t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -690 0 0 {name=l47b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -720 0 0 {name=CD31
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -750 0 0 {name=l48t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -690 0 0 {name=l48b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -720 0 0 {name=CD32
model=cap_cmim
w=2.685e-6
l=2.685e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -750 0 0 {name=l49t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -690 0 0 {name=l49b sig_type=std_logic lab=VSS}

