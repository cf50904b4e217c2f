v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_measure.sch.j2 for capfe26 (make).
* Edit the template or waitcalsizer/measure_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_measure of capfe26: capfe with the sequencer through d_cosim, 1 merged measurement at a 100 kHz bit clock} -600 -800 0 0 0.4 0.4 {}
T {X carries the design's parasitic Cp of 100 fF. The sequencer starts on the first rising bit clock, and the codes are read after done.} -600 -760 0 0 0.3 0.3 {}
T {The sequencer's lines in the NGSPICE block drive these nets; the pins tell xschem so.} -600 -720 0 0 0.3 0.3 {}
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
C {vsource.sym} -600 400 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 370 0 1 {name=lVDDp sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 430 0 1 {name=lVDDm sig_type=std_logic lab=GND}
C {vsource.sym} -460 400 0 0 {name=VBIT value="pulse(0 \{vdd\} 5e-06 5e-09 5e-09 5e-06 1e-05)" savecurrent=false}
C {lab_pin.sym} -460 370 0 1 {name=lVBITp sig_type=std_logic lab=bit_clk}
C {lab_pin.sym} -460 430 0 1 {name=lVBITm sig_type=std_logic lab=GND}
C {vsource.sym} -320 400 0 0 {name=VGO value="pwl(0 0 2e-08 0 2.5e-08 \{vdd\} 7.5e-06 \{vdd\} 7.505e-06 0)" savecurrent=false}
C {lab_pin.sym} -320 370 0 1 {name=lVGOp sig_type=std_logic lab=go}
C {lab_pin.sym} -320 430 0 1 {name=lVGOm sig_type=std_logic lab=GND}
C {vsource.sym} -180 400 0 0 {name=VMODE1 value="0" savecurrent=false}
C {lab_pin.sym} -180 370 0 1 {name=lVMODE1p sig_type=std_logic lab=mode1}
C {lab_pin.sym} -180 430 0 1 {name=lVMODE1m sig_type=std_logic lab=GND}
C {vsource.sym} -40 400 0 0 {name=VMODE0 value="0" savecurrent=false}
C {lab_pin.sym} -40 370 0 1 {name=lVMODE0p sig_type=std_logic lab=mode0}
C {lab_pin.sym} -40 430 0 1 {name=lVMODE0m sig_type=std_logic lab=GND}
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
.options reltol=1e-4
.control
set num_threads=1
tran 1e-09 0.00024 0 1e-07
meas tran seq_read_code_cal0 FIND v(seq_code_cal0) AT=0.0002375
meas tran seq_read_code_cal1 FIND v(seq_code_cal1) AT=0.0002375
meas tran seq_read_code_cal2 FIND v(seq_code_cal2) AT=0.0002375
meas tran seq_read_code_cal3 FIND v(seq_code_cal3) AT=0.0002375
meas tran seq_read_code_cal4 FIND v(seq_code_cal4) AT=0.0002375
meas tran seq_read_code_cal5 FIND v(seq_code_cal5) AT=0.0002375
meas tran seq_read_code_cal6 FIND v(seq_code_cal6) AT=0.0002375
meas tran seq_read_code_cal7 FIND v(seq_code_cal7) AT=0.0002375
meas tran seq_read_code_cal8 FIND v(seq_code_cal8) AT=0.0002375
meas tran seq_read_code_cal9 FIND v(seq_code_cal9) AT=0.0002375
let code_cal = 1*seq_read_code_cal0 + 2*seq_read_code_cal1 + 4*seq_read_code_cal2 + 8*seq_read_code_cal3 + 16*seq_read_code_cal4 + 32*seq_read_code_cal5 + 64*seq_read_code_cal6 + 128*seq_read_code_cal7 + 256*seq_read_code_cal8 + 512*seq_read_code_cal9
echo \\"code_cal = $&code_cal\\"
meas tran seq_read_code_meas0 FIND v(seq_code_meas0) AT=0.0002375
meas tran seq_read_code_meas1 FIND v(seq_code_meas1) AT=0.0002375
meas tran seq_read_code_meas2 FIND v(seq_code_meas2) AT=0.0002375
meas tran seq_read_code_meas3 FIND v(seq_code_meas3) AT=0.0002375
meas tran seq_read_code_meas4 FIND v(seq_code_meas4) AT=0.0002375
meas tran seq_read_code_meas5 FIND v(seq_code_meas5) AT=0.0002375
meas tran seq_read_code_meas6 FIND v(seq_code_meas6) AT=0.0002375
meas tran seq_read_code_meas7 FIND v(seq_code_meas7) AT=0.0002375
meas tran seq_read_code_meas8 FIND v(seq_code_meas8) AT=0.0002375
meas tran seq_read_code_meas9 FIND v(seq_code_meas9) AT=0.0002375
let code_meas = 1*seq_read_code_meas0 + 2*seq_read_code_meas1 + 4*seq_read_code_meas2 + 8*seq_read_code_meas3 + 16*seq_read_code_meas4 + 32*seq_read_code_meas5 + 64*seq_read_code_meas6 + 128*seq_read_code_meas7 + 256*seq_read_code_meas8 + 512*seq_read_code_meas9
echo \\"code_meas = $&code_meas\\"
meas tran seq_read_flag_window FIND v(seq_flag_window) AT=0.0002375
let flag_window = 1*seq_read_flag_window
echo \\"flag_window = $&flag_window\\"
meas tran seq_read_flag_end FIND v(seq_flag_end) AT=0.0002375
let flag_end = 1*seq_read_flag_end
echo \\"flag_end = $&flag_end\\"
meas tran seq_read_done FIND v(seq_done) AT=0.0002375
let done = 1*seq_read_done
echo \\"done = $&done\\"
meas tran started WHEN v(seq_busy)=0.5 RISE=1
meas tran ended WHEN v(seq_done)=0.5 RISE=1
let t_meas_us = (ended - started) * 1e6
echo \\"t_meas_us = $&t_meas_us\\"
* a flagged reading prints no value
if flag_window = 0
  if flag_end = 0
    let reading_lsb = code_cal - code_meas
    echo \\"reading_lsb = $&reading_lsb\\"
  end
end
.endc
"}
