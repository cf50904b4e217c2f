v {xschem version=3.4.5 file_version=1.2
* Written by waitcalsizer from waitcalsizer/templates/tb_measure.sch.j2 for {{ design }} (make).
* Edit the template or waitcalsizer/measure_bench.py, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {tb_measure of {{ design }}: capfe with the sequencer through d_cosim at a {{ clock_khz }} kHz bit clock, measurements {{ cases }}} -600 -800 0 0 0.4 0.4 {}
T {X carries the design's parasitic Cp of {{ cp_ff }} fF and C_trim of {{ c_trim_ff }} fF, stepped by {{ trim_pct }} % of VDD. The codes of each measurement are read after its done.} -600 -760 0 0 0.3 0.3 {}
T {xtruth is the truth meter's capfe. Its X is held by an ideal charge amplifier in the NGSPICE block, which also holds the trim, planted and 500 fF elements.} -600 -720 0 0 0.3 0.3 {}
T {The sequencer's lines in the NGSPICE block drive these nets; the pins tell xschem so.} -600 -680 0 0 0.3 0.3 {}
{% for net in driven %}C {ipin.sym} -800 {{ loop.index0 * 40 - 600 }} 0 0 {name=p{{ loop.index }} lab={{ net }}}
{% endfor %}{% include "tb_cmp_parts.sch.j2" %}C {code_shown.sym} 400 -1200 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd={{ vdd }}
{{ bridge }}
{{ bench }}
.options {{ options }}
.control
set num_threads=1
tran {{ time_step }} {{ stop }} 0 {{ max_step }}
{{ read }}
.endc
"}
