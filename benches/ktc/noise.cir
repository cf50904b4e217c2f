* kT/C study: noise of a capacitor sampled through a resistor, static case
VIN in 0 DC 0 AC 1
R1 in x {{ resistance_ohm }}
C1 x 0 {{ capacitance_f }}
.options temp={{ temperature_c }}

.control
set num_threads=1
noise v(x) VIN dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
setplot noise2
echo "onoise_total_v = $&onoise_total"
.endc
.end
