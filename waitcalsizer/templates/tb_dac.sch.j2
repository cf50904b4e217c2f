v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_dac.sch.j2 for {{ design }} (make).
* Edit the template or waitcalsizer/dac_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_dac of {{ design }}: capfe_dac with C_C {{ cc_ff }} fF (as drawn) in series with C_X {{ cx_ff }} fF on D} -400 -400 0 0 0.4 0.4 {}
T {D and X are held at VDD/2 while RST is high, then the code steps from {{ hold_code }} through {{ step_codes }} and stays for the drift window} -400 -360 0 0 0.3 0.3 {}
C {capfe_dac.sym} 0 0 0 0 {name=xdut}
{% for pin in dut_pins %}C {lab_pin.sym} {{ pin.x }} {{ pin.y }} 0 {{ pin.flip }} {name=ldut{{ loop.index }} sig_type=std_logic lab={{ pin.net }}}
{% endfor %}
C {switch_ngspice.sym} 400 0 0 0 {name=SD model=hold}
C {lab_pin.sym} 400 -30 0 1 {name=lsdp sig_type=std_logic lab=d}
C {lab_pin.sym} 400 30 0 1 {name=lsdm sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 0 0 0 {name=lsdc sig_type=std_logic lab=rst}
C {lab_pin.sym} 360 20 0 0 {name=lsdg sig_type=std_logic lab=GND}
C {capa.sym} 560 0 0 0 {name=CC value={{ cc }} m=1}
C {lab_pin.sym} 560 -30 0 1 {name=lccp sig_type=std_logic lab=d}
C {lab_pin.sym} 560 30 0 1 {name=lccm sig_type=std_logic lab=x}
C {capa.sym} 680 0 0 0 {name=CX value={{ cx }} m=1}
C {lab_pin.sym} 680 -30 0 1 {name=lcxp sig_type=std_logic lab=x}
C {gnd.sym} 680 30 0 0 {name=lcxm lab=GND}
C {switch_ngspice.sym} 840 0 0 0 {name=SX model=hold}
C {lab_pin.sym} 840 -30 0 1 {name=lsxp sig_type=std_logic lab=x}
C {lab_pin.sym} 840 30 0 1 {name=lsxm sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 0 0 0 {name=lsxc sig_type=std_logic lab=rst}
C {lab_pin.sym} 800 20 0 0 {name=lsxg sig_type=std_logic lab=GND}
{% for source in sources %}C {vsource.sym} {{ source.x }} {{ source.y }} 0 0 {name={{ source.name }} value="{{ source.value }}" savecurrent=false}
C {lab_pin.sym} {{ source.x }} {{ source.y - 30 }} 0 1 {name=l{{ source.name }}p sig_type=std_logic lab={{ source.net }}}
C {gnd.sym} {{ source.x }} {{ source.y + 30 }} 0 0 {name=l{{ source.name }}m lab=GND}
{% endfor %}
C {code_shown.sym} -400 600 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 600 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd={{ vdd }}
* bench switches of D and X to VCM, closed while RST is high
.model hold sw vt=1 vh=0 ron=1 roff=1e15
* cap_cmim's 55 mOhm makes a floating node wander with the step, least with these options
.options method={{ method }}
.control
set num_threads=1
tran {{ time_step }} {{ stop }} 0 {{ max_step }}
* levels a fixed time after each edge
{% for level in levels %}meas tran {{ level.name }} FIND v(d) AT={{ level.at }}
{% endfor %}let lsb = ({{ high_level }} - {{ low_level }}) / {{ span_codes }}
let msb_step = ({{ msb_after }} - {{ msb_before }}) / lsb
let lsb_uv = lsb * 1e6
* drift with nothing switching, from the last level to the end of the run
let drift = ({{ drift_end }} - {{ drift_start }}) / lsb
* settling after the MSB edge, against the level of code 512
let miss = abs(v(d) - {{ msb_after }}) / lsb
* the miss is cut off at the level's time, so that the next edge is not counted
let window = miss * (time lt {{ msb_level_at }})
meas tran settled WHEN window={{ band }} CROSS=LAST
let settle_ns = (settled - {{ msb_edge }}) * 1e9
echo \\"dac_msb_step_lsb = $&msb_step\\"
echo \\"dac_lsb_uv = $&lsb_uv\\"
echo \\"dac_settle_ns = $&settle_ns\\"
echo \\"dac_drift_lsb = $&drift\\"
.endc
"}
