v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_cmp_ac.sch.j2 for {{ design }} (make).
* Edit the template or waitcalsizer/cmp_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_cmp_ac of {{ design }}: the reset loop and the preamplifier's noise on C_X {{ cx_ff }} fF and C_X + 500 fF ({{ cx_added_ff }} fF), the sizing's values less the pair's input} -600 -400 0 0 0.4 0.4 {}
T {Left: capfe_switch closes S3 around capfe_cmp, with RST high. VI and II inject at the gate of the X side for the loop gain.} -600 -360 0 0 0.3 0.3 {}
T {Right: X floats at its reset point with RST low. LDC closes the loop at DC only, and VIN drives X through CIN for the gain to PRE.} -600 -330 0 0 0.3 0.3 {}
{% include "tb_cmp_parts.sch.j2" %}C {code_shown.sym} 400 -800 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd={{ vdd }}
* HOLD floats in the noise copies, so every node gets a path to ground. Its noise at X is under 1.2 uV.
.options rshunt={{ rshunt }}
.control
set num_threads=1
op

* voltage injection, and the gain from X to PRE with X floating
ac dec {{ points }} {{ start }} {{ stop }}
set voltage_plot = $curplot
{% for tag in copies %}let voltage_{{ tag }} = -v(xs_l{{ tag }}) / v(x_l{{ tag }})
let gain_curve_{{ tag }} = mag(v(pre_n{{ tag }}) / v(x_n{{ tag }}))
meas ac gain_{{ tag }} FIND gain_curve_{{ tag }} AT={{ noise_start }}
set gain_{{ tag }} = $&gain_{{ tag }}
alter vi_l{{ tag }} acmag = 0
alter ii_l{{ tag }} acmag = 1
{% endfor %}
* current injection, then the loop gain of both
ac dec {{ points }} {{ start }} {{ stop }}
{% for tag in copies %}let current_{{ tag }} = -i(vi_l{{ tag }}) / (1 + i(vi_l{{ tag }}))
let loop_{{ tag }} = (\{$voltage_plot\}.voltage_{{ tag }} * current_{{ tag }} - 1) / (\{$voltage_plot\}.voltage_{{ tag }} + current_{{ tag }} + 2)
let loop_magnitude_{{ tag }} = mag(loop_{{ tag }})
let loop_phase_{{ tag }} = cph(loop_{{ tag }}) * 180 / pi
meas ac unity_{{ tag }} WHEN loop_magnitude_{{ tag }}=1 FALL=1
meas ac phase_{{ tag }} FIND loop_phase_{{ tag }} AT=unity_{{ tag }}
let margin_{{ tag }} = 180 + phase_{{ tag }}
set margin_{{ tag }} = $&margin_{{ tag }}
{% endfor %}
* output noise over the band a decision sees, referred to X by the gain
{% for tag in copies %}noise v(pre_n{{ tag }}) vin_n{{ tag }} dec {{ noise_points }} {{ noise_start }} {{ noise_stop }}
let noise_{{ tag }} = onoise_total / $gain_{{ tag }} * 1e6
set noise_{{ tag }} = $&noise_{{ tag }}
{% endfor %}
{% for tag in copies %}let margin_{{ tag }} = $margin_{{ tag }}
let noise_{{ tag }} = $noise_{{ tag }}
{% endfor %}{{ pick_margin }}{{ pick_noise }}let gain = $gain_cx
echo \\"cmp_phase_margin_deg = $&least_margin\\"
echo \\"cmp_noise_uv = $&most_noise\\"
{% for tag in copies %}echo \\"cmp_phase_margin_{{ tag }}_deg = $&margin_{{ tag }}\\"
echo \\"cmp_noise_{{ tag }}_uv = $&noise_{{ tag }}\\"
{% endfor %}echo \\"cmp_gain = $&gain\\"
.endc
"}
