# capfe_seq

capfe_seq is the sequencer and SAR register of capfe, written in Verilog-2005 (rtl/capfe_seq.v). It is not part of the signed-off block in this release. The benches run it inside ngspice through d_cosim on Icarus, and the same source is meant for synthesis from sg13g2_stdcell in the next release. One module runs a merged measurement of 23 clocks, subtracts the two codes and raises the two flags that make a reading invalid.

A measurement starts when `go` is high on a rising `clk` while the module is idle, and `mode` is sampled with it. The module holds capfe in reset for two clocks, runs the calibration SAR, changes the phases, runs the measurement SAR and returns to idle. Each SAR decides one bit per clock, MSB first. A trial bit is set at the start of its clock, the comparator decides on the rising strobe at mid-period, and on the next rising `clk` the bit is kept when `cmp` is 0 and cleared when `cmp` is 1.

| Mode | Sequence | Rest and calibration (PHI_R, PHI_S) | After the phase change | trim |
|---|---|---|---|---|
| 0 | sequence 1, merged | 0, 1 | 1, 0 | 0 |
| 1 | sequence 5, dual | 1, 0 | 0, 1 | 0 |
| 2 | trim measurement | 0, 1 | 0, 1 | steps from 0 to 1 |
| 3 | none | | | |

A `go` with mode 3 starts nothing, clears `done` and leaves the phases where they are.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | bit clock, one SAR decision per period |
| go | in | starts a measurement on a rising clk while idle |
| mode[1:0] | in | sequence of the measurement, sampled with go |
| cmp | in | comparator output, 1 when X is above its reset level |
| rst | out | capfe's RST |
| phi_r, phi_s | out | capfe's PHI_R and PHI_S |
| trim | out | step of the trim driver |
| strobe | out | capfe's CLK, high in the second half of each SAR clock |
| b[9:0] | out | DAC code, b[9] is the MSB |
| busy | out | a measurement is running |
| done | out | high from the end of a measurement until the next go |
| code_cal[9:0], code_meas[9:0] | out | the two SAR results, held until the next measurement stores new ones |
| diff[10:0] | out | code_cal - code_meas, two's complement |
| flag_window | out | code_cal lies outside WINDOW_LOW to WINDOW_HIGH |
| flag_end | out | code_cal or code_meas is 0 or 1023 |
| valid | out | done and neither flag |

| Parameter | Meaning |
|---|---|
| RESET_CODE | DAC code while idle and during reset |
| WINDOW_LOW, WINDOW_HIGH | calibration window, both ends inside |

Every parameter defaults to -1. A code outside 0 to 1023, or WINDOW_LOW above WINDOW_HIGH, instantiates an undefined module (capfe_seq_reset_code_parameter_missing_or_invalid or capfe_seq_window_parameter_missing_or_invalid), so iverilog fails and its message names the parameter. Note that iverilog rounds a fractional `-P` value into an integer parameter, which is why the Python build checks the codes first.

While idle the module holds RST high, the reset code on b, the strobe low, trim at 0 and the phases at the rest levels of the last mode (sequence 1's before the first go).

## Timing

Clock 0 begins on the rising clk that samples go. The table is for sequence 1.

| Clock | RST | PHI_R, PHI_S | b | strobe | On the rising clk that ends it |
|---|---|---|---|---|---|
| 0 | 1 | 0, 1 | reset code | low | |
| 1 | 1, falls at mid-period | 0, 1 | reset code | low | trial 512 |
| 2 | 0 | 0, 1 | 512 | second half | b[9] decided, b[8] set |
| 3 to 10 | 0 | 0, 1 | trials | second half | one bit decided, the next set |
| 11 | 0 | 0, 1 | trial of b[0] | second half | b[0] decided, code_cal stored |
| 12 | 0 | 1, 0 | code_cal | low | trial 512 |
| 13 to 21 | 0 | 1, 0 | trials | second half | one bit decided, the next set |
| 22 | 0 | 1, 0 | trial of b[0] | second half | code_meas stored, done, idle |
| idle | 1 | 0, 1 | reset code | low | |

RST falls half a clock before the first trial reaches the DAC. This is a deliberate exception to whole clocks: S3 and S_D are open before D moves, so the trial's charge stays on D instead of being taken by S_D while RST falls. The phase change keeps code_cal on the DAC for the same reason. A measurement takes 23 clocks, 230 us at 100 kHz. When `go` stays high, the next measurement starts one idle clock after `done`.

The strobe is `~clk` gated by a registered enable, so it rises on the falling clk at mid-period and falls on the next rising clk, where `cmp` is sampled. capfe's comparator holds CMP until its next decision, so the sample does not race the strobe.

The module has no reset port. Its output decodes read an unknown register as idle, so in simulation the outputs take their idle levels at time 0. In silicon these decodes are plain gates, and any power-up state returns to idle within 23 clocks.

## Flags

A reading is valid only when `valid` is high. flag_window marks a calibration code outside the window that the sizing derives from S3's and S_V's charge, kT/C and the latch. The fault of S3 eight times wider is meant to fail through this flag. flag_end marks any conversion that ended at code 0 or 1023, where the SAR could not follow X. A bench prints no value for a flagged reading.

## Build

`make designs` (and `make draw` for one design) compiles the module for each design with the codes of the sizing:

    python -m waitcalsizer.sequencer compile --sizing build/NAME/sizing.json --out build/NAME

It reads `codes.reset`, `codes.window_low` and `codes.window_high` from build/NAME/sizing.json and runs `iverilog -g2012 -P capfe_seq.RESET_CODE=...` into build/NAME/capfe_seq.vvp. A missing or non-integer code, a code outside 0 to 1023 or a window upside down stops it with the key named in one line and exit 2, and nothing is written. A failing iverilog stops it the same way, with iverilog's message.

| Design | Reset code | Window |
|---|---|---|
| capfe90 | 525 | 442 to 582 |
| capfe26 | 549 | 346 to 679 |

These codes come from `make designs` on the commit that adds this note.

## Benches through d_cosim

`waitcalsizer.sequencer.bridge_lines(vvp, reset_code)` returns the SPICE lines that put the compiled module between a bench's analog nets, and `read_lines(at)` the control-script lines that print `code_cal = N`, `code_meas = N`, `flag_window = 0|1`, `flag_end = 0|1` and `done = 0|1` at one time. `reading(values)` accepts them only as whole codes, flags of 0 or 1 and done at 1.

- The inputs (the bench's bit clock, go, mode and CMP) pass through adc_bridge with one threshold at half of {vdd}. A band between two thresholds hands Icarus an unknown on every edge, and 0 to x to 1 counts as two rising edges, which doubled every clock in a probe.
- Every output passes through dac_bridge as a 0 / 1 V node. E sources scale RST, PHI_R, PHI_S, the strobe (onto capfe's CLK) and B9 to B0 to exactly 0 and {vdd}. trim stays a 0 / 1 V node, which the bench scales by its trim ratio. Codes and flags are the nodes seq_code_cal9 to seq_code_cal0, seq_code_meas9 to seq_code_meas0, seq_flag_window, seq_flag_end and seq_done.
- d_cosim's outputs read 0 V at the operating point and reach the module's levels one output delay (1 ns) after time 0. The E sources therefore hold the idle levels (RST high, the reset code) until 10 ns, so the operating point has X and D in reset. A bench must not raise go before 11 ns.
- d_cosim takes the inputs and then the outputs, each in the order of the port list, and a bus left index first (b[9] first). This was found on ngspice-45 with a probe module whose buses had known values.
- The module runs once per ngspice process. A second analysis in the same run (an op before the tran was probed) prints "This VVP simulation has already run and can not be reused", and the run fails. A Monte Carlo loop over several transients in one control script cannot work, so each sample needs its own run.
- A bit that the module leaves unknown reads 0.5 V. A register that is unknown from time 0 and never changes reads 0 V, because no event reaches ngspice, so a bench must check done.
- `$display` does not reach ngspice's log. `$fdisplay` to a file does.

The shim is /usr/local/lib/ngspice/ivlng.so beside ngspice 45, built with the Icarus 13 that PATH gives (/usr/local/bin). A .vvp from Debian's Icarus 12 (/usr/bin/iverilog) does not load: ngspice stops with "VVP input file 12.0 can not be run with run time version 13.0 (stable)". The .vvp from Icarus 13 loads and runs.

## Verification

tests/test_sequencer.py runs the module in Icarus with the testbench tests/cases/sequencer/capfe_seq_tb.v. Its plant gives X in LSB from the code, Cr and Cs on their phases, the trim step and a kick for S3's charge, and its comparator decides on the rising strobe. The tests check against hand values:

- the idle levels at time 0 and every output in every clock of the three modes
- codes of both signs in sequences 1 and 5, and the trim step
- the window flag one code inside and outside each end
- each end code and the code next to it, in the calibration and in the measurement
- two measurements in a row, go held high, and mode 3
- the iverilog build without codes and with garbled ones, and the Python build's refusals
- one ngspice run through d_cosim on an ideal plant (X of 1 mV per code with a 37-code step on PHI_R, an XSPICE flip-flop as comparator): three measurements in sequence 1, sequence 5 and trim, which read 530 and 493, 493 and 530, and 530 and 0 with flag_end, as by hand.

## What was run

- `.venv/bin/python -m pytest -q tests/test_sequencer.py`: 94 passed in about 3 s. The ngspice run through d_cosim took 1.2 s.
- `make designs` built build/capfe90/capfe_seq.vvp and build/capfe26/capfe_seq.vvp with the codes above.
- `verilator --lint-only -Wall` (Verilator 5.046) on the module with capfe90's codes gave no warning.
- A scratch yosys 0.69 run (not kept in the repository) mapped the module with capfe90's codes onto sg13g2_stdcell_typ_1p20V_25C: 309 cells, 53 of them flip-flops, 4901 um2, and its check found no problem.

Not run: the module against capfe's transistor netlist (capfe does not exist yet), timing analysis of a synthesised netlist, a gate-level simulation, and the measure and pair benches that will use the bridge.
