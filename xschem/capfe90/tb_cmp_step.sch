v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_cmp_step.sch.j2 for capfe90 (make).
* Edit the template or waitcalsizer/cmp_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_cmp_step of capfe90: capfe_cmp reset through S3 of capfe_switch onto C_X 291.3 fF and C_X + 500 fF (791.3 fF), the sizing's values less the pair's input} -600 -800 0 0 0.4 0.4 {}
T {Each copy gets charge through bench capacitors from sources that swing between VSS and VDD. One LSB is 0.010548 fF times VDD.} -600 -760 0 0 0.3 0.3 {}
T {CNU and CND null the charge that RST leaves on X, CO overdrives X the other way and CS steps it the copy's own way.} -600 -730 0 0 0.3 0.3 {}
C {capfe_switch.sym} 0 0 0 0 {name=xs_cx_up}
C {lab_pin.sym} -120.0 -50.0 0 0 {name=lxs_cx_up_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120.0 -30.0 0 0 {name=lxs_cx_up_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 -10.0 0 0 {name=lxs_cx_up_2 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120.0 10.0 0 0 {name=lxs_cx_up_3 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 30.0 0 0 {name=lxs_cx_up_4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120.0 -50.0 0 1 {name=lxs_cx_up_5 sig_type=std_logic lab=x_cx_up}
C {lab_pin.sym} 120.0 -30.0 0 1 {name=lxs_cx_up_6 sig_type=std_logic lab=pre_cx_up}
C {lab_pin.sym} 120.0 -10.0 0 1 {name=lxs_cx_up_7 sig_type=std_logic lab=d_cx_up}
C {lab_pin.sym} 120.0 10.0 0 1 {name=lxs_cx_up_8 sig_type=std_logic lab=br_cx_up}
C {lab_pin.sym} 120.0 30.0 0 1 {name=lxs_cx_up_9 sig_type=std_logic lab=bs_cx_up}
C {lab_pin.sym} 120.0 50.0 0 1 {name=lxs_cx_up_10 sig_type=std_logic lab=vref_cx_up}
C {capfe_cmp.sym} 400 0 0 0 {name=xdut_cx_up}
C {lab_pin.sym} 280.0 -50.0 0 0 {name=lxdut_cx_up_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280.0 -30.0 0 0 {name=lxdut_cx_up_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280.0 -10.0 0 0 {name=lxdut_cx_up_2 sig_type=std_logic lab=x_cx_up}
C {lab_pin.sym} 280.0 10.0 0 0 {name=lxdut_cx_up_3 sig_type=std_logic lab=vref_cx_up}
C {lab_pin.sym} 520.0 -20.0 0 1 {name=lxdut_cx_up_4 sig_type=std_logic lab=pre_cx_up}
C {lab_pin.sym} 280.0 30.0 0 0 {name=lxdut_cx_up_5 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280.0 50.0 0 0 {name=lxdut_cx_up_6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520.0 20.0 0 1 {name=lxdut_cx_up_7 sig_type=std_logic lab=cmp_cx_up}
C {capfe_switch.sym} 0 500 0 0 {name=xs_cx_down}
C {lab_pin.sym} -120.0 450.0 0 0 {name=lxs_cx_down_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120.0 470.0 0 0 {name=lxs_cx_down_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 490.0 0 0 {name=lxs_cx_down_2 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120.0 510.0 0 0 {name=lxs_cx_down_3 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 530.0 0 0 {name=lxs_cx_down_4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120.0 450.0 0 1 {name=lxs_cx_down_5 sig_type=std_logic lab=x_cx_down}
C {lab_pin.sym} 120.0 470.0 0 1 {name=lxs_cx_down_6 sig_type=std_logic lab=pre_cx_down}
C {lab_pin.sym} 120.0 490.0 0 1 {name=lxs_cx_down_7 sig_type=std_logic lab=d_cx_down}
C {lab_pin.sym} 120.0 510.0 0 1 {name=lxs_cx_down_8 sig_type=std_logic lab=br_cx_down}
C {lab_pin.sym} 120.0 530.0 0 1 {name=lxs_cx_down_9 sig_type=std_logic lab=bs_cx_down}
C {lab_pin.sym} 120.0 550.0 0 1 {name=lxs_cx_down_10 sig_type=std_logic lab=vref_cx_down}
C {capfe_cmp.sym} 400 500 0 0 {name=xdut_cx_down}
C {lab_pin.sym} 280.0 450.0 0 0 {name=lxdut_cx_down_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280.0 470.0 0 0 {name=lxdut_cx_down_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280.0 490.0 0 0 {name=lxdut_cx_down_2 sig_type=std_logic lab=x_cx_down}
C {lab_pin.sym} 280.0 510.0 0 0 {name=lxdut_cx_down_3 sig_type=std_logic lab=vref_cx_down}
C {lab_pin.sym} 520.0 480.0 0 1 {name=lxdut_cx_down_4 sig_type=std_logic lab=pre_cx_down}
C {lab_pin.sym} 280.0 530.0 0 0 {name=lxdut_cx_down_5 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280.0 550.0 0 0 {name=lxdut_cx_down_6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520.0 520.0 0 1 {name=lxdut_cx_down_7 sig_type=std_logic lab=cmp_cx_down}
C {capfe_switch.sym} 0 1000 0 0 {name=xs_added_up}
C {lab_pin.sym} -120.0 950.0 0 0 {name=lxs_added_up_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120.0 970.0 0 0 {name=lxs_added_up_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 990.0 0 0 {name=lxs_added_up_2 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120.0 1010.0 0 0 {name=lxs_added_up_3 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 1030.0 0 0 {name=lxs_added_up_4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120.0 950.0 0 1 {name=lxs_added_up_5 sig_type=std_logic lab=x_added_up}
C {lab_pin.sym} 120.0 970.0 0 1 {name=lxs_added_up_6 sig_type=std_logic lab=pre_added_up}
C {lab_pin.sym} 120.0 990.0 0 1 {name=lxs_added_up_7 sig_type=std_logic lab=d_added_up}
C {lab_pin.sym} 120.0 1010.0 0 1 {name=lxs_added_up_8 sig_type=std_logic lab=br_added_up}
C {lab_pin.sym} 120.0 1030.0 0 1 {name=lxs_added_up_9 sig_type=std_logic lab=bs_added_up}
C {lab_pin.sym} 120.0 1050.0 0 1 {name=lxs_added_up_10 sig_type=std_logic lab=vref_added_up}
C {capfe_cmp.sym} 400 1000 0 0 {name=xdut_added_up}
C {lab_pin.sym} 280.0 950.0 0 0 {name=lxdut_added_up_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280.0 970.0 0 0 {name=lxdut_added_up_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280.0 990.0 0 0 {name=lxdut_added_up_2 sig_type=std_logic lab=x_added_up}
C {lab_pin.sym} 280.0 1010.0 0 0 {name=lxdut_added_up_3 sig_type=std_logic lab=vref_added_up}
C {lab_pin.sym} 520.0 980.0 0 1 {name=lxdut_added_up_4 sig_type=std_logic lab=pre_added_up}
C {lab_pin.sym} 280.0 1030.0 0 0 {name=lxdut_added_up_5 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280.0 1050.0 0 0 {name=lxdut_added_up_6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520.0 1020.0 0 1 {name=lxdut_added_up_7 sig_type=std_logic lab=cmp_added_up}
C {capfe_switch.sym} 0 1500 0 0 {name=xs_added_down}
C {lab_pin.sym} -120.0 1450.0 0 0 {name=lxs_added_down_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120.0 1470.0 0 0 {name=lxs_added_down_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 1490.0 0 0 {name=lxs_added_down_2 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120.0 1510.0 0 0 {name=lxs_added_down_3 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 1530.0 0 0 {name=lxs_added_down_4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120.0 1450.0 0 1 {name=lxs_added_down_5 sig_type=std_logic lab=x_added_down}
C {lab_pin.sym} 120.0 1470.0 0 1 {name=lxs_added_down_6 sig_type=std_logic lab=pre_added_down}
C {lab_pin.sym} 120.0 1490.0 0 1 {name=lxs_added_down_7 sig_type=std_logic lab=d_added_down}
C {lab_pin.sym} 120.0 1510.0 0 1 {name=lxs_added_down_8 sig_type=std_logic lab=br_added_down}
C {lab_pin.sym} 120.0 1530.0 0 1 {name=lxs_added_down_9 sig_type=std_logic lab=bs_added_down}
C {lab_pin.sym} 120.0 1550.0 0 1 {name=lxs_added_down_10 sig_type=std_logic lab=vref_added_down}
C {capfe_cmp.sym} 400 1500 0 0 {name=xdut_added_down}
C {lab_pin.sym} 280.0 1450.0 0 0 {name=lxdut_added_down_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280.0 1470.0 0 0 {name=lxdut_added_down_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280.0 1490.0 0 0 {name=lxdut_added_down_2 sig_type=std_logic lab=x_added_down}
C {lab_pin.sym} 280.0 1510.0 0 0 {name=lxdut_added_down_3 sig_type=std_logic lab=vref_added_down}
C {lab_pin.sym} 520.0 1480.0 0 1 {name=lxdut_added_down_4 sig_type=std_logic lab=pre_added_down}
C {lab_pin.sym} 280.0 1530.0 0 0 {name=lxdut_added_down_5 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280.0 1550.0 0 0 {name=lxdut_added_down_6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520.0 1520.0 0 1 {name=lxdut_added_down_7 sig_type=std_logic lab=cmp_added_down}
C {vsource.sym} -600 -400 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -430 0 1 {name=lVDDp sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -370 0 1 {name=lVDDm sig_type=std_logic lab=GND}
C {vsource.sym} -460 -400 0 0 {name=VRST value="pwl(0 \{vdd\} 2e-06 \{vdd\} 2.001e-06 0)" savecurrent=false}
C {lab_pin.sym} -460 -430 0 1 {name=lVRSTp sig_type=std_logic lab=rst}
C {lab_pin.sym} -460 -370 0 1 {name=lVRSTm sig_type=std_logic lab=GND}
C {vsource.sym} -320 -400 0 0 {name=VCLK value="pulse(0 \{vdd\} 1e-05 5e-09 5e-09 5e-07 9e-06)" savecurrent=false}
C {lab_pin.sym} -320 -430 0 1 {name=lVCLKp sig_type=std_logic lab=clk}
C {lab_pin.sym} -320 -370 0 1 {name=lVCLKm sig_type=std_logic lab=GND}
C {vsource.sym} -180 -400 0 0 {name=VCHARGEUP value="pwl(0 0 3e-06 0 3.001e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} -180 -430 0 1 {name=lVCHARGEUPp sig_type=std_logic lab=charge_up}
C {lab_pin.sym} -180 -370 0 1 {name=lVCHARGEUPm sig_type=std_logic lab=GND}
C {vsource.sym} -40 -400 0 0 {name=VCHARGEDOWN value="pwl(0 \{vdd\} 3e-06 \{vdd\} 3.001e-06 0)" savecurrent=false}
C {lab_pin.sym} -40 -430 0 1 {name=lVCHARGEDOWNp sig_type=std_logic lab=charge_down}
C {lab_pin.sym} -40 -370 0 1 {name=lVCHARGEDOWNm sig_type=std_logic lab=GND}
C {vsource.sym} 100 -400 0 0 {name=VSTEPUP value="pwl(0 0 1.1e-05 0 1.1001e-05 \{vdd\})" savecurrent=false}
C {lab_pin.sym} 100 -430 0 1 {name=lVSTEPUPp sig_type=std_logic lab=step_up}
C {lab_pin.sym} 100 -370 0 1 {name=lVSTEPUPm sig_type=std_logic lab=GND}
C {vsource.sym} 240 -400 0 0 {name=VSTEPDOWN value="pwl(0 \{vdd\} 1.1e-05 \{vdd\} 1.1001e-05 0)" savecurrent=false}
C {lab_pin.sym} 240 -430 0 1 {name=lVSTEPDOWNp sig_type=std_logic lab=step_down}
C {lab_pin.sym} 240 -370 0 1 {name=lVSTEPDOWNm sig_type=std_logic lab=GND}
C {capa.sym} 700 0 0 0 {name=CX_cx_up value="291.262f" m=1}
C {lab_pin.sym} 700 -30 0 1 {name=lCX_cx_upp sig_type=std_logic lab=x_cx_up}
C {lab_pin.sym} 700 30 0 1 {name=lCX_cx_upm sig_type=std_logic lab=GND}
C {capa.sym} 820 0 0 0 {name=CNU_cx_up value="5.4006f" m=1}
C {lab_pin.sym} 820 -30 0 1 {name=lCNU_cx_upp sig_type=std_logic lab=x_cx_up}
C {lab_pin.sym} 820 30 0 1 {name=lCNU_cx_upm sig_type=std_logic lab=charge_up}
C {capa.sym} 940 0 0 0 {name=CND_cx_up value="5.4006f" m=1}
C {lab_pin.sym} 940 -30 0 1 {name=lCND_cx_upp sig_type=std_logic lab=x_cx_up}
C {lab_pin.sym} 940 30 0 1 {name=lCND_cx_upm sig_type=std_logic lab=charge_down}
C {capa.sym} 1060 0 0 0 {name=CO_cx_up value="0" m=1}
C {lab_pin.sym} 1060 -30 0 1 {name=lCO_cx_upp sig_type=std_logic lab=x_cx_up}
C {lab_pin.sym} 1060 30 0 1 {name=lCO_cx_upm sig_type=std_logic lab=charge_down}
C {capa.sym} 1180 0 0 0 {name=CS_cx_up value="0" m=1}
C {lab_pin.sym} 1180 -30 0 1 {name=lCS_cx_upp sig_type=std_logic lab=x_cx_up}
C {lab_pin.sym} 1180 30 0 1 {name=lCS_cx_upm sig_type=std_logic lab=step_up}
C {capa.sym} 700 500 0 0 {name=CX_cx_down value="291.262f" m=1}
C {lab_pin.sym} 700 470 0 1 {name=lCX_cx_downp sig_type=std_logic lab=x_cx_down}
C {lab_pin.sym} 700 530 0 1 {name=lCX_cx_downm sig_type=std_logic lab=GND}
C {capa.sym} 820 500 0 0 {name=CNU_cx_down value="5.4006f" m=1}
C {lab_pin.sym} 820 470 0 1 {name=lCNU_cx_downp sig_type=std_logic lab=x_cx_down}
C {lab_pin.sym} 820 530 0 1 {name=lCNU_cx_downm sig_type=std_logic lab=charge_up}
C {capa.sym} 940 500 0 0 {name=CND_cx_down value="5.4006f" m=1}
C {lab_pin.sym} 940 470 0 1 {name=lCND_cx_downp sig_type=std_logic lab=x_cx_down}
C {lab_pin.sym} 940 530 0 1 {name=lCND_cx_downm sig_type=std_logic lab=charge_down}
C {capa.sym} 1060 500 0 0 {name=CO_cx_down value="0" m=1}
C {lab_pin.sym} 1060 470 0 1 {name=lCO_cx_downp sig_type=std_logic lab=x_cx_down}
C {lab_pin.sym} 1060 530 0 1 {name=lCO_cx_downm sig_type=std_logic lab=charge_up}
C {capa.sym} 1180 500 0 0 {name=CS_cx_down value="0" m=1}
C {lab_pin.sym} 1180 470 0 1 {name=lCS_cx_downp sig_type=std_logic lab=x_cx_down}
C {lab_pin.sym} 1180 530 0 1 {name=lCS_cx_downm sig_type=std_logic lab=step_down}
C {capa.sym} 700 1000 0 0 {name=CX_added_up value="791.262f" m=1}
C {lab_pin.sym} 700 970 0 1 {name=lCX_added_upp sig_type=std_logic lab=x_added_up}
C {lab_pin.sym} 700 1030 0 1 {name=lCX_added_upm sig_type=std_logic lab=GND}
C {capa.sym} 820 1000 0 0 {name=CNU_added_up value="5.4006f" m=1}
C {lab_pin.sym} 820 970 0 1 {name=lCNU_added_upp sig_type=std_logic lab=x_added_up}
C {lab_pin.sym} 820 1030 0 1 {name=lCNU_added_upm sig_type=std_logic lab=charge_up}
C {capa.sym} 940 1000 0 0 {name=CND_added_up value="5.4006f" m=1}
C {lab_pin.sym} 940 970 0 1 {name=lCND_added_upp sig_type=std_logic lab=x_added_up}
C {lab_pin.sym} 940 1030 0 1 {name=lCND_added_upm sig_type=std_logic lab=charge_down}
C {capa.sym} 1060 1000 0 0 {name=CO_added_up value="0" m=1}
C {lab_pin.sym} 1060 970 0 1 {name=lCO_added_upp sig_type=std_logic lab=x_added_up}
C {lab_pin.sym} 1060 1030 0 1 {name=lCO_added_upm sig_type=std_logic lab=charge_down}
C {capa.sym} 1180 1000 0 0 {name=CS_added_up value="0" m=1}
C {lab_pin.sym} 1180 970 0 1 {name=lCS_added_upp sig_type=std_logic lab=x_added_up}
C {lab_pin.sym} 1180 1030 0 1 {name=lCS_added_upm sig_type=std_logic lab=step_up}
C {capa.sym} 700 1500 0 0 {name=CX_added_down value="791.262f" m=1}
C {lab_pin.sym} 700 1470 0 1 {name=lCX_added_downp sig_type=std_logic lab=x_added_down}
C {lab_pin.sym} 700 1530 0 1 {name=lCX_added_downm sig_type=std_logic lab=GND}
C {capa.sym} 820 1500 0 0 {name=CNU_added_down value="5.4006f" m=1}
C {lab_pin.sym} 820 1470 0 1 {name=lCNU_added_downp sig_type=std_logic lab=x_added_down}
C {lab_pin.sym} 820 1530 0 1 {name=lCNU_added_downm sig_type=std_logic lab=charge_up}
C {capa.sym} 940 1500 0 0 {name=CND_added_down value="5.4006f" m=1}
C {lab_pin.sym} 940 1470 0 1 {name=lCND_added_downp sig_type=std_logic lab=x_added_down}
C {lab_pin.sym} 940 1530 0 1 {name=lCND_added_downm sig_type=std_logic lab=charge_down}
C {capa.sym} 1060 1500 0 0 {name=CO_added_down value="0" m=1}
C {lab_pin.sym} 1060 1470 0 1 {name=lCO_added_downp sig_type=std_logic lab=x_added_down}
C {lab_pin.sym} 1060 1530 0 1 {name=lCO_added_downm sig_type=std_logic lab=charge_up}
C {capa.sym} 1180 1500 0 0 {name=CS_added_down value="0" m=1}
C {lab_pin.sym} 1180 1470 0 1 {name=lCS_added_downp sig_type=std_logic lab=x_added_down}
C {lab_pin.sym} 1180 1530 0 1 {name=lCS_added_downm sig_type=std_logic lab=step_down}
C {code_shown.sym} -600 -800 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 -1200 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=3.3
.options reltol=1e-4 vntol=1e-8 chgtol=1e-19
.control
set num_threads=1
let lsb = 0.010548e-15
let null_low_cx_up = 0
let null_high_cx_up = 1024
let step_low_cx_up = 0
let step_high_cx_up = 2
let resolved_cx_up = 0
let null_low_cx_down = 0
let null_high_cx_down = 1024
let step_low_cx_down = 0
let step_high_cx_down = 2
let resolved_cx_down = 0
let null_low_added_up = 0
let null_high_added_up = 1024
let step_low_added_up = 0
let step_high_added_up = 2
let resolved_added_up = 0
let null_low_added_down = 0
let null_high_added_down = 1024
let step_low_added_down = 0
let step_high_added_down = 2
let resolved_added_down = 0

* null: the charge after the release at which the first decision flips
let search = 0
while search < 15
  let null_middle_cx_up = (null_low_cx_up + null_high_cx_up) / 2
  alter cnu_cx_up = null_middle_cx_up * lsb
  let null_middle_cx_down = (null_low_cx_down + null_high_cx_down) / 2
  alter cnu_cx_down = null_middle_cx_down * lsb
  let null_middle_added_up = (null_low_added_up + null_high_added_up) / 2
  alter cnu_added_up = null_middle_added_up * lsb
  let null_middle_added_down = (null_low_added_down + null_high_added_down) / 2
  alter cnu_added_down = null_middle_added_down * lsb
  tran 2n 1.1e-05 0 1e-07
  meas tran supply FIND v(vdd) AT=1.09e-05
  let half = supply / 2
  meas tran first_cx_up FIND v(cmp_cx_up) AT=1.09e-05
  if first_cx_up > half
    let null_high_cx_up = null_middle_cx_up
  else
    let null_low_cx_up = null_middle_cx_up
  end
  meas tran first_cx_down FIND v(cmp_cx_down) AT=1.09e-05
  if first_cx_down > half
    let null_high_cx_down = null_middle_cx_down
  else
    let null_low_cx_down = null_middle_cx_down
  end
  meas tran first_added_up FIND v(cmp_added_up) AT=1.09e-05
  if first_added_up > half
    let null_high_added_up = null_middle_added_up
  else
    let null_low_added_up = null_middle_added_up
  end
  meas tran first_added_down FIND v(cmp_added_down) AT=1.09e-05
  if first_added_down > half
    let null_high_added_down = null_middle_added_down
  else
    let null_low_added_down = null_middle_added_down
  end
  destroy all
  let search = search + 1
end
let nulled = 1
if null_low_cx_up = 0
  let nulled = 0
end
if null_high_cx_up = 1024
  let nulled = 0
end
let null_cx_up = (null_low_cx_up + null_high_cx_up) / 2
alter cnu_cx_up = null_cx_up * lsb
if null_low_cx_down = 0
  let nulled = 0
end
if null_high_cx_down = 1024
  let nulled = 0
end
let null_cx_down = (null_low_cx_down + null_high_cx_down) / 2
alter cnu_cx_down = null_cx_down * lsb
if null_low_added_up = 0
  let nulled = 0
end
if null_high_added_up = 1024
  let nulled = 0
end
let null_added_up = (null_low_added_up + null_high_added_up) / 2
alter cnu_added_up = null_added_up * lsb
if null_low_added_down = 0
  let nulled = 0
end
if null_high_added_down = 1024
  let nulled = 0
end
let null_added_down = (null_low_added_down + null_high_added_down) / 2
alter cnu_added_down = null_added_down * lsb

* PRE's move half an LSB either way from the null
alter cs_cx_up = 0.5 * lsb
alter cs_cx_down = 0.5 * lsb
alter cs_added_up = 0.5 * lsb
alter cs_added_down = 0.5 * lsb
tran 2n 2e-05 0 1e-07
meas tran before_cx_up FIND v(pre_cx_up) AT=1.1e-05
meas tran after_cx_up FIND v(pre_cx_up) AT=1.9e-05
meas tran before_cx_down FIND v(pre_cx_down) AT=1.1e-05
meas tran after_cx_down FIND v(pre_cx_down) AT=1.9e-05
meas tran before_added_up FIND v(pre_added_up) AT=1.1e-05
meas tran after_added_up FIND v(pre_added_up) AT=1.9e-05
meas tran before_added_down FIND v(pre_added_down) AT=1.1e-05
meas tran after_added_down FIND v(pre_added_down) AT=1.9e-05
let move_cx = ((after_cx_down - after_cx_up) - (before_cx_down - before_cx_up)) / 2 * 1e3
set move_cx = $&move_cx
let move_added = ((after_added_down - after_added_up) - (before_added_down - before_added_up)) / 2 * 1e3
set move_added = $&move_added
destroy all
let move_cx = $move_cx
let move_added = $move_added

* least step past the null that is resolved after an overdrive the other way
alter co_cx_up = 256 * lsb
alter co_cx_down = 256 * lsb
alter co_added_up = 256 * lsb
alter co_added_down = 256 * lsb
let search = 0
while search < 7
  if search = 0
    let step_middle_cx_up = step_high_cx_up
  else
    let step_middle_cx_up = (step_low_cx_up + step_high_cx_up) / 2
  end
  alter cs_cx_up = (256 + step_middle_cx_up) * lsb
  if search = 0
    let step_middle_cx_down = step_high_cx_down
  else
    let step_middle_cx_down = (step_low_cx_down + step_high_cx_down) / 2
  end
  alter cs_cx_down = (256 + step_middle_cx_down) * lsb
  if search = 0
    let step_middle_added_up = step_high_added_up
  else
    let step_middle_added_up = (step_low_added_up + step_high_added_up) / 2
  end
  alter cs_added_up = (256 + step_middle_added_up) * lsb
  if search = 0
    let step_middle_added_down = step_high_added_down
  else
    let step_middle_added_down = (step_low_added_down + step_high_added_down) / 2
  end
  alter cs_added_down = (256 + step_middle_added_down) * lsb
  tran 2n 2e-05 0 1e-07
  meas tran supply FIND v(vdd) AT=1.99e-05
  let half = supply / 2
  meas tran second_cx_up FIND v(cmp_cx_up) AT=1.99e-05
  if second_cx_up > half
    let step_high_cx_up = step_middle_cx_up
    if search = 0
      let resolved_cx_up = 1
    end
  else
    let step_low_cx_up = step_middle_cx_up
  end
  meas tran second_cx_down FIND v(cmp_cx_down) AT=1.99e-05
  if second_cx_down < half
    let step_high_cx_down = step_middle_cx_down
    if search = 0
      let resolved_cx_down = 1
    end
  else
    let step_low_cx_down = step_middle_cx_down
  end
  meas tran second_added_up FIND v(cmp_added_up) AT=1.99e-05
  if second_added_up > half
    let step_high_added_up = step_middle_added_up
    if search = 0
      let resolved_added_up = 1
    end
  else
    let step_low_added_up = step_middle_added_up
  end
  meas tran second_added_down FIND v(cmp_added_down) AT=1.99e-05
  if second_added_down < half
    let step_high_added_down = step_middle_added_down
    if search = 0
      let resolved_added_down = 1
    end
  else
    let step_low_added_down = step_middle_added_down
  end
  destroy all
  let search = search + 1
end
let resolved = 1
let step_cx_up = step_high_cx_up
if resolved_cx_up = 0
  let resolved = 0
end
let step_cx_down = step_high_cx_down
if resolved_cx_down = 0
  let resolved = 0
end
let step_added_up = step_high_added_up
if resolved_added_up = 0
  let resolved = 0
end
let step_added_down = step_high_added_down
if resolved_added_down = 0
  let resolved = 0
end
let least_move = move_cx
if move_added < least_move
  let least_move = move_added
end
let most_step = step_cx_up
if step_cx_down > most_step
  let most_step = step_cx_down
end
if step_added_up > most_step
  let most_step = step_added_up
end
if step_added_down > most_step
  let most_step = step_added_down
end
let ratio = least_move / 1.85
let null_cx_lsb = null_cx_up - 512
echo \\"cmp_null_cx_lsb = $&null_cx_lsb\\"
echo \\"cmp_pre_move_cx_mv = $&move_cx\\"
let null_added_lsb = null_added_up - 512
echo \\"cmp_null_added_lsb = $&null_added_lsb\\"
echo \\"cmp_pre_move_added_mv = $&move_added\\"

* a search that does not find its threshold prints no figure, so its rows fail
if nulled = 1
  echo \\"cmp_pre_move_ratio = $&ratio\\"
  if resolved = 1
    echo \\"cmp_step_lsb = $&most_step\\"
  else
    echo \\"unresolved: a step of 2 LSB is not resolved after an overdrive of 256 LSB\\"
  end
else
  echo \\"unresolved: the null is outside 512 LSB either way\\"
end
.endc
"}
