v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/capfe_cmp.sym.j2 (make).
* Edit the template or waitcalsizer/cmp_cell.py, not this file.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -{{ half_width }} -{{ half_height }} {{ half_width }} -{{ half_height }} {}
L 4 -{{ half_width }} {{ half_height }} {{ half_width }} {{ half_height }} {}
L 4 -{{ half_width }} -{{ half_height }} -{{ half_width }} {{ half_height }} {}
L 4 {{ half_width }} -{{ half_height }} {{ half_width }} {{ half_height }} {}
{% for pin in pins %}L 7 {{ pin.x }} {{ pin.y }} {{ pin.end }} {{ pin.y }} {}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
T {{ "{%s}" % pin.name }} {{ pin.text_x }} {{ pin.y - 6 }} 0 {{ pin.flip }} 0.2 0.2 {}
{% endfor %}T {@symname} -{{ half_width - 10 }} -{{ half_height + 30 }} 0 0 0.3 0.3 {}
T {@name} -{{ half_width - 10 }} {{ half_height + 10 }} 0 0 0.2 0.2 {}
