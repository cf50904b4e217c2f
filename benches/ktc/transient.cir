* kT/C study: transient of a capacitor sampled through a resistor with the resistor's noise as a source
VIN in 0 DC 0
{%- if generator == "trnoise" %}
VNOISE in n1 DC 0 trnoise({{ sigma_v }} {{ step_s }} 0 0)
{%- else %}
VNOISE in n1 DC 0 trrandom(2 {{ step_s }} 0 {{ sigma_v }} 0)
{%- endif %}
R1 n1 x {{ resistance_ohm }}
C1 x 0 {{ capacitance_f }}
.options temp={{ temperature_c }}

* setseed reseeds the generator at once. In ngspice-45 a rndseed variable set here reaches neither
* trrandom nor trnoise, and trnoise follows no seed at all.
.control
set num_threads=1
set rndseed={{ seed }}
setseed {{ seed }}
save v(x)
tran {{ print_step_s }} {{ stop_s }} 0 {{ max_step_s }}
meas tran vx_rms RMS v(x) from={{ settle_s }} to={{ stop_s }}
meas tran vx_mean AVG v(x) from={{ settle_s }} to={{ stop_s }}
echo "vx_rms_v = $&vx_rms"
echo "vx_mean_v = $&vx_mean"
.endc
.end
