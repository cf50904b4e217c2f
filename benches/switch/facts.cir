* S3 facts: operating point of sg13_hv_nmos at {{ corner }}, VDD = {{ vdd }} V, {{ temperature }} C
.lib cornerMOShv.lib {{ process }}
.temp {{ temperature }}

* switch closed, channel at VDD/2, body at 0
VD d 0 {{ channel }}
VS s 0 {{ channel }}
VG g 0 {{ vdd }}
XM1 d g s 0 sg13_hv_nmos w={{ width }}u l={{ length }}u ng=1 m=1

.control
set num_threads=1
op
{%- for name in quantities %}
echo "{{ name }} = $&@n.xm1.nsg13_hv_nmos[{{ name }}]"
{%- endfor %}
.endc
.end
