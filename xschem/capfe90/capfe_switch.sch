v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/capfe_switch.sch.j2 (make schematics).
* Edit the template or the sizes in waitcalsizer/switch_cell.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {capfe_switch: S3, S_D and S_V, the Cr and Cs bottom-plate drivers, the VCM divider and C_H 24.160 um square (879.4 fF against C_X 879.3 fF)} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=RST}
C {ipin.sym} -200 120 0 0 {name=p4 lab=PHI_R}
C {ipin.sym} -200 160 0 0 {name=p5 lab=PHI_S}
C {iopin.sym} -200 200 0 0 {name=p6 lab=X}
C {iopin.sym} -200 240 0 0 {name=p7 lab=PRE}
C {iopin.sym} -200 280 0 0 {name=p8 lab=D}
C {opin.sym} -200 320 0 0 {name=p9 lab=BR}
C {opin.sym} -200 360 0 0 {name=p10 lab=BS}
C {opin.sym} -200 400 0 0 {name=p11 lab=VREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=S3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=lS3d sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=lS3g sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 30 0 1 {name=lS3s sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 0 0 1 {name=lS3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=SD
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=lSDd sig_type=std_logic lab=D}
C {lab_pin.sym} 180 0 0 0 {name=lSDg sig_type=std_logic lab=RST}
C {lab_pin.sym} 220 30 0 1 {name=lSDs sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 0 0 1 {name=lSDb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=SV
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=lSVd sig_type=std_logic lab=VREF}
C {lab_pin.sym} 380 0 0 0 {name=lSVg sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 30 0 1 {name=lSVs sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 0 0 1 {name=lSVb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=NV
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=lNVd sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 0 0 0 {name=lNVg sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 30 0 1 {name=lNVs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=lNVb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=PV
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=lPVd sig_type=std_logic lab=VCM}
C {lab_pin.sym} 780 0 0 0 {name=lPVg sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 -30 0 1 {name=lPVs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=lPVb sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NR1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=lNR1d sig_type=std_logic lab=PHI_R_N}
C {lab_pin.sym} -20 200 0 0 {name=lNR1g sig_type=std_logic lab=PHI_R}
C {lab_pin.sym} 20 230 0 1 {name=lNR1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=lNR1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=PR1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 1 {name=lPR1d sig_type=std_logic lab=PHI_R_N}
C {lab_pin.sym} 180 200 0 0 {name=lPR1g sig_type=std_logic lab=PHI_R}
C {lab_pin.sym} 220 170 0 1 {name=lPR1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=lPR1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=NR2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=lNR2d sig_type=std_logic lab=BR}
C {lab_pin.sym} 380 200 0 0 {name=lNR2g sig_type=std_logic lab=PHI_R_N}
C {lab_pin.sym} 420 230 0 1 {name=lNR2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=lNR2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=PR2
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=lPR2d sig_type=std_logic lab=BR}
C {lab_pin.sym} 580 200 0 0 {name=lPR2g sig_type=std_logic lab=PHI_R_N}
C {lab_pin.sym} 620 170 0 1 {name=lPR2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=lPR2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=NS1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=lNS1d sig_type=std_logic lab=PHI_S_N}
C {lab_pin.sym} 780 200 0 0 {name=lNS1g sig_type=std_logic lab=PHI_S}
C {lab_pin.sym} 820 230 0 1 {name=lNS1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=lNS1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=PS1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=lPS1d sig_type=std_logic lab=PHI_S_N}
C {lab_pin.sym} -20 400 0 0 {name=lPS1g sig_type=std_logic lab=PHI_S}
C {lab_pin.sym} 20 370 0 1 {name=lPS1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=lPS1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=NS2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=lNS2d sig_type=std_logic lab=BS}
C {lab_pin.sym} 180 400 0 0 {name=lNS2g sig_type=std_logic lab=PHI_S_N}
C {lab_pin.sym} 220 430 0 1 {name=lNS2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=lNS2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=PS2
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 430 0 1 {name=lPS2d sig_type=std_logic lab=BS}
C {lab_pin.sym} 380 400 0 0 {name=lPS2g sig_type=std_logic lab=PHI_S_N}
C {lab_pin.sym} 420 370 0 1 {name=lPS2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 400 0 1 {name=lPS2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CH
model=cap_cmim
w=24.160e-6
l=24.160e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=lht sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 630 0 0 {name=lhb sig_type=std_logic lab=VSS}
