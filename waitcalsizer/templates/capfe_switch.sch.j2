v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/capfe_switch.sch.j2 (make schematics).
* Edit the template or the sizes in waitcalsizer/switch_cell.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {capfe_switch: S3, S_D and S_V, the Cr and Cs bottom-plate drivers, the VCM divider and C_H {{ hold.side }} um square ({{ "%.1f" % hold_ff }} fF against C_X {{ "%.1f" % cx_ff }} fF)} 0 -160 0 0 0.4 0.4 {}
{% for pin in pins %}C {{ "{%s.sym}" % pin.symbol }} -200 {{ loop.index0 * 40 }} 0 0 {name=p{{ loop.index }} lab={{ pin.name }}}
{% endfor %}{% for device in devices %}C {sg13g2_pr/{{ device.symbol }}.sym} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }}
l={{ device.l }}u
w={{ device.w }}u
ng={{ device.ng }}
m=1
model={{ device.symbol }}
spiceprefix=X
}
{% for label in device.labels %}C {lab_pin.sym} {{ label.x }} {{ label.y }} 0 {{ 0 if label.key == "g" else 1 }} {name=l{{ device.name }}{{ label.key }} sig_type=std_logic lab={{ label.net }}}
{% endfor %}{% endfor %}C {sg13g2_pr/cap_cmim.sym} {{ hold.x }} {{ hold.y }} 0 0 {name={{ hold.name }}
model=cap_cmim
w={{ hold.side }}e-6
l={{ hold.side }}e-6
m=1
spiceprefix=X}
C {lab_pin.sym} {{ hold.x }} {{ hold.y - 30 }} 0 0 {name=lht sig_type=std_logic lab={{ hold.top }}}
C {lab_pin.sym} {{ hold.x }} {{ hold.y + 30 }} 0 0 {name=lhb sig_type=std_logic lab={{ hold.bottom }}}
