v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_dac.sch.j2 for capfe26 (make).
* Edit the template or waitcalsizer/dac_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_dac of capfe26: capfe_dac with C_C 5.205 fF (as drawn) in series with C_X 744.854 fF on D} -400 -400 0 0 0.4 0.4 {}
T {D and X are held at VDD/2 while RST is high, then the code steps from 512 through 0, 511, 512, 1023 and stays for the drift window} -400 -360 0 0 0.3 0.3 {}
C {capfe_dac.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -110 0 0 {name=ldut1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -90 0 0 {name=ldut2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120 -70 0 0 {name=ldut3 sig_type=std_logic lab=b9}
C {lab_pin.sym} -120 -50 0 0 {name=ldut4 sig_type=std_logic lab=b8}
C {lab_pin.sym} -120 -30 0 0 {name=ldut5 sig_type=std_logic lab=b7}
C {lab_pin.sym} -120 -10 0 0 {name=ldut6 sig_type=std_logic lab=b6}
C {lab_pin.sym} -120 10 0 0 {name=ldut7 sig_type=std_logic lab=b5}
C {lab_pin.sym} -120 30 0 0 {name=ldut8 sig_type=std_logic lab=b4}
C {lab_pin.sym} -120 50 0 0 {name=ldut9 sig_type=std_logic lab=b3}
C {lab_pin.sym} -120 70 0 0 {name=ldut10 sig_type=std_logic lab=b2}
C {lab_pin.sym} -120 90 0 0 {name=ldut11 sig_type=std_logic lab=b1}
C {lab_pin.sym} -120 110 0 0 {name=ldut12 sig_type=std_logic lab=b0}
C {lab_pin.sym} 120 0 0 1 {name=ldut13 sig_type=std_logic lab=d}

C {switch_ngspice.sym} 400 0 0 0 {name=SD model=hold}
C {lab_pin.sym} 400 -30 0 1 {name=lsdp sig_type=std_logic lab=d}
C {lab_pin.sym} 400 30 0 1 {name=lsdm sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 0 0 0 {name=lsdc sig_type=std_logic lab=rst}
C {lab_pin.sym} 360 20 0 0 {name=lsdg sig_type=std_logic lab=GND}
C {capa.sym} 560 0 0 0 {name=CC value=5.20547f m=1}
C {lab_pin.sym} 560 -30 0 1 {name=lccp sig_type=std_logic lab=d}
C {lab_pin.sym} 560 30 0 1 {name=lccm sig_type=std_logic lab=x}
C {capa.sym} 680 0 0 0 {name=CX value=744.854f m=1}
C {lab_pin.sym} 680 -30 0 1 {name=lcxp sig_type=std_logic lab=x}
C {gnd.sym} 680 30 0 0 {name=lcxm lab=GND}
C {switch_ngspice.sym} 840 0 0 0 {name=SX model=hold}
C {lab_pin.sym} 840 -30 0 1 {name=lsxp sig_type=std_logic lab=x}
C {lab_pin.sym} 840 30 0 1 {name=lsxm sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 0 0 0 {name=lsxc sig_type=std_logic lab=rst}
C {lab_pin.sym} 800 20 0 0 {name=lsxg sig_type=std_logic lab=GND}
C {vsource.sym} -400 300 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 270 0 1 {name=lVDDp sig_type=std_logic lab=vdd}
C {gnd.sym} -400 330 0 0 {name=lVDDm lab=GND}
C {vsource.sym} -280 300 0 0 {name=VCM value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} -280 270 0 1 {name=lVCMp sig_type=std_logic lab=vcm}
C {gnd.sym} -280 330 0 0 {name=lVCMm lab=GND}
C {vsource.sym} -160 300 0 0 {name=VRST value="pwl(0 \{vdd\} 2e-07 \{vdd\} 2.01e-07 0)" savecurrent=false}
C {lab_pin.sym} -160 270 0 1 {name=lVRSTp sig_type=std_logic lab=rst}
C {gnd.sym} -160 330 0 0 {name=lVRSTm lab=GND}
C {vsource.sym} -40 300 0 0 {name=VB9 value="pwl(0 \{vdd\} 9e-07 \{vdd\} 9.01e-07 0 2.3e-06 0 2.301e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} -40 270 0 1 {name=lVB9p sig_type=std_logic lab=b9}
C {gnd.sym} -40 330 0 0 {name=lVB9m lab=GND}
C {vsource.sym} 80 300 0 0 {name=VB8 value="pwl(0 0 1.6e-06 0 1.601e-06 \{vdd\} 2.3e-06 \{vdd\} 2.301e-06 0 3e-06 0 3.001e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} 80 270 0 1 {name=lVB8p sig_type=std_logic lab=b8}
C {gnd.sym} 80 330 0 0 {name=lVB8m lab=GND}
C {vsource.sym} 200 300 0 0 {name=VB7 value="pwl(0 0 1.6e-06 0 1.601e-06 \{vdd\} 2.3e-06 \{vdd\} 2.301e-06 0 3e-06 0 3.001e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} 200 270 0 1 {name=lVB7p sig_type=std_logic lab=b7}
C {gnd.sym} 200 330 0 0 {name=lVB7m lab=GND}
C {vsource.sym} 320 300 0 0 {name=VB6 value="pwl(0 0 1.6e-06 0 1.601e-06 \{vdd\} 2.3e-06 \{vdd\} 2.301e-06 0 3e-06 0 3.001e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} 320 270 0 1 {name=lVB6p sig_type=std_logic lab=b6}
C {gnd.sym} 320 330 0 0 {name=lVB6m lab=GND}
C {vsource.sym} 440 300 0 0 {name=VB5 value="pwl(0 0 1.6e-06 0 1.601e-06 \{vdd\} 2.3e-06 \{vdd\} 2.301e-06 0 3e-06 0 3.001e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} 440 270 0 1 {name=lVB5p sig_type=std_logic lab=b5}
C {gnd.sym} 440 330 0 0 {name=lVB5m lab=GND}
C {vsource.sym} -400 460 0 0 {name=VB4 value="pwl(0 0 1.6e-06 0 1.601e-06 \{vdd\} 2.3e-06 \{vdd\} 2.301e-06 0 3e-06 0 3.001e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} -400 430 0 1 {name=lVB4p sig_type=std_logic lab=b4}
C {gnd.sym} -400 490 0 0 {name=lVB4m lab=GND}
C {vsource.sym} -280 460 0 0 {name=VB3 value="pwl(0 0 1.6e-06 0 1.601e-06 \{vdd\} 2.3e-06 \{vdd\} 2.301e-06 0 3e-06 0 3.001e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} -280 430 0 1 {name=lVB3p sig_type=std_logic lab=b3}
C {gnd.sym} -280 490 0 0 {name=lVB3m lab=GND}
C {vsource.sym} -160 460 0 0 {name=VB2 value="pwl(0 0 1.6e-06 0 1.601e-06 \{vdd\} 2.3e-06 \{vdd\} 2.301e-06 0 3e-06 0 3.001e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} -160 430 0 1 {name=lVB2p sig_type=std_logic lab=b2}
C {gnd.sym} -160 490 0 0 {name=lVB2m lab=GND}
C {vsource.sym} -40 460 0 0 {name=VB1 value="pwl(0 0 1.6e-06 0 1.601e-06 \{vdd\} 2.3e-06 \{vdd\} 2.301e-06 0 3e-06 0 3.001e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} -40 430 0 1 {name=lVB1p sig_type=std_logic lab=b1}
C {gnd.sym} -40 490 0 0 {name=lVB1m lab=GND}
C {vsource.sym} 80 460 0 0 {name=VB0 value="pwl(0 0 1.6e-06 0 1.601e-06 \{vdd\} 2.3e-06 \{vdd\} 2.301e-06 0 3e-06 0 3.001e-06 \{vdd\})" savecurrent=false}
C {lab_pin.sym} 80 430 0 1 {name=lVB0p sig_type=std_logic lab=b0}
C {gnd.sym} 80 490 0 0 {name=lVB0m lab=GND}

C {code_shown.sym} -400 600 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 600 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=3.3
* bench switches of D and X to VCM, closed while RST is high
.model hold sw vt=1 vh=0 ron=1 roff=1e15
* cap_cmim's 55 mOhm makes a floating node wander with the step, least with these options
.options method=gear
.control
set num_threads=1
tran 1e-09 6.5e-06 0 5e-09
* levels a fixed time after each edge
meas tran released FIND v(d) AT=8e-07
meas tran level0 FIND v(d) AT=1.5e-06
meas tran level511 FIND v(d) AT=2.2e-06
meas tran level512 FIND v(d) AT=2.9e-06
meas tran level1023 FIND v(d) AT=3.6e-06
meas tran drift_end FIND v(d) AT=6.4e-06
let lsb = (level1023 - level0) / 1023
let msb_step = (level512 - level511) / lsb
let lsb_uv = lsb * 1e6
* drift with nothing switching, from the last level to the end of the run
let drift = (drift_end - level1023) / lsb
* settling after the MSB edge, against the level of code 512
let miss = abs(v(d) - level512) / lsb
* the miss is cut off at the level's time, so that the next edge is not counted
let window = miss * (time lt 2.9e-06)
meas tran settled WHEN window=0.1 CROSS=LAST
let settle_ns = (settled - 2.3e-06) * 1e9
echo \\"dac_msb_step_lsb = $&msb_step\\"
echo \\"dac_lsb_uv = $&lsb_uv\\"
echo \\"dac_settle_ns = $&settle_ns\\"
echo \\"dac_drift_lsb = $&drift\\"
.endc
"}
