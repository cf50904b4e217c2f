{% for cell in cells %}C {{ "{%s}" % cell.symbol }} {{ cell.x }} {{ cell.y }} 0 0 {name={{ cell.name }}}
{% for label in cell.labels %}C {lab_pin.sym} {{ label.x }} {{ label.y }} 0 {{ label.flip }} {name={{ label.name }} sig_type=std_logic lab={{ label.net }}}
{% endfor %}{% endfor %}{% for part in parts %}C {{ "{%s}" % part.symbol }} {{ part.x }} {{ part.y }} 0 0 {name={{ part.name }} value="{{ part.value }}"{% if part.symbol in ("capa.sym", "ind.sym") %} m=1{% endif %}{% if part.symbol == "vsource.sym" %} savecurrent=false{% endif %}}
C {lab_pin.sym} {{ part.x }} {{ part.y - 30 }} 0 1 {name=l{{ part.name }}p sig_type=std_logic lab={{ part.top }}}
C {lab_pin.sym} {{ part.x }} {{ part.y + 30 }} 0 1 {name=l{{ part.name }}m sig_type=std_logic lab={{ part.bottom }}}
{% endfor %}{% for switch in switches %}C {switch_ngspice.sym} {{ switch.x }} {{ switch.y }} 0 0 {name={{ switch.name }} model={{ switch.model }}}
C {lab_pin.sym} {{ switch.x }} {{ switch.y - 30 }} 0 1 {name=l{{ switch.name }}p sig_type=std_logic lab={{ switch.top }}}
C {lab_pin.sym} {{ switch.x }} {{ switch.y + 30 }} 0 1 {name=l{{ switch.name }}m sig_type=std_logic lab={{ switch.bottom }}}
C {lab_pin.sym} {{ switch.x - 40 }} {{ switch.y }} 0 0 {name=l{{ switch.name }}c sig_type=std_logic lab={{ switch.control }}}
C {lab_pin.sym} {{ switch.x - 40 }} {{ switch.y + 20 }} 0 0 {name=l{{ switch.name }}r sig_type=std_logic lab={{ switch.reference }}}
{% endfor %}C {code_shown.sym} -600 -800 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
"}
