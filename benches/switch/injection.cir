* S3 charge injection: sg13_hv_nmos W = {{ width }} um, L = {{ length }} um opening on C_X = {{ cx }} F at {{ corner }}, VDD = {{ vdd }} V, {{ temperature }} C
.lib cornerMOShv.lib {{ process }}
.temp {{ temperature }}

* preamplifier output as an ideal source at VDD/2
VOUT out 0 {{ channel }}
VG g 0 PULSE({{ vdd }} 0 {{ delay }} {{ fall }} {{ fall }} 1 2)
XM1 out g x 0 sg13_hv_nmos w={{ width }}u l={{ length }}u ng=1 m=1
CX x 0 {{ cx }}

.control
set num_threads=1
tran {{ time_step }} {{ stop }} 0 {{ time_step }}
* X is measured from VDD/2 because meas rounds its results to seven digits and the step is near
* a thousandth of VDD/2
let vx = v(x) - v(out)
meas tran vx_before FIND vx AT={{ before }}
meas tran vx_after FIND vx AT={{ after }}
meas tran vx_late FIND vx AT={{ stop }}
let vx_step = vx_after - vx_before
let vx_drift = vx_late - vx_after
let qx = {{ cx }} * vx_step
echo "vx_before_v = $&vx_before"
echo "step_v = $&vx_step"
echo "drift_v = $&vx_drift"
echo "charge_c = $&qx"
.endc
.end
