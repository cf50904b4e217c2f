v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/capfe_cmp.sch.j2 (make schematics).
* Edit the template or waitcalsizer/cmp_cell.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {capfe_cmp: preamplifier, PRE held on HOLD and dynamic latch, 36 devices, CP 5.000 um square (38.3 fF) on PRE, CH 24.000 um square (867.8 fF) on HOLD} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=X}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 160 0 0 {name=p5 lab=PRE}
C {ipin.sym} -400 200 0 0 {name=p6 lab=RST}
C {ipin.sym} -400 240 0 0 {name=p7 lab=CLK}
C {opin.sym} -400 280 0 0 {name=p8 lab=CMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB1
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=lMPB1d sig_type=std_logic lab=NBX}
C {lab_pin.sym} -20 0 0 0 {name=lMPB1g sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -30 0 1 {name=lMPB1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=lMPB1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPB2
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=lMPB2d sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 0 0 0 {name=lMPB2g sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -30 0 1 {name=lMPB2s sig_type=std_logic lab=NBX}
C {lab_pin.sym} 220 0 0 1 {name=lMPB2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNB
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=lMNBd sig_type=std_logic lab=NB}
C {lab_pin.sym} 380 0 0 0 {name=lMNBg sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 30 0 1 {name=lMNBs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=lMNBb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPG1
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=lMPG1d sig_type=std_logic lab=NGX}
C {lab_pin.sym} 580 0 0 0 {name=lMPG1g sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 -30 0 1 {name=lMPG1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=lMPG1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPG2
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=lMPG2d sig_type=std_logic lab=NG}
C {lab_pin.sym} 780 0 0 0 {name=lMPG2g sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 -30 0 1 {name=lMPG2s sig_type=std_logic lab=NGX}
C {lab_pin.sym} 820 0 0 1 {name=lMPG2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNG
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=lMNGd sig_type=std_logic lab=NG}
C {lab_pin.sym} 980 0 0 0 {name=lMNGg sig_type=std_logic lab=NG}
C {lab_pin.sym} 1020 30 0 1 {name=lMNGs sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 0 0 1 {name=lMNGb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MT
l=2u
w=20u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=lMTd sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=lMTg sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 230 0 1 {name=lMTs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=lMTb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M1
l=4u
w=48u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=lM1d sig_type=std_logic lab=M}
C {lab_pin.sym} 180 200 0 0 {name=lM1g sig_type=std_logic lab=VREF}
C {lab_pin.sym} 220 230 0 1 {name=lM1s sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 200 0 1 {name=lM1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2
l=4u
w=48u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=lM2d sig_type=std_logic lab=C}
C {lab_pin.sym} 380 200 0 0 {name=lM2g sig_type=std_logic lab=X}
C {lab_pin.sym} 420 230 0 1 {name=lM2s sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 200 0 1 {name=lM2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MC
l=2u
w=12u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=lMCd sig_type=std_logic lab=PRE}
C {lab_pin.sym} 580 200 0 0 {name=lMCg sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 230 0 1 {name=lMCs sig_type=std_logic lab=C}
C {lab_pin.sym} 620 200 0 1 {name=lMCb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MP1
l=4u
w=24u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=lMP1d sig_type=std_logic lab=M}
C {lab_pin.sym} 780 200 0 0 {name=lMP1g sig_type=std_logic lab=M}
C {lab_pin.sym} 820 170 0 1 {name=lMP1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=lMP1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MP2
l=4u
w=24u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 230 0 1 {name=lMP2d sig_type=std_logic lab=PRE}
C {lab_pin.sym} 980 200 0 0 {name=lMP2g sig_type=std_logic lab=M}
C {lab_pin.sym} 1020 170 0 1 {name=lMP2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 1 {name=lMP2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MH
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=lMHd sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -20 400 0 0 {name=lMHg sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 430 0 1 {name=lMHs sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 400 0 1 {name=lMHb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=ML0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=lML0d sig_type=std_logic lab=LS}
C {lab_pin.sym} 180 400 0 0 {name=lML0g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 430 0 1 {name=lML0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=lML0b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=ML1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=lML1d sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 400 0 0 {name=lML1g sig_type=std_logic lab=PRE}
C {lab_pin.sym} 420 430 0 1 {name=lML1s sig_type=std_logic lab=LS}
C {lab_pin.sym} 420 400 0 1 {name=lML1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=ML2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=lML2d sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 400 0 0 {name=lML2g sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 620 430 0 1 {name=lML2s sig_type=std_logic lab=LS}
C {lab_pin.sym} 620 400 0 1 {name=lML2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=ML3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 1 {name=lML3d sig_type=std_logic lab=ON}
C {lab_pin.sym} 780 400 0 0 {name=lML3g sig_type=std_logic lab=OP}
C {lab_pin.sym} 820 430 0 1 {name=lML3s sig_type=std_logic lab=DP}
C {lab_pin.sym} 820 400 0 1 {name=lML3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=ML4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 1 {name=lML4d sig_type=std_logic lab=OP}
C {lab_pin.sym} 980 400 0 0 {name=lML4g sig_type=std_logic lab=ON}
C {lab_pin.sym} 1020 430 0 1 {name=lML4s sig_type=std_logic lab=DN}
C {lab_pin.sym} 1020 400 0 1 {name=lML4b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=ML5
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=lML5d sig_type=std_logic lab=ON}
C {lab_pin.sym} -20 600 0 0 {name=lML5g sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 570 0 1 {name=lML5s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=lML5b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=ML6
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 1 {name=lML6d sig_type=std_logic lab=OP}
C {lab_pin.sym} 180 600 0 0 {name=lML6g sig_type=std_logic lab=ON}
C {lab_pin.sym} 220 570 0 1 {name=lML6s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=lML6b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=ML7
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 1 {name=lML7d sig_type=std_logic lab=ON}
C {lab_pin.sym} 380 600 0 0 {name=lML7g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 570 0 1 {name=lML7s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=lML7b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=ML8
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 1 {name=lML8d sig_type=std_logic lab=OP}
C {lab_pin.sym} 580 600 0 0 {name=lML8g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 570 0 1 {name=lML8s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=lML8b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=ML9
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 1 {name=lML9d sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 600 0 0 {name=lML9g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 570 0 1 {name=lML9s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=lML9b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=ML10
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 1 {name=lML10d sig_type=std_logic lab=DN}
C {lab_pin.sym} 980 600 0 0 {name=lML10g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 570 0 1 {name=lML10s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 600 0 1 {name=lML10b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MIP1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 1 {name=lMIP1d sig_type=std_logic lab=OPB}
C {lab_pin.sym} -20 800 0 0 {name=lMIP1g sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 770 0 1 {name=lMIP1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=lMIP1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MIN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 1 {name=lMIN1d sig_type=std_logic lab=OPB}
C {lab_pin.sym} 180 800 0 0 {name=lMIN1g sig_type=std_logic lab=OP}
C {lab_pin.sym} 220 830 0 1 {name=lMIN1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=lMIN1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MIP2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 830 0 1 {name=lMIP2d sig_type=std_logic lab=ONB}
C {lab_pin.sym} 380 800 0 0 {name=lMIP2g sig_type=std_logic lab=ON}
C {lab_pin.sym} 420 770 0 1 {name=lMIP2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 800 0 1 {name=lMIP2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MIN2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 1 {name=lMIN2d sig_type=std_logic lab=ONB}
C {lab_pin.sym} 580 800 0 0 {name=lMIN2g sig_type=std_logic lab=ON}
C {lab_pin.sym} 620 830 0 1 {name=lMIN2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=lMIN2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MS1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 830 0 1 {name=lMS1d sig_type=std_logic lab=SP}
C {lab_pin.sym} 780 800 0 0 {name=lMS1g sig_type=std_logic lab=ONB}
C {lab_pin.sym} 820 770 0 1 {name=lMS1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 800 0 1 {name=lMS1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MS2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 830 0 1 {name=lMS2d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 980 800 0 0 {name=lMS2g sig_type=std_logic lab=QN}
C {lab_pin.sym} 1020 770 0 1 {name=lMS2s sig_type=std_logic lab=SP}
C {lab_pin.sym} 1020 800 0 1 {name=lMS2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MS3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=lMS3d sig_type=std_logic lab=CMP}
C {lab_pin.sym} -20 1000 0 0 {name=lMS3g sig_type=std_logic lab=ONB}
C {lab_pin.sym} 20 1030 0 1 {name=lMS3s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=lMS3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MS4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 970 0 1 {name=lMS4d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 180 1000 0 0 {name=lMS4g sig_type=std_logic lab=QN}
C {lab_pin.sym} 220 1030 0 1 {name=lMS4s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=lMS4b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MR1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1030 0 1 {name=lMR1d sig_type=std_logic lab=RP}
C {lab_pin.sym} 380 1000 0 0 {name=lMR1g sig_type=std_logic lab=OPB}
C {lab_pin.sym} 420 970 0 1 {name=lMR1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1000 0 1 {name=lMR1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MR2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1030 0 1 {name=lMR2d sig_type=std_logic lab=QN}
C {lab_pin.sym} 580 1000 0 0 {name=lMR2g sig_type=std_logic lab=CMP}
C {lab_pin.sym} 620 970 0 1 {name=lMR2s sig_type=std_logic lab=RP}
C {lab_pin.sym} 620 1000 0 1 {name=lMR2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MR3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 970 0 1 {name=lMR3d sig_type=std_logic lab=QN}
C {lab_pin.sym} 780 1000 0 0 {name=lMR3g sig_type=std_logic lab=OPB}
C {lab_pin.sym} 820 1030 0 1 {name=lMR3s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=lMR3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MR4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 970 0 1 {name=lMR4d sig_type=std_logic lab=QN}
C {lab_pin.sym} 980 1000 0 0 {name=lMR4g sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1020 1030 0 1 {name=lMR4s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1000 0 1 {name=lMR4b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CP
model=cap_cmim
w=5.000e-6
l=5.000e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=lCPt sig_type=std_logic lab=PRE}
C {lab_pin.sym} 0 1230 0 0 {name=lCPb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CH
model=cap_cmim
w=24.000e-6
l=24.000e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=lCHt sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 200 1230 0 0 {name=lCHb sig_type=std_logic lab=VSS}

