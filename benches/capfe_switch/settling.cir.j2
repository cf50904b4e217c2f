* capfe_switch X settling through S3 at {{ corner }}: {{ process }}, {{ cap }}, VDD = {{ vdd }} V, {{ temperature }} C, RST = 1, X from {{ offset }} V about PRE
.lib cornerMOShv.lib {{ process }}
.lib cornerCAP.lib {{ cap }}
.include capfe_switch.spice
.temp {{ temperature }}
* The band is a few microvolts, so vntol is set well under it. X is held by .ic against S3 in the
* operating point and let go at time 0.
.options vntol=1e-9

* supply and static inputs
VDD vdd 0 {{ vdd }}
VRST rst 0 {{ vdd }}
VPHIR phi_r 0 0
VPHIS phi_s 0 {{ vdd }}

* bench stand-ins: preamplifier output on PRE, node X with 500 fF added, and the DAC on D
VPRE pre 0 {{ half }}
CX x 0 {{ cx }}
CD d 0 {{ cd }}
.ic v(x)={{ start }}

XDUT {{ nets }} capfe_switch

.control
set num_threads=1
tran {{ time_step }} {{ stop }} 0 {{ max_step }}
* X and PRE for the settling time in Python
set filetype=binary
write {{ raw }} v(x) v(pre)
* X is measured from PRE because meas keeps seven digits
let gap = v(x) - v(pre)
meas tran before FIND gap AT=0
meas tran final FIND gap AT={{ stop }}
let miss = abs(gap - final)
meas tran last WHEN miss={{ band }} CROSS=LAST
echo "start_v = $&before"
echo "final_v = $&final"
echo "settle_s = $&last"
.endc
.end
