v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/capfe.sch.j2 for {{ design }} (make schematics).
* Edit the template or waitcalsizer/top_cell.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {capfe of {{ design }}: capfe_caps, capfe_switch, capfe_dac and capfe_cmp joined at X, D, PRE, VREF, BR and BS} -400 -400 0 0 0.4 0.4 {}
{% for pin in pins %}C {{ "{%s.sym}" % pin.symbol }} -600 {{ loop.index0 * 40 - 300 }} 0 0 {name=p{{ loop.index }} lab={{ pin.name }}}
{% endfor %}{% for cell in cells %}C {{ "{%s}" % cell.symbol }} {{ cell.x }} {{ cell.y }} 0 0 {name={{ cell.name }}}
{% for label in cell.labels %}C {lab_pin.sym} {{ label.x }} {{ label.y }} 0 {{ label.flip }} {name={{ label.name }} sig_type=std_logic lab={{ label.net }}}
{% endfor %}{% endfor %}
