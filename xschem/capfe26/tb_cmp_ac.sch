v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_cmp_ac.sch.j2 for capfe26 (make).
* Edit the template or waitcalsizer/cmp_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_cmp_ac of capfe26: the reset loop and the preamplifier's noise on C_X 156.8 fF and C_X + 500 fF (656.8 fF), the sizing's values less the pair's input} -600 -400 0 0 0.4 0.4 {}
T {Left: capfe_switch closes S3 around capfe_cmp, with RST high. VI and II inject at the gate of the X side for the loop gain.} -600 -360 0 0 0.3 0.3 {}
T {Right: X floats at its reset point with RST low. LDC closes the loop at DC only, and VIN drives X through CIN for the gain to PRE.} -600 -330 0 0 0.3 0.3 {}
C {capfe_switch.sym} 0 0 0 0 {name=xs_lcx}
C {lab_pin.sym} -120.0 -50.0 0 0 {name=lxs_lcx_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120.0 -30.0 0 0 {name=lxs_lcx_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 -10.0 0 0 {name=lxs_lcx_2 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120.0 10.0 0 0 {name=lxs_lcx_3 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 30.0 0 0 {name=lxs_lcx_4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120.0 -50.0 0 1 {name=lxs_lcx_5 sig_type=std_logic lab=xs_lcx}
C {lab_pin.sym} 120.0 -30.0 0 1 {name=lxs_lcx_6 sig_type=std_logic lab=pre_lcx}
C {lab_pin.sym} 120.0 -10.0 0 1 {name=lxs_lcx_7 sig_type=std_logic lab=d_lcx}
C {lab_pin.sym} 120.0 10.0 0 1 {name=lxs_lcx_8 sig_type=std_logic lab=br_lcx}
C {lab_pin.sym} 120.0 30.0 0 1 {name=lxs_lcx_9 sig_type=std_logic lab=bs_lcx}
C {lab_pin.sym} 120.0 50.0 0 1 {name=lxs_lcx_10 sig_type=std_logic lab=vref_lcx}
C {capfe_cmp.sym} 400 0 0 0 {name=xdut_lcx}
C {lab_pin.sym} 280.0 -50.0 0 0 {name=lxdut_lcx_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280.0 -30.0 0 0 {name=lxdut_lcx_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280.0 -10.0 0 0 {name=lxdut_lcx_2 sig_type=std_logic lab=x_lcx}
C {lab_pin.sym} 280.0 10.0 0 0 {name=lxdut_lcx_3 sig_type=std_logic lab=vref_lcx}
C {lab_pin.sym} 520.0 -20.0 0 1 {name=lxdut_lcx_4 sig_type=std_logic lab=pre_lcx}
C {lab_pin.sym} 280.0 30.0 0 0 {name=lxdut_lcx_5 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280.0 50.0 0 0 {name=lxdut_lcx_6 sig_type=std_logic lab=GND}
C {lab_pin.sym} 520.0 20.0 0 1 {name=lxdut_lcx_7 sig_type=std_logic lab=cmp_lcx}
C {capfe_cmp.sym} 1000 0 0 0 {name=xdut_ncx}
C {lab_pin.sym} 880.0 -50.0 0 0 {name=lxdut_ncx_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880.0 -30.0 0 0 {name=lxdut_ncx_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880.0 -10.0 0 0 {name=lxdut_ncx_2 sig_type=std_logic lab=x_ncx}
C {lab_pin.sym} 880.0 10.0 0 0 {name=lxdut_ncx_3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120.0 -20.0 0 1 {name=lxdut_ncx_4 sig_type=std_logic lab=pre_ncx}
C {lab_pin.sym} 880.0 30.0 0 0 {name=lxdut_ncx_5 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880.0 50.0 0 0 {name=lxdut_ncx_6 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1120.0 20.0 0 1 {name=lxdut_ncx_7 sig_type=std_logic lab=cmp_ncx}
C {capfe_switch.sym} 0 600 0 0 {name=xs_ladded}
C {lab_pin.sym} -120.0 550.0 0 0 {name=lxs_ladded_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120.0 570.0 0 0 {name=lxs_ladded_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 590.0 0 0 {name=lxs_ladded_2 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120.0 610.0 0 0 {name=lxs_ladded_3 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120.0 630.0 0 0 {name=lxs_ladded_4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120.0 550.0 0 1 {name=lxs_ladded_5 sig_type=std_logic lab=xs_ladded}
C {lab_pin.sym} 120.0 570.0 0 1 {name=lxs_ladded_6 sig_type=std_logic lab=pre_ladded}
C {lab_pin.sym} 120.0 590.0 0 1 {name=lxs_ladded_7 sig_type=std_logic lab=d_ladded}
C {lab_pin.sym} 120.0 610.0 0 1 {name=lxs_ladded_8 sig_type=std_logic lab=br_ladded}
C {lab_pin.sym} 120.0 630.0 0 1 {name=lxs_ladded_9 sig_type=std_logic lab=bs_ladded}
C {lab_pin.sym} 120.0 650.0 0 1 {name=lxs_ladded_10 sig_type=std_logic lab=vref_ladded}
C {capfe_cmp.sym} 400 600 0 0 {name=xdut_ladded}
C {lab_pin.sym} 280.0 550.0 0 0 {name=lxdut_ladded_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280.0 570.0 0 0 {name=lxdut_ladded_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280.0 590.0 0 0 {name=lxdut_ladded_2 sig_type=std_logic lab=x_ladded}
C {lab_pin.sym} 280.0 610.0 0 0 {name=lxdut_ladded_3 sig_type=std_logic lab=vref_ladded}
C {lab_pin.sym} 520.0 580.0 0 1 {name=lxdut_ladded_4 sig_type=std_logic lab=pre_ladded}
C {lab_pin.sym} 280.0 630.0 0 0 {name=lxdut_ladded_5 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280.0 650.0 0 0 {name=lxdut_ladded_6 sig_type=std_logic lab=GND}
C {lab_pin.sym} 520.0 620.0 0 1 {name=lxdut_ladded_7 sig_type=std_logic lab=cmp_ladded}
C {capfe_cmp.sym} 1000 600 0 0 {name=xdut_nadded}
C {lab_pin.sym} 880.0 550.0 0 0 {name=lxdut_nadded_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880.0 570.0 0 0 {name=lxdut_nadded_1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880.0 590.0 0 0 {name=lxdut_nadded_2 sig_type=std_logic lab=x_nadded}
C {lab_pin.sym} 880.0 610.0 0 0 {name=lxdut_nadded_3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120.0 580.0 0 1 {name=lxdut_nadded_4 sig_type=std_logic lab=pre_nadded}
C {lab_pin.sym} 880.0 630.0 0 0 {name=lxdut_nadded_5 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880.0 650.0 0 0 {name=lxdut_nadded_6 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1120.0 620.0 0 1 {name=lxdut_nadded_7 sig_type=std_logic lab=cmp_nadded}
C {vsource.sym} -600 0 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 1 {name=lVDDp sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 30 0 1 {name=lVDDm sig_type=std_logic lab=GND}
C {vsource.sym} -600 200 0 0 {name=VRST value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 170 0 1 {name=lVRSTp sig_type=std_logic lab=rst}
C {lab_pin.sym} -600 230 0 1 {name=lVRSTm sig_type=std_logic lab=GND}
C {vsource.sym} -600 400 0 0 {name=VREF value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} -600 370 0 1 {name=lVREFp sig_type=std_logic lab=vref}
C {lab_pin.sym} -600 430 0 1 {name=lVREFm sig_type=std_logic lab=GND}
C {capa.sym} 200 200 0 0 {name=CX_lcx value="156.845f" m=1}
C {lab_pin.sym} 200 170 0 1 {name=lCX_lcxp sig_type=std_logic lab=xs_lcx}
C {lab_pin.sym} 200 230 0 1 {name=lCX_lcxm sig_type=std_logic lab=GND}
C {vsource.sym} 320 200 0 0 {name=VI_lcx value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 320 170 0 1 {name=lVI_lcxp sig_type=std_logic lab=xs_lcx}
C {lab_pin.sym} 320 230 0 1 {name=lVI_lcxm sig_type=std_logic lab=x_lcx}
C {isource.sym} 440 200 0 0 {name=II_lcx value="dc 0 ac 0"}
C {lab_pin.sym} 440 170 0 1 {name=lII_lcxp sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 230 0 1 {name=lII_lcxm sig_type=std_logic lab=x_lcx}
C {capa.sym} 1200 200 0 0 {name=CX_ncx value="156.845f" m=1}
C {lab_pin.sym} 1200 170 0 1 {name=lCX_ncxp sig_type=std_logic lab=x_ncx}
C {lab_pin.sym} 1200 230 0 1 {name=lCX_ncxm sig_type=std_logic lab=GND}
C {ind.sym} 1320 200 0 0 {name=LDC_ncx value="1e+12" m=1}
C {lab_pin.sym} 1320 170 0 1 {name=lLDC_ncxp sig_type=std_logic lab=pre_ncx}
C {lab_pin.sym} 1320 230 0 1 {name=lLDC_ncxm sig_type=std_logic lab=x_ncx}
C {capa.sym} 1440 200 0 0 {name=CIN_ncx value="1f" m=1}
C {lab_pin.sym} 1440 170 0 1 {name=lCIN_ncxp sig_type=std_logic lab=in_ncx}
C {lab_pin.sym} 1440 230 0 1 {name=lCIN_ncxm sig_type=std_logic lab=x_ncx}
C {vsource.sym} 1560 200 0 0 {name=VIN_ncx value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 1560 170 0 1 {name=lVIN_ncxp sig_type=std_logic lab=in_ncx}
C {lab_pin.sym} 1560 230 0 1 {name=lVIN_ncxm sig_type=std_logic lab=GND}
C {capa.sym} 200 800 0 0 {name=CX_ladded value="656.845f" m=1}
C {lab_pin.sym} 200 770 0 1 {name=lCX_laddedp sig_type=std_logic lab=xs_ladded}
C {lab_pin.sym} 200 830 0 1 {name=lCX_laddedm sig_type=std_logic lab=GND}
C {vsource.sym} 320 800 0 0 {name=VI_ladded value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 320 770 0 1 {name=lVI_laddedp sig_type=std_logic lab=xs_ladded}
C {lab_pin.sym} 320 830 0 1 {name=lVI_laddedm sig_type=std_logic lab=x_ladded}
C {isource.sym} 440 800 0 0 {name=II_ladded value="dc 0 ac 0"}
C {lab_pin.sym} 440 770 0 1 {name=lII_laddedp sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 830 0 1 {name=lII_laddedm sig_type=std_logic lab=x_ladded}
C {capa.sym} 1200 800 0 0 {name=CX_nadded value="656.845f" m=1}
C {lab_pin.sym} 1200 770 0 1 {name=lCX_naddedp sig_type=std_logic lab=x_nadded}
C {lab_pin.sym} 1200 830 0 1 {name=lCX_naddedm sig_type=std_logic lab=GND}
C {ind.sym} 1320 800 0 0 {name=LDC_nadded value="1e+12" m=1}
C {lab_pin.sym} 1320 770 0 1 {name=lLDC_naddedp sig_type=std_logic lab=pre_nadded}
C {lab_pin.sym} 1320 830 0 1 {name=lLDC_naddedm sig_type=std_logic lab=x_nadded}
C {capa.sym} 1440 800 0 0 {name=CIN_nadded value="1f" m=1}
C {lab_pin.sym} 1440 770 0 1 {name=lCIN_naddedp sig_type=std_logic lab=in_nadded}
C {lab_pin.sym} 1440 830 0 1 {name=lCIN_naddedm sig_type=std_logic lab=x_nadded}
C {vsource.sym} 1560 800 0 0 {name=VIN_nadded value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 1560 770 0 1 {name=lVIN_naddedp sig_type=std_logic lab=in_nadded}
C {lab_pin.sym} 1560 830 0 1 {name=lVIN_naddedm sig_type=std_logic lab=GND}
C {code_shown.sym} -600 -800 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 -800 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=3.3
* HOLD floats in the noise copies, so every node gets a path to ground. Its noise at X is under 1.2 uV.
.options rshunt=1e+12
.control
set num_threads=1
op

* voltage injection, and the gain from X to PRE with X floating
ac dec 40 1000 1e+10
set voltage_plot = $curplot
let voltage_cx = -v(xs_lcx) / v(x_lcx)
let gain_curve_cx = mag(v(pre_ncx) / v(x_ncx))
meas ac gain_cx FIND gain_curve_cx AT=1000
set gain_cx = $&gain_cx
alter vi_lcx acmag = 0
alter ii_lcx acmag = 1
let voltage_added = -v(xs_ladded) / v(x_ladded)
let gain_curve_added = mag(v(pre_nadded) / v(x_nadded))
meas ac gain_added FIND gain_curve_added AT=1000
set gain_added = $&gain_added
alter vi_ladded acmag = 0
alter ii_ladded acmag = 1

* current injection, then the loop gain of both
ac dec 40 1000 1e+10
let current_cx = -i(vi_lcx) / (1 + i(vi_lcx))
let loop_cx = (\{$voltage_plot\}.voltage_cx * current_cx - 1) / (\{$voltage_plot\}.voltage_cx + current_cx + 2)
let loop_magnitude_cx = mag(loop_cx)
let loop_phase_cx = cph(loop_cx) * 180 / pi
meas ac unity_cx WHEN loop_magnitude_cx=1 FALL=1
meas ac phase_cx FIND loop_phase_cx AT=unity_cx
let margin_cx = 180 + phase_cx
set margin_cx = $&margin_cx
let current_added = -i(vi_ladded) / (1 + i(vi_ladded))
let loop_added = (\{$voltage_plot\}.voltage_added * current_added - 1) / (\{$voltage_plot\}.voltage_added + current_added + 2)
let loop_magnitude_added = mag(loop_added)
let loop_phase_added = cph(loop_added) * 180 / pi
meas ac unity_added WHEN loop_magnitude_added=1 FALL=1
meas ac phase_added FIND loop_phase_added AT=unity_added
let margin_added = 180 + phase_added
set margin_added = $&margin_added

* output noise over the band a decision sees, referred to X by the gain
noise v(pre_ncx) vin_ncx dec 20 1000 100000000
let noise_cx = onoise_total / $gain_cx * 1e6
set noise_cx = $&noise_cx
noise v(pre_nadded) vin_nadded dec 20 1000 100000000
let noise_added = onoise_total / $gain_added * 1e6
set noise_added = $&noise_added

let margin_cx = $margin_cx
let noise_cx = $noise_cx
let margin_added = $margin_added
let noise_added = $noise_added
let least_margin = margin_cx
if margin_added < least_margin
  let least_margin = margin_added
end
let most_noise = noise_cx
if noise_added > most_noise
  let most_noise = noise_added
end
let gain = $gain_cx
echo \\"cmp_phase_margin_deg = $&least_margin\\"
echo \\"cmp_noise_uv = $&most_noise\\"
echo \\"cmp_phase_margin_cx_deg = $&margin_cx\\"
echo \\"cmp_noise_cx_uv = $&noise_cx\\"
echo \\"cmp_phase_margin_added_deg = $&margin_added\\"
echo \\"cmp_noise_added_uv = $&noise_added\\"
echo \\"cmp_gain = $&gain\\"
.endc
"}
