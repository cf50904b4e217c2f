* capfe_switch S3 and S_V charge at {{ corner }}: {{ process }}, {{ cap }}, VDD = {{ vdd }} V, {{ temperature }} C, RST falls in {{ fall }} s
.lib cornerMOShv.lib {{ process }}
.lib cornerCAP.lib {{ cap }}
.include capfe_switch.spice
.temp {{ temperature }}

* supply and inputs, RST falls at {{ delay }} s
VDD vdd 0 {{ vdd }}
VRST rst 0 PULSE({{ vdd }} 0 {{ delay }} {{ fall }} {{ fall }} 1 2)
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
tran {{ time_step }} {{ stop }} 0 {{ time_step }}
* both nodes are measured from PRE because meas keeps seven digits
let vx = v(x) - v(pre)
let vr = v(vref) - v(pre)
meas tran x_before FIND vx AT={{ before }}
meas tran x_after FIND vx AT={{ after }}
meas tran x_late FIND vx AT={{ stop }}
meas tran r_before FIND vr AT={{ before }}
meas tran r_after FIND vr AT={{ after }}
meas tran r_late FIND vr AT={{ stop }}
let x_step = x_after - x_before
let x_drift = x_late - x_after
let r_step = r_after - r_before
let r_drift = r_late - r_after
echo "x_before_v = $&x_before"
echo "x_step_v = $&x_step"
echo "x_drift_v = $&x_drift"
echo "vref_before_v = $&r_before"
echo "vref_step_v = $&r_step"
echo "vref_drift_v = $&r_drift"

ac lin 1 {{ test_hz }} {{ test_hz }}
let hold_c = mag(i(vhold)) / (2 * pi * {{ test_hz }})
echo "hold_f = $&hold_c"
.endc
.end
