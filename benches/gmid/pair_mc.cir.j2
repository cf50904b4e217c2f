* mismatch of {{ samples }} {{ device }} pairs, W = {{ width }} um, L = {{ length }} um, {{ current }} uA each, seed {{ seed }}
.lib cornerMOShv.lib {{ corner }}
.temp {{ temperature }}
.option seed={{ seed }}

* the nodesets start every diode near its threshold and spare the operating point gmin stepping

{% if polarity == "n" -%}
{% for index in range(samples) -%}
Ia{{ index }} 0 a{{ index }} {{ current }}u
XA{{ index }} a{{ index }} a{{ index }} 0 0 {{ device }} w={{ width }}u l={{ length }}u ng=1
Ib{{ index }} 0 b{{ index }} {{ current }}u
XB{{ index }} b{{ index }} b{{ index }} 0 0 {{ device }} w={{ width }}u l={{ length }}u ng=1
.nodeset v(a{{ index }})={{ guess }} v(b{{ index }})={{ guess }}
{% endfor -%}
{%- else -%}
Vdd vdd 0 {{ vdd }}
{% for index in range(samples) -%}
Ia{{ index }} a{{ index }} 0 {{ current }}u
XA{{ index }} a{{ index }} a{{ index }} vdd vdd {{ device }} w={{ width }}u l={{ length }}u ng=1
Ib{{ index }} b{{ index }} 0 {{ current }}u
XB{{ index }} b{{ index }} b{{ index }} vdd vdd {{ device }} w={{ width }}u l={{ length }}u ng=1
.nodeset v(a{{ index }})={{ guess }} v(b{{ index }})={{ guess }}
{% endfor -%}
{%- endif %}

.control
set num_threads=1
op
{% for index in range(samples) -%}
let dvth_{{ index }} = @n.xa{{ index }}.n{{ device }}[vth] - @n.xb{{ index }}.n{{ device }}[vth]
let offset_{{ index }} = v(a{{ index }}) - v(b{{ index }})
print dvth_{{ index }} offset_{{ index }}
{% endfor -%}
.endc
.end
