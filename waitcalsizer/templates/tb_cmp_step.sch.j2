v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_cmp_step.sch.j2 for {{ design }} (make).
* Edit the template or waitcalsizer/cmp_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_cmp_step of {{ design }}: capfe_cmp reset through S3 of capfe_switch onto C_X {{ cx_ff }} fF and C_X + 500 fF ({{ cx_added_ff }} fF), the sizing's values less the pair's input} -600 -800 0 0 0.4 0.4 {}
T {Each copy gets charge through bench capacitors from sources that swing between VSS and VDD. One LSB is {{ lsb_ff }} fF times VDD.} -600 -760 0 0 0.3 0.3 {}
T {CNU and CND null the charge that RST leaves on X, CO overdrives X the other way and CS steps it the copy's own way.} -600 -730 0 0 0.3 0.3 {}
{% include "tb_cmp_parts.sch.j2" %}C {code_shown.sym} 400 -1200 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd={{ vdd }}
.options {{ options }}
.control
set num_threads=1
let lsb = {{ lsb_ff }}e-15
{% for copy in copies %}let null_low_{{ copy.tag }} = 0
let null_high_{{ copy.tag }} = {{ 2 * null_span }}
let step_low_{{ copy.tag }} = 0
let step_high_{{ copy.tag }} = {{ step_top }}
let resolved_{{ copy.tag }} = 0
{% endfor %}
* null: the charge after the release at which the first decision flips
let search = 0
while search < {{ null_searches }}
{% for copy in copies %}  let null_middle_{{ copy.tag }} = (null_low_{{ copy.tag }} + null_high_{{ copy.tag }}) / 2
  alter cnu_{{ copy.tag }} = null_middle_{{ copy.tag }} * lsb
{% endfor %}  tran 2n {{ first_stop }} 0 {{ max_step }}
  meas tran supply FIND v(vdd) AT={{ first_read }}
  let half = supply / 2
{% for copy in copies %}  meas tran first_{{ copy.tag }} FIND v(cmp_{{ copy.tag }}) AT={{ first_read }}
  if first_{{ copy.tag }} > half
    let null_high_{{ copy.tag }} = null_middle_{{ copy.tag }}
  else
    let null_low_{{ copy.tag }} = null_middle_{{ copy.tag }}
  end
{% endfor %}  destroy all
  let search = search + 1
end
let nulled = 1
{% for copy in copies %}if null_low_{{ copy.tag }} = 0
  let nulled = 0
end
if null_high_{{ copy.tag }} = {{ 2 * null_span }}
  let nulled = 0
end
let null_{{ copy.tag }} = (null_low_{{ copy.tag }} + null_high_{{ copy.tag }}) / 2
alter cnu_{{ copy.tag }} = null_{{ copy.tag }} * lsb
{% endfor %}
* PRE's move half an LSB either way from the null
{% for copy in copies %}alter cs_{{ copy.tag }} = 0.5 * lsb
{% endfor %}tran 2n {{ second_stop }} 0 {{ max_step }}
{% for copy in copies %}meas tran before_{{ copy.tag }} FIND v(pre_{{ copy.tag }}) AT={{ move_from }}
meas tran after_{{ copy.tag }} FIND v(pre_{{ copy.tag }}) AT={{ move_to }}
{% endfor %}{% for group in groups %}let move_{{ group }} = ((after_{{ group }}_down - after_{{ group }}_up) - (before_{{ group }}_down - before_{{ group }}_up)) / 2 * 1e3
set move_{{ group }} = $&move_{{ group }}
{% endfor %}destroy all
{% for group in groups %}let move_{{ group }} = $move_{{ group }}
{% endfor %}
* least step past the null that is resolved after an overdrive the other way
{% for copy in copies %}alter co_{{ copy.tag }} = {{ overdrive }} * lsb
{% endfor %}let search = 0
while search < {{ step_searches }}
{% for copy in copies %}  if search = 0
    let step_middle_{{ copy.tag }} = step_high_{{ copy.tag }}
  else
    let step_middle_{{ copy.tag }} = (step_low_{{ copy.tag }} + step_high_{{ copy.tag }}) / 2
  end
  alter cs_{{ copy.tag }} = ({{ overdrive }} + step_middle_{{ copy.tag }}) * lsb
{% endfor %}  tran 2n {{ second_stop }} 0 {{ max_step }}
  meas tran supply FIND v(vdd) AT={{ second_read }}
  let half = supply / 2
{% for copy in copies %}  meas tran second_{{ copy.tag }} FIND v(cmp_{{ copy.tag }}) AT={{ second_read }}
  if second_{{ copy.tag }} {{ ">" if copy.up else "<" }} half
    let step_high_{{ copy.tag }} = step_middle_{{ copy.tag }}
    if search = 0
      let resolved_{{ copy.tag }} = 1
    end
  else
    let step_low_{{ copy.tag }} = step_middle_{{ copy.tag }}
  end
{% endfor %}  destroy all
  let search = search + 1
end
let resolved = 1
{% for copy in copies %}let step_{{ copy.tag }} = step_high_{{ copy.tag }}
if resolved_{{ copy.tag }} = 0
  let resolved = 0
end
{% endfor %}{{ pick_move }}{{ pick_step }}let ratio = least_move / {{ latch_noise_mv }}
{% for group in groups %}let null_{{ group }}_lsb = null_{{ group }}_up - {{ null_span }}
echo \\"cmp_null_{{ group }}_lsb = $&null_{{ group }}_lsb\\"
echo \\"cmp_pre_move_{{ group }}_mv = $&move_{{ group }}\\"
{% endfor %}
* a search that does not find its threshold prints no figure, so its rows fail
if nulled = 1
  echo \\"cmp_pre_move_ratio = $&ratio\\"
  if resolved = 1
    echo \\"cmp_step_lsb = $&most_step\\"
  else
    echo \\"unresolved: a step of {{ step_top }} LSB is not resolved after an overdrive of {{ overdrive }} LSB\\"
  end
else
  echo \\"unresolved: the null is outside {{ null_span }} LSB either way\\"
end
.endc
"}
