v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_measure.sch.j2 for capfe26 (make).
* Edit the template or waitcalsizer/measure_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_measure of capfe26: capfe with the sequencer through d_cosim at a 100 kHz bit clock, measurements trim, planted0} -600 -800 0 0 0.4 0.4 {}
T {X carries the design's parasitic Cp of 100 fF and C_trim of 100 fF, stepped by 1 % of VDD. The codes of each measurement are read after its done.} -600 -760 0 0 0.3 0.3 {}
T {xtruth is the truth meter's capfe. Its X is held by an ideal charge amplifier in the NGSPICE block, which also holds the trim, planted and 500 fF elements.} -600 -720 0 0 0.3 0.3 {}
T {The sequencer's lines in the NGSPICE block drive these nets; the pins tell xschem so.} -600 -680 0 0 0.3 0.3 {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=rst}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=phi_r}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=phi_s}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=b9}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=b8}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=b7}
C {ipin.sym} -800 -360 0 0 {name=p7 lab=b6}
C {ipin.sym} -800 -320 0 0 {name=p8 lab=b5}
C {ipin.sym} -800 -280 0 0 {name=p9 lab=b4}
C {ipin.sym} -800 -240 0 0 {name=p10 lab=b3}
C {ipin.sym} -800 -200 0 0 {name=p11 lab=b2}
C {ipin.sym} -800 -160 0 0 {name=p12 lab=b1}
C {ipin.sym} -800 -120 0 0 {name=p13 lab=b0}
C {ipin.sym} -800 -80 0 0 {name=p14 lab=clk}
C {capfe.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120.0 -150.0 0 0 {name=lxdut_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120.0 -130.0 0 0 {name=lxdut_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120.0 -150.0 0 1 {name=lxdut_2 sig_type=std_logic lab=x}
C {lab_pin.sym} -120.0 -110.0 0 0 {name=lxdut_3 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120.0 -90.0 0 0 {name=lxdut_4 sig_type=std_logic lab=phi_r}
C {lab_pin.sym} -120.0 -70.0 0 0 {name=lxdut_5 sig_type=std_logic lab=phi_s}
C {lab_pin.sym} -120.0 -50.0 0 0 {name=lxdut_6 sig_type=std_logic lab=b9}
C {lab_pin.sym} -120.0 -30.0 0 0 {name=lxdut_7 sig_type=std_logic lab=b8}
C {lab_pin.sym} -120.0 -10.0 0 0 {name=lxdut_8 sig_type=std_logic lab=b7}
C {lab_pin.sym} -120.0 10.0 0 0 {name=lxdut_9 sig_type=std_logic lab=b6}
C {lab_pin.sym} -120.0 30.0 0 0 {name=lxdut_10 sig_type=std_logic lab=b5}
C {lab_pin.sym} -120.0 50.0 0 0 {name=lxdut_11 sig_type=std_logic lab=b4}
C {lab_pin.sym} -120.0 70.0 0 0 {name=lxdut_12 sig_type=std_logic lab=b3}
C {lab_pin.sym} -120.0 90.0 0 0 {name=lxdut_13 sig_type=std_logic lab=b2}
C {lab_pin.sym} -120.0 110.0 0 0 {name=lxdut_14 sig_type=std_logic lab=b1}
C {lab_pin.sym} -120.0 130.0 0 0 {name=lxdut_15 sig_type=std_logic lab=b0}
C {lab_pin.sym} -120.0 150.0 0 0 {name=lxdut_16 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120.0 -130.0 0 1 {name=lxdut_17 sig_type=std_logic lab=cmp}
C {capfe.sym} 0 900 0 0 {name=xtruth}
C {lab_pin.sym} -120.0 750.0 0 0 {name=lxtruth_0 sig_type=std_logic lab=vdd_truth}
C {lab_pin.sym} -120.0 770.0 0 0 {name=lxtruth_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120.0 750.0 0 1 {name=lxtruth_2 sig_type=std_logic lab=truth_x}
C {lab_pin.sym} -120.0 790.0 0 0 {name=lxtruth_3 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120.0 810.0 0 0 {name=lxtruth_4 sig_type=std_logic lab=phi_r}
C {lab_pin.sym} -120.0 830.0 0 0 {name=lxtruth_5 sig_type=std_logic lab=phi_s}
C {lab_pin.sym} -120.0 850.0 0 0 {name=lxtruth_6 sig_type=std_logic lab=truth_b9}
C {lab_pin.sym} -120.0 870.0 0 0 {name=lxtruth_7 sig_type=std_logic lab=truth_b8}
C {lab_pin.sym} -120.0 890.0 0 0 {name=lxtruth_8 sig_type=std_logic lab=truth_b7}
C {lab_pin.sym} -120.0 910.0 0 0 {name=lxtruth_9 sig_type=std_logic lab=truth_b6}
C {lab_pin.sym} -120.0 930.0 0 0 {name=lxtruth_10 sig_type=std_logic lab=truth_b5}
C {lab_pin.sym} -120.0 950.0 0 0 {name=lxtruth_11 sig_type=std_logic lab=truth_b4}
C {lab_pin.sym} -120.0 970.0 0 0 {name=lxtruth_12 sig_type=std_logic lab=truth_b3}
C {lab_pin.sym} -120.0 990.0 0 0 {name=lxtruth_13 sig_type=std_logic lab=truth_b2}
C {lab_pin.sym} -120.0 1010.0 0 0 {name=lxtruth_14 sig_type=std_logic lab=truth_b1}
C {lab_pin.sym} -120.0 1030.0 0 0 {name=lxtruth_15 sig_type=std_logic lab=truth_b0}
C {lab_pin.sym} -120.0 1050.0 0 0 {name=lxtruth_16 sig_type=std_logic lab=truth_low}
C {lab_pin.sym} 120.0 770.0 0 1 {name=lxtruth_17 sig_type=std_logic lab=truth_cmp}
C {vsource.sym} -600 400 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 370 0 1 {name=lVDDp sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 430 0 1 {name=lVDDm sig_type=std_logic lab=GND}
C {vsource.sym} -460 400 0 0 {name=Vtruth_vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -460 370 0 1 {name=lVtruth_vddp sig_type=std_logic lab=vdd_truth}
C {lab_pin.sym} -460 430 0 1 {name=lVtruth_vddm sig_type=std_logic lab=GND}
C {vsource.sym} -320 400 0 0 {name=VBIT value="pulse(0 \{vdd\} 5e-06 5e-09 5e-09 5e-06 1e-05)" savecurrent=false}
C {lab_pin.sym} -320 370 0 1 {name=lVBITp sig_type=std_logic lab=bit_clk}
C {lab_pin.sym} -320 430 0 1 {name=lVBITm sig_type=std_logic lab=GND}
C {vsource.sym} -180 400 0 0 {name=VGO value="pwl(0 0 2e-08 0 2.5e-08 \{vdd\} 0.0002475 \{vdd\} 0.000247505 0)" savecurrent=false}
C {lab_pin.sym} -180 370 0 1 {name=lVGOp sig_type=std_logic lab=go}
C {lab_pin.sym} -180 430 0 1 {name=lVGOm sig_type=std_logic lab=GND}
C {vsource.sym} -40 400 0 0 {name=VMODE1 value="pwl(0 \{vdd\} 7.5e-06 \{vdd\} 7.505e-06 0)" savecurrent=false}
C {lab_pin.sym} -40 370 0 1 {name=lVMODE1p sig_type=std_logic lab=mode1}
C {lab_pin.sym} -40 430 0 1 {name=lVMODE1m sig_type=std_logic lab=GND}
C {vsource.sym} 100 400 0 0 {name=VMODE0 value="0" savecurrent=false}
C {lab_pin.sym} 100 370 0 1 {name=lVMODE0p sig_type=std_logic lab=mode0}
C {lab_pin.sym} 100 430 0 1 {name=lVMODE0m sig_type=std_logic lab=GND}
C {vsource.sym} 240 400 0 0 {name=Vtruth_low value="0" savecurrent=false}
C {lab_pin.sym} 240 370 0 1 {name=lVtruth_lowp sig_type=std_logic lab=truth_low}
C {lab_pin.sym} 240 430 0 1 {name=lVtruth_lowm sig_type=std_logic lab=GND}
C {vsource.sym} 380 400 0 0 {name=Vtruth_b9 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 380 370 0 1 {name=lVtruth_b9p sig_type=std_logic lab=truth_b9}
C {lab_pin.sym} 380 430 0 1 {name=lVtruth_b9m sig_type=std_logic lab=GND}
C {vsource.sym} 520 400 0 0 {name=Vtruth_b8 value="0" savecurrent=false}
C {lab_pin.sym} 520 370 0 1 {name=lVtruth_b8p sig_type=std_logic lab=truth_b8}
C {lab_pin.sym} 520 430 0 1 {name=lVtruth_b8m sig_type=std_logic lab=GND}
C {vsource.sym} 660 400 0 0 {name=Vtruth_b7 value="0" savecurrent=false}
C {lab_pin.sym} 660 370 0 1 {name=lVtruth_b7p sig_type=std_logic lab=truth_b7}
C {lab_pin.sym} 660 430 0 1 {name=lVtruth_b7m sig_type=std_logic lab=GND}
C {vsource.sym} 800 400 0 0 {name=Vtruth_b6 value="0" savecurrent=false}
C {lab_pin.sym} 800 370 0 1 {name=lVtruth_b6p sig_type=std_logic lab=truth_b6}
C {lab_pin.sym} 800 430 0 1 {name=lVtruth_b6m sig_type=std_logic lab=GND}
C {vsource.sym} 940 400 0 0 {name=Vtruth_b5 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 940 370 0 1 {name=lVtruth_b5p sig_type=std_logic lab=truth_b5}
C {lab_pin.sym} 940 430 0 1 {name=lVtruth_b5m sig_type=std_logic lab=GND}
C {vsource.sym} 1080 400 0 0 {name=Vtruth_b4 value="0" savecurrent=false}
C {lab_pin.sym} 1080 370 0 1 {name=lVtruth_b4p sig_type=std_logic lab=truth_b4}
C {lab_pin.sym} 1080 430 0 1 {name=lVtruth_b4m sig_type=std_logic lab=GND}
C {vsource.sym} 1220 400 0 0 {name=Vtruth_b3 value="0" savecurrent=false}
C {lab_pin.sym} 1220 370 0 1 {name=lVtruth_b3p sig_type=std_logic lab=truth_b3}
C {lab_pin.sym} 1220 430 0 1 {name=lVtruth_b3m sig_type=std_logic lab=GND}
C {vsource.sym} 1360 400 0 0 {name=Vtruth_b2 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1360 370 0 1 {name=lVtruth_b2p sig_type=std_logic lab=truth_b2}
C {lab_pin.sym} 1360 430 0 1 {name=lVtruth_b2m sig_type=std_logic lab=GND}
C {vsource.sym} 1500 400 0 0 {name=Vtruth_b1 value="0" savecurrent=false}
C {lab_pin.sym} 1500 370 0 1 {name=lVtruth_b1p sig_type=std_logic lab=truth_b1}
C {lab_pin.sym} 1500 430 0 1 {name=lVtruth_b1m sig_type=std_logic lab=GND}
C {vsource.sym} 1640 400 0 0 {name=Vtruth_b0 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1640 370 0 1 {name=lVtruth_b0p sig_type=std_logic lab=truth_b0}
C {lab_pin.sym} 1640 430 0 1 {name=lVtruth_b0m sig_type=std_logic lab=GND}
C {capa.sym} 400 0 0 0 {name=CP value="100f" m=1}
C {lab_pin.sym} 400 -30 0 1 {name=lCPp sig_type=std_logic lab=x}
C {lab_pin.sym} 400 30 0 1 {name=lCPm sig_type=std_logic lab=GND}
C {code_shown.sym} -600 -800 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 -1200 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=3.3
* capfe_seq through d_cosim on Icarus
.model seq_in adc_bridge(in_low=\{0.5*vdd\} in_high=\{0.5*vdd\})
.model seq_out dac_bridge(out_low=0 out_high=1 out_undef=0.5)
.model seq_cosim d_cosim simulation=\\"ivlng\\" sim_args=[\\"$ROOT/build/capfe26/capfe_seq.vvp\\"]
aseq_in [bit_clk go mode1 mode0 cmp] [seq_d_clk seq_d_go seq_d_mode1 seq_d_mode0 seq_d_cmp] seq_in
aseq [seq_d_clk seq_d_go seq_d_mode1 seq_d_mode0 seq_d_cmp] [seq_d_rst seq_d_phi_r seq_d_phi_s seq_d_trim seq_d_strobe seq_d_b9 seq_d_b8 seq_d_b7 seq_d_b6 seq_d_b5 seq_d_b4 seq_d_b3 seq_d_b2 seq_d_b1 seq_d_b0 seq_d_busy seq_d_done seq_d_code_cal9 seq_d_code_cal8 seq_d_code_cal7 seq_d_code_cal6 seq_d_code_cal5 seq_d_code_cal4 seq_d_code_cal3 seq_d_code_cal2 seq_d_code_cal1 seq_d_code_cal0 seq_d_code_meas9 seq_d_code_meas8 seq_d_code_meas7 seq_d_code_meas6 seq_d_code_meas5 seq_d_code_meas4 seq_d_code_meas3 seq_d_code_meas2 seq_d_code_meas1 seq_d_code_meas0 seq_d_diff10 seq_d_diff9 seq_d_diff8 seq_d_diff7 seq_d_diff6 seq_d_diff5 seq_d_diff4 seq_d_diff3 seq_d_diff2 seq_d_diff1 seq_d_diff0 seq_d_flag_window seq_d_flag_end seq_d_valid] null seq_cosim
aseq_out [seq_d_rst seq_d_phi_r seq_d_phi_s seq_d_trim seq_d_strobe seq_d_b9 seq_d_b8 seq_d_b7 seq_d_b6 seq_d_b5 seq_d_b4 seq_d_b3 seq_d_b2 seq_d_b1 seq_d_b0 seq_d_busy seq_d_done seq_d_code_cal9 seq_d_code_cal8 seq_d_code_cal7 seq_d_code_cal6 seq_d_code_cal5 seq_d_code_cal4 seq_d_code_cal3 seq_d_code_cal2 seq_d_code_cal1 seq_d_code_cal0 seq_d_code_meas9 seq_d_code_meas8 seq_d_code_meas7 seq_d_code_meas6 seq_d_code_meas5 seq_d_code_meas4 seq_d_code_meas3 seq_d_code_meas2 seq_d_code_meas1 seq_d_code_meas0 seq_d_diff10 seq_d_diff9 seq_d_diff8 seq_d_diff7 seq_d_diff6 seq_d_diff5 seq_d_diff4 seq_d_diff3 seq_d_diff2 seq_d_diff1 seq_d_diff0 seq_d_flag_window seq_d_flag_end seq_d_valid] [seq_rst seq_phi_r seq_phi_s trim seq_strobe seq_b9 seq_b8 seq_b7 seq_b6 seq_b5 seq_b4 seq_b3 seq_b2 seq_b1 seq_b0 seq_busy seq_done seq_code_cal9 seq_code_cal8 seq_code_cal7 seq_code_cal6 seq_code_cal5 seq_code_cal4 seq_code_cal3 seq_code_cal2 seq_code_cal1 seq_code_cal0 seq_code_meas9 seq_code_meas8 seq_code_meas7 seq_code_meas6 seq_code_meas5 seq_code_meas4 seq_code_meas3 seq_code_meas2 seq_code_meas1 seq_code_meas0 seq_diff10 seq_diff9 seq_diff8 seq_diff7 seq_diff6 seq_diff5 seq_diff4 seq_diff3 seq_diff2 seq_diff1 seq_diff0 seq_flag_window seq_flag_end seq_valid] seq_out
vseq_hold seq_hold 0 pwl(0 1 10n 1 \{10n+1n\} 0)
eseq_rst rst 0 vol='\{vdd\}*(1-(1-v(seq_hold))*(1-v(seq_rst)))'
eseq_phi_r phi_r 0 vol='\{vdd\}*(1-v(seq_hold))*v(seq_phi_r)'
eseq_phi_s phi_s 0 vol='\{vdd\}*(1-(1-v(seq_hold))*(1-v(seq_phi_s)))'
eseq_strobe clk 0 vol='\{vdd\}*(1-v(seq_hold))*v(seq_strobe)'
eseq_b9 b9 0 vol='\{vdd\}*(1-(1-v(seq_hold))*(1-v(seq_b9)))'
eseq_b8 b8 0 vol='\{vdd\}*(1-v(seq_hold))*v(seq_b8)'
eseq_b7 b7 0 vol='\{vdd\}*(1-v(seq_hold))*v(seq_b7)'
eseq_b6 b6 0 vol='\{vdd\}*(1-v(seq_hold))*v(seq_b6)'
eseq_b5 b5 0 vol='\{vdd\}*(1-(1-v(seq_hold))*(1-v(seq_b5)))'
eseq_b4 b4 0 vol='\{vdd\}*(1-v(seq_hold))*v(seq_b4)'
eseq_b3 b3 0 vol='\{vdd\}*(1-v(seq_hold))*v(seq_b3)'
eseq_b2 b2 0 vol='\{vdd\}*(1-(1-v(seq_hold))*(1-v(seq_b2)))'
eseq_b1 b1 0 vol='\{vdd\}*(1-v(seq_hold))*v(seq_b1)'
eseq_b0 b0 0 vol='\{vdd\}*(1-(1-v(seq_hold))*(1-v(seq_b0)))'
* gain trim
etrim trim_lead 0 vol='\{vdd\}*0.01*v(trim)'
ctrim x trim_lead 100f
ctrim_stray x trim_lead 1f
ctruth_trim truth_x trim_lead 100f
ctruth_trim_stray truth_x trim_lead 1f
* truth meter
etruth_sample truth_sample 0 truth_x 0 1
struth_sample truth_sample truth_ref rst 0 truth_switch
ctruth_ref truth_ref 0 1000f
etruth_amplifier truth_out 0 vol='(1-v(rst)/\{vdd\})*1e+06*(v(truth_ref)-v(truth_x))+v(rst)/\{vdd\}*v(truth_x)'
ctruth_feedback truth_out truth_x 10f
etruth_across truth_across 0 truth_out truth_x 1
struth_reset truth_out truth_x rst 0 truth_switch
.model truth_switch sw vt=\{0.5*vdd\} vh=0 ron=1000 roff=1e+13
.options reltol=1e-4
.control
set num_threads=1
tran 1e-09 0.00048 0 1e-07
meas tran vdd_v FIND v(vdd) AT=5e-06
meas tran x_reset_v FIND v(x) AT=0.00025
meas tran truth_x_op FIND v(truth_x) AT=0
meas tran truth_d_op FIND v(xtruth.d) AT=0
echo \\"truth_x_op_v = $&truth_x_op\\"
echo \\"truth_d_op_v = $&truth_d_op\\"
meas tran seq_read_code_cal0_trim FIND v(seq_code_cal0) AT=0.0002375
meas tran seq_read_code_cal1_trim FIND v(seq_code_cal1) AT=0.0002375
meas tran seq_read_code_cal2_trim FIND v(seq_code_cal2) AT=0.0002375
meas tran seq_read_code_cal3_trim FIND v(seq_code_cal3) AT=0.0002375
meas tran seq_read_code_cal4_trim FIND v(seq_code_cal4) AT=0.0002375
meas tran seq_read_code_cal5_trim FIND v(seq_code_cal5) AT=0.0002375
meas tran seq_read_code_cal6_trim FIND v(seq_code_cal6) AT=0.0002375
meas tran seq_read_code_cal7_trim FIND v(seq_code_cal7) AT=0.0002375
meas tran seq_read_code_cal8_trim FIND v(seq_code_cal8) AT=0.0002375
meas tran seq_read_code_cal9_trim FIND v(seq_code_cal9) AT=0.0002375
let code_cal_trim = 1*seq_read_code_cal0_trim + 2*seq_read_code_cal1_trim + 4*seq_read_code_cal2_trim + 8*seq_read_code_cal3_trim + 16*seq_read_code_cal4_trim + 32*seq_read_code_cal5_trim + 64*seq_read_code_cal6_trim + 128*seq_read_code_cal7_trim + 256*seq_read_code_cal8_trim + 512*seq_read_code_cal9_trim
echo \\"code_cal_trim = $&code_cal_trim\\"
meas tran seq_read_code_meas0_trim FIND v(seq_code_meas0) AT=0.0002375
meas tran seq_read_code_meas1_trim FIND v(seq_code_meas1) AT=0.0002375
meas tran seq_read_code_meas2_trim FIND v(seq_code_meas2) AT=0.0002375
meas tran seq_read_code_meas3_trim FIND v(seq_code_meas3) AT=0.0002375
meas tran seq_read_code_meas4_trim FIND v(seq_code_meas4) AT=0.0002375
meas tran seq_read_code_meas5_trim FIND v(seq_code_meas5) AT=0.0002375
meas tran seq_read_code_meas6_trim FIND v(seq_code_meas6) AT=0.0002375
meas tran seq_read_code_meas7_trim FIND v(seq_code_meas7) AT=0.0002375
meas tran seq_read_code_meas8_trim FIND v(seq_code_meas8) AT=0.0002375
meas tran seq_read_code_meas9_trim FIND v(seq_code_meas9) AT=0.0002375
let code_meas_trim = 1*seq_read_code_meas0_trim + 2*seq_read_code_meas1_trim + 4*seq_read_code_meas2_trim + 8*seq_read_code_meas3_trim + 16*seq_read_code_meas4_trim + 32*seq_read_code_meas5_trim + 64*seq_read_code_meas6_trim + 128*seq_read_code_meas7_trim + 256*seq_read_code_meas8_trim + 512*seq_read_code_meas9_trim
echo \\"code_meas_trim = $&code_meas_trim\\"
meas tran seq_read_flag_window_trim FIND v(seq_flag_window) AT=0.0002375
let flag_window_trim = 1*seq_read_flag_window_trim
echo \\"flag_window_trim = $&flag_window_trim\\"
meas tran seq_read_flag_end_trim FIND v(seq_flag_end) AT=0.0002375
let flag_end_trim = 1*seq_read_flag_end_trim
echo \\"flag_end_trim = $&flag_end_trim\\"
meas tran seq_read_done_trim FIND v(seq_done) AT=0.0002375
let done_trim = 1*seq_read_done_trim
echo \\"done_trim = $&done_trim\\"
meas tran truth_before_trim FIND v(truth_across) AT=0.000124
meas tran truth_after_trim FIND v(truth_across) AT=0.000126
let truth_dv_trim = truth_after_trim - truth_before_trim
echo \\"truth_dv_trim = $&truth_dv_trim\\"
meas tran seq_read_code_cal0_planted0 FIND v(seq_code_cal0) AT=0.0004775
meas tran seq_read_code_cal1_planted0 FIND v(seq_code_cal1) AT=0.0004775
meas tran seq_read_code_cal2_planted0 FIND v(seq_code_cal2) AT=0.0004775
meas tran seq_read_code_cal3_planted0 FIND v(seq_code_cal3) AT=0.0004775
meas tran seq_read_code_cal4_planted0 FIND v(seq_code_cal4) AT=0.0004775
meas tran seq_read_code_cal5_planted0 FIND v(seq_code_cal5) AT=0.0004775
meas tran seq_read_code_cal6_planted0 FIND v(seq_code_cal6) AT=0.0004775
meas tran seq_read_code_cal7_planted0 FIND v(seq_code_cal7) AT=0.0004775
meas tran seq_read_code_cal8_planted0 FIND v(seq_code_cal8) AT=0.0004775
meas tran seq_read_code_cal9_planted0 FIND v(seq_code_cal9) AT=0.0004775
let code_cal_planted0 = 1*seq_read_code_cal0_planted0 + 2*seq_read_code_cal1_planted0 + 4*seq_read_code_cal2_planted0 + 8*seq_read_code_cal3_planted0 + 16*seq_read_code_cal4_planted0 + 32*seq_read_code_cal5_planted0 + 64*seq_read_code_cal6_planted0 + 128*seq_read_code_cal7_planted0 + 256*seq_read_code_cal8_planted0 + 512*seq_read_code_cal9_planted0
echo \\"code_cal_planted0 = $&code_cal_planted0\\"
meas tran seq_read_code_meas0_planted0 FIND v(seq_code_meas0) AT=0.0004775
meas tran seq_read_code_meas1_planted0 FIND v(seq_code_meas1) AT=0.0004775
meas tran seq_read_code_meas2_planted0 FIND v(seq_code_meas2) AT=0.0004775
meas tran seq_read_code_meas3_planted0 FIND v(seq_code_meas3) AT=0.0004775
meas tran seq_read_code_meas4_planted0 FIND v(seq_code_meas4) AT=0.0004775
meas tran seq_read_code_meas5_planted0 FIND v(seq_code_meas5) AT=0.0004775
meas tran seq_read_code_meas6_planted0 FIND v(seq_code_meas6) AT=0.0004775
meas tran seq_read_code_meas7_planted0 FIND v(seq_code_meas7) AT=0.0004775
meas tran seq_read_code_meas8_planted0 FIND v(seq_code_meas8) AT=0.0004775
meas tran seq_read_code_meas9_planted0 FIND v(seq_code_meas9) AT=0.0004775
let code_meas_planted0 = 1*seq_read_code_meas0_planted0 + 2*seq_read_code_meas1_planted0 + 4*seq_read_code_meas2_planted0 + 8*seq_read_code_meas3_planted0 + 16*seq_read_code_meas4_planted0 + 32*seq_read_code_meas5_planted0 + 64*seq_read_code_meas6_planted0 + 128*seq_read_code_meas7_planted0 + 256*seq_read_code_meas8_planted0 + 512*seq_read_code_meas9_planted0
echo \\"code_meas_planted0 = $&code_meas_planted0\\"
meas tran seq_read_flag_window_planted0 FIND v(seq_flag_window) AT=0.0004775
let flag_window_planted0 = 1*seq_read_flag_window_planted0
echo \\"flag_window_planted0 = $&flag_window_planted0\\"
meas tran seq_read_flag_end_planted0 FIND v(seq_flag_end) AT=0.0004775
let flag_end_planted0 = 1*seq_read_flag_end_planted0
echo \\"flag_end_planted0 = $&flag_end_planted0\\"
meas tran seq_read_done_planted0 FIND v(seq_done) AT=0.0004775
let done_planted0 = 1*seq_read_done_planted0
echo \\"done_planted0 = $&done_planted0\\"
meas tran truth_before_planted0 FIND v(truth_across) AT=0.000364
meas tran truth_after_planted0 FIND v(truth_across) AT=0.000366
let truth_dv_planted0 = truth_after_planted0 - truth_before_planted0
echo \\"truth_dv_planted0 = $&truth_dv_planted0\\"
meas tran supply_charge INTEG i(vdd) FROM=0.000245 TO=0.000475
let idd_avg_ua = -supply_charge / 0.00023 * 1e6
echo \\"idd_avg_ua = $&idd_avg_ua\\"
meas tran started WHEN v(seq_busy)=0.5 RISE=2
meas tran ended WHEN v(seq_done)=0.5 RISE=2
let t_meas_us = (ended - started) * 1e6
echo \\"t_meas_us = $&t_meas_us\\"
echo \\"vdd_read = $&vdd_v\\"
echo \\"x_reset_read = $&x_reset_v\\"
let probe_dut_f = @c.xdut.PROBE.c1[capacitance]
echo \\"probe_dut_f = $&probe_dut_f\\"
let truth_probe_f = @c.xtruth.PROBE.c1[capacitance]
echo \\"truth_probe_f = $&truth_probe_f\\"
echo \\"bench_ct_ff = 1\\"
echo \\"bench_c_trim_ff = 100\\"
echo \\"bench_trim_ratio = 0.01\\"
echo \\"bench_stray_ff = 1\\"
echo \\"bench_feedback_ff = 10\\"
.endc
"}
