* mismatch of {{ samples }} cap_cmim pairs, W = {{ width }} um, L = {{ length }} um, seed {{ seed }}
.lib cornerCAP.lib {{ corner }}
.option seed={{ seed }}

* each unit returns its charging current through its own ammeter
Vin in 0 dc 0 ac 1
{% for index in range(samples) -%}
XCA{{ index }} in ta{{ index }} cap_cmim w={{ width }}u l={{ length }}u
Vma{{ index }} ta{{ index }} 0 0
XCB{{ index }} in tb{{ index }} cap_cmim w={{ width }}u l={{ length }}u
Vmb{{ index }} tb{{ index }} 0 0
{% endfor %}
.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
{% for index in range(samples) -%}
let ca_{{ index }} = mag(i(vma{{ index }})) / (2 * pi * {{ frequency }})
let cb_{{ index }} = mag(i(vmb{{ index }})) / (2 * pi * {{ frequency }})
print ca_{{ index }} cb_{{ index }}
{% endfor -%}
.endc
.end
