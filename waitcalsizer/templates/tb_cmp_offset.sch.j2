v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_cmp_offset.sch.j2 for {{ design }} (make).
* Edit the template or waitcalsizer/cmp_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_cmp_offset of {{ design }}: capfe_cmp alone with C_X {{ cx_ff }} fF on X (the sizing's C_X less the pair's input)} -600 -400 0 0 0.4 0.4 {}
T {SBAL balances X onto PRE while CLOSE is high, so HOLD samples PRE there when RST falls. X then floats, drops and ramps up slowly.} -600 -360 0 0 0.3 0.3 {}
T {The raw offset is X - VREF halfway between the last decision that finds X below and the first that finds it above.} -600 -330 0 0 0.3 0.3 {}
{% include "tb_cmp_parts.sch.j2" %}C {code_shown.sym} 400 -800 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd={{ vdd }}
.model balance sw vt=1 vh=0 ron=1k roff=1e15
.options {{ options }}
.control
set num_threads=1
tran 2n {{ stop }} 0 {{ max_step }}
meas tran supply FIND v(vdd) AT={{ supply_at }}
let half = supply / 2
let difference = v(x) - v(vref)
* CMP holds between decisions, so its first rise after the first decision marks the decision that flipped
meas tran flip WHEN v(cmp)=half RISE=1 FROM={{ after_first }}
let edge = {{ first }} + floor((flip - {{ first }}) / {{ period }}) * {{ period }}
let between = edge - {{ period }} / 2
meas tran offset FIND difference AT=$&between
let offset_mv = offset * 1e3
echo \\"cmp_offset_mv = $&offset_mv\\"
.endc
"}
