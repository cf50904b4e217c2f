v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_cmp_offset.sch.j2 for capfe90 (make).
* Edit the template or waitcalsizer/cmp_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_cmp_offset of capfe90: capfe_cmp alone with C_X 291.3 fF on X (the sizing's C_X less the pair's input)} -600 -400 0 0 0.4 0.4 {}
T {SBAL balances X onto PRE while CLOSE is high, so HOLD samples PRE there when RST falls. X then floats, drops and ramps up slowly.} -600 -360 0 0 0.3 0.3 {}
T {The raw offset is X - VREF halfway between the last decision that finds X below and the first that finds it above.} -600 -330 0 0 0.3 0.3 {}
C {capfe_cmp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120.0 -50.0 0 0 {name=lxdut_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120.0 -30.0 0 0 {name=lxdut_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 -10.0 0 0 {name=lxdut_2 sig_type=std_logic lab=x}
C {lab_pin.sym} -120.0 10.0 0 0 {name=lxdut_3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 120.0 -20.0 0 1 {name=lxdut_4 sig_type=std_logic lab=pre}
C {lab_pin.sym} -120.0 30.0 0 0 {name=lxdut_5 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120.0 50.0 0 0 {name=lxdut_6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120.0 20.0 0 1 {name=lxdut_7 sig_type=std_logic lab=cmp}
C {vsource.sym} -600 400 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 370 0 1 {name=lVDDp sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 430 0 1 {name=lVDDm sig_type=std_logic lab=GND}
C {vsource.sym} -460 400 0 0 {name=VREF value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} -460 370 0 1 {name=lVREFp sig_type=std_logic lab=vref}
C {lab_pin.sym} -460 430 0 1 {name=lVREFm sig_type=std_logic lab=GND}
C {vsource.sym} -320 400 0 0 {name=VCLOSE value="pwl(0 \{vdd\} 1.9e-06 \{vdd\} 1.901e-06 0)" savecurrent=false}
C {lab_pin.sym} -320 370 0 1 {name=lVCLOSEp sig_type=std_logic lab=close}
C {lab_pin.sym} -320 430 0 1 {name=lVCLOSEm sig_type=std_logic lab=GND}
C {vsource.sym} -180 400 0 0 {name=VRST value="pwl(0 \{vdd\} 2e-06 \{vdd\} 2.001e-06 0)" savecurrent=false}
C {lab_pin.sym} -180 370 0 1 {name=lVRSTp sig_type=std_logic lab=rst}
C {lab_pin.sym} -180 430 0 1 {name=lVRSTm sig_type=std_logic lab=GND}
C {vsource.sym} -40 400 0 0 {name=VCLK value="pulse(0 \{vdd\} 4e-06 5e-09 5e-09 1e-06 2e-06)" savecurrent=false}
C {lab_pin.sym} -40 370 0 1 {name=lVCLKp sig_type=std_logic lab=clk}
C {lab_pin.sym} -40 430 0 1 {name=lVCLKm sig_type=std_logic lab=GND}
C {vsource.sym} 100 400 0 0 {name=VDROP value="pwl(0 \{vdd\} 2.5e-06 \{vdd\} 2.501e-06 0)" savecurrent=false}
C {lab_pin.sym} 100 370 0 1 {name=lVDROPp sig_type=std_logic lab=drop}
C {lab_pin.sym} 100 430 0 1 {name=lVDROPm sig_type=std_logic lab=GND}
C {vsource.sym} 240 400 0 0 {name=VRAMP value="pwl(0 0 3e-06 0 3.6e-05 \{vdd\})" savecurrent=false}
C {lab_pin.sym} 240 370 0 1 {name=lVRAMPp sig_type=std_logic lab=ramp}
C {lab_pin.sym} 240 430 0 1 {name=lVRAMPm sig_type=std_logic lab=GND}
C {capa.sym} 400 0 0 0 {name=CX value="291.262f" m=1}
C {lab_pin.sym} 400 -30 0 1 {name=lCXp sig_type=std_logic lab=x}
C {lab_pin.sym} 400 30 0 1 {name=lCXm sig_type=std_logic lab=GND}
C {capa.sym} 520 0 0 0 {name=CDROP value="0.0529566f" m=1}
C {lab_pin.sym} 520 -30 0 1 {name=lCDROPp sig_type=std_logic lab=x}
C {lab_pin.sym} 520 30 0 1 {name=lCDROPm sig_type=std_logic lab=drop}
C {capa.sym} 640 0 0 0 {name=CRAMP value="0.105913f" m=1}
C {lab_pin.sym} 640 -30 0 1 {name=lCRAMPp sig_type=std_logic lab=x}
C {lab_pin.sym} 640 30 0 1 {name=lCRAMPm sig_type=std_logic lab=ramp}
C {switch_ngspice.sym} 800 0 0 0 {name=SBAL model=balance}
C {lab_pin.sym} 800 -30 0 1 {name=lSBALp sig_type=std_logic lab=x}
C {lab_pin.sym} 800 30 0 1 {name=lSBALm sig_type=std_logic lab=pre}
C {lab_pin.sym} 760 0 0 0 {name=lSBALc sig_type=std_logic lab=close}
C {lab_pin.sym} 760 20 0 0 {name=lSBALr sig_type=std_logic lab=GND}
C {code_shown.sym} -600 -800 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 -800 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=3.3
.model balance sw vt=1 vh=0 ron=1k roff=1e15
.options reltol=1e-4 vntol=1e-8 chgtol=1e-19
.control
set num_threads=1
tran 2n 3.6e-05 0 1e-07
meas tran supply FIND v(vdd) AT=1e-06
let half = supply / 2
let difference = v(x) - v(vref)
* CMP holds between decisions, so its first rise after the first decision marks the decision that flipped
meas tran flip WHEN v(cmp)=half RISE=1 FROM=5e-06
let edge = 4e-06 + floor((flip - 4e-06) / 2e-06) * 2e-06
let between = edge - 2e-06 / 2
meas tran offset FIND difference AT=$&between
let offset_mv = offset * 1e3
echo \\"cmp_offset_mv = $&offset_mv\\"
.endc
"}
