* capfe_switch VCM generator at {{ corner }}: {{ process }}, {{ cap }}, VDD = {{ vdd }} V, {{ temperature }} C, RST = 1, drivers idle
.lib cornerMOShv.lib {{ process }}
.lib cornerCAP.lib {{ cap }}
.include capfe_switch.spice
.temp {{ temperature }}

* supply and static inputs
VDD vdd 0 {{ vdd }} ac 1
VRST rst 0 {{ vdd }}
VPHIR phi_r 0 0
VPHIS phi_s 0 {{ vdd }}

* bench stand-ins: preamplifier output on PRE, node X, and the DAC on D
VPRE pre 0 {{ half }}
CX x 0 {{ cx }}
CD d 0 {{ cd }}

XDUT {{ nets }} capfe_switch

* bench copy of C_H, for its value at this corner
VHOLD hold 0 0 ac 1
XHOLD hold 0 cap_cmim w={{ hold_w }} l={{ hold_l }}

.control
set num_threads=1
op
let vcm = v(xdut.{{ vcm_net }})
let vref = v(vref)
let idd = -i(vdd)
let stack = @n.xdut.{{ diode }}.nsg13_hv_nmos[ids]
echo "vcm_v = $&vcm"
echo "vref_v = $&vref"
echo "idd_a = $&idd"
echo "stack_a = $&stack"

* the per-source totals of noise2 are summed in Python to split flicker from thermal noise
noise v(vref) vdd dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }} 1
setplot noise2
print all

ac lin 1 {{ test_hz }} {{ test_hz }}
let hold_c = mag(i(vhold)) / (2 * pi * {{ test_hz }})
echo "hold_f = $&hold_c"
.endc
.end
