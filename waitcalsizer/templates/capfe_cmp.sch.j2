v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/capfe_cmp.sch.j2 (make schematics).
* Edit the template or waitcalsizer/cmp_cell.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {capfe_cmp: preamplifier, PRE held on HOLD and dynamic latch, {{ devices | length }} devices{% for mim in mims %}, {{ mim.name }} {{ mim.side }} um square ({{ "%.1f" % mim.ff }} fF) on {{ mim.top }}{% endfor %}} 0 -160 0 0 0.4 0.4 {}
{% for pin in pins %}C {{ "{%s.sym}" % pin.symbol }} -400 {{ loop.index0 * 40 }} 0 0 {name=p{{ loop.index }} lab={{ pin.name }}}
{% endfor %}{% for device in devices %}C {sg13g2_pr/{{ device.symbol }}.sym} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }}
l={{ device.l }}u
w={{ device.w }}u
ng={{ device.ng }}
m=1
model={{ device.symbol }}
spiceprefix=X
}
{% for label in device.labels %}C {lab_pin.sym} {{ label.x }} {{ label.y }} 0 {{ 0 if label.key == "g" else 1 }} {name=l{{ device.name }}{{ label.key }} sig_type=std_logic lab={{ label.net }}}
{% endfor %}{% endfor %}{% for mim in mims %}C {sg13g2_pr/cap_cmim.sym} {{ mim.x }} {{ mim.y }} 0 0 {name={{ mim.name }}
model=cap_cmim
w={{ mim.side }}e-6
l={{ mim.side }}e-6
m=1
spiceprefix=X}
C {lab_pin.sym} {{ mim.x }} {{ mim.y - 30 }} 0 0 {name=l{{ mim.name }}t sig_type=std_logic lab={{ mim.top }}}
C {lab_pin.sym} {{ mim.x }} {{ mim.y + 30 }} 0 0 {name=l{{ mim.name }}b sig_type=std_logic lab={{ mim.bottom }}}
{% endfor %}
