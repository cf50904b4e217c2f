v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_measure.sch.j2 for {{ design }} (make).
* Edit the template or waitcalsizer/measure_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_measure of {{ design }}: capfe with the sequencer through d_cosim, {{ measurements }} merged measurement at a {{ clock_khz }} kHz bit clock} -600 -800 0 0 0.4 0.4 {}
T {X carries the design's parasitic Cp of {{ cp_ff }} fF. The sequencer starts on the first rising bit clock, and the codes are read after done.} -600 -760 0 0 0.3 0.3 {}
T {The sequencer's lines in the NGSPICE block drive these nets; the pins tell xschem so.} -600 -720 0 0 0.3 0.3 {}
{% for net in driven %}C {ipin.sym} -800 {{ loop.index0 * 40 - 600 }} 0 0 {name=p{{ loop.index }} lab={{ net }}}
{% endfor %}{% include "tb_cmp_parts.sch.j2" %}C {code_shown.sym} 400 -1200 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd={{ vdd }}
{{ bridge }}
.options {{ options }}
.control
set num_threads=1
tran {{ time_step }} {{ stop }} 0 {{ max_step }}
{{ read }}
meas tran started WHEN v(seq_busy)=0.5 RISE=1
meas tran ended WHEN v(seq_done)=0.5 RISE=1
let t_meas_us = (ended - started) * 1e6
echo \\"t_meas_us = $&t_meas_us\\"
* a flagged reading prints no value
if flag_window = 0
  if flag_end = 0
    let reading_lsb = code_cal - code_meas
    echo \\"reading_lsb = $&reading_lsb\\"
  end
end
.endc
"}
