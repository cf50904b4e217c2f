v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/capfe_dac.sch.j2 for {{ design }} (make schematics).
* Edit the template, waitcalsizer/dac_cell.py or the sizing, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {capfe_dac of {{ design }}: {{ active }} active units, {{ dummies }} dummies, unit {{ "%.3f" % unit_ff }} fF ({{ side }} um square), {{ devices | length }} driver devices} 0 -{{ top + 160 }} 0 0 0.4 0.4 {}
{% for pin in pins %}C {{ "{%s.sym}" % pin.symbol }} -400 {{ loop.index0 * 40 }} 0 0 {name=p{{ loop.index }} lab={{ pin.name }}}
{% endfor %}{% for unit in units %}C {sg13g2_pr/cap_cmim.sym} {{ unit.x }} {{ unit.y }} 0 0 {name={{ unit.name }}
model=cap_cmim
w={{ side }}e-6
l={{ side }}e-6
m=1
spiceprefix=X}
C {lab_pin.sym} {{ unit.x }} {{ unit.y - 30 }} 0 0 {name=l{{ unit.name }}t sig_type=std_logic lab={{ unit.top }}}
C {lab_pin.sym} {{ unit.x }} {{ unit.y + 30 }} 0 0 {name=l{{ unit.name }}b sig_type=std_logic lab={{ unit.bottom }}}
{% endfor %}{% for device in devices %}C {sg13g2_pr/{{ device.symbol }}.sym} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }}
l={{ device.l }}u
w={{ device.w }}u
ng={{ device.ng }}
m=1
model={{ device.symbol }}
spiceprefix=X
}
{% for label in device.labels %}C {lab_pin.sym} {{ label.x }} {{ label.y }} 0 {{ 0 if label.key == "g" else 1 }} {name=l{{ device.name }}{{ label.key }} sig_type=std_logic lab={{ label.net }}}
{% endfor %}{% endfor %}
