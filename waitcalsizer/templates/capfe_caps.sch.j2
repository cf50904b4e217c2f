v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/capfe_caps.sch.j2 for {{ design }} (make schematics).
* Edit the template or the sizing, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {capfe_caps of {{ design }}: {{ counts.cr }} units Cr, {{ counts.cs }} units Cs, {{ counts.cc }} units C_C, {{ dummies }} dummies, unit {{ "%.3f" % unit_ff }} fF ({{ side }} um square)} 0 -160 0 0 0.4 0.4 {}
{% for port in ports %}C {iopin.sym} {{ -200 }} {{ loop.index0 * 40 }} 0 0 {name=p{{ loop.index }} lab={{ port }}}
{% endfor %}{% for unit in units %}C {sg13g2_pr/cap_cmim.sym} {{ unit.x }} {{ unit.y }} 0 0 {name={{ unit.name }}
model=cap_cmim
w={{ side }}e-6
l={{ side }}e-6
m=1
spiceprefix=X}
C {lab_pin.sym} {{ unit.x }} {{ unit.y - 30 }} 0 0 {name=l{{ loop.index }}t sig_type=std_logic lab={{ unit.top }}}
C {lab_pin.sym} {{ unit.x }} {{ unit.y + 30 }} 0 0 {name=l{{ loop.index }}b sig_type=std_logic lab={{ unit.bottom }}}
{% endfor %}
