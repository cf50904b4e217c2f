* gm/ID sweep of {{ device }} at {{ corner }}, {{ temperature }} C, W = {{ width }} um, L = {{ length }} um
.lib cornerMOShv.lib {{ corner }}
.temp {{ temperature }}

{% if polarity == "n" -%}
Vds d 0 {{ vds }}
Vgs g 0 0
XM1 d g 0 0 {{ device }} w={{ width }}u l={{ length }}u ng=1
{%- else -%}
* PMOS mirrored: source and bulk at VDD, Vgs drives the source-gate voltage
Vdd s 0 {{ vdd }}
Vds s d {{ vds }}
Vgs s g 0
XM1 d g s s {{ device }} w={{ width }}u l={{ length }}u ng=1
{%- endif %}

.save {% for name in quantities %}@{{ instance }}[{{ name }}] {% endfor %}

.control
set num_threads=1
option numdgt=7
set wr_singlescale
set wr_vecnames
dc Vgs 0 {{ vdd }} {{ step }}
wrdata {{ table }}{% for name in quantities %} @{{ instance }}[{{ name }}]{% endfor %}
.endc
.end
