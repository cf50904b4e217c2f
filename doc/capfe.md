# capfe

capfe is the whole front end in one top cell. It joins capfe_caps (Cr, Cs and C_C), capfe_switch (S3, S_D, S_V, the VCM generator and the bottom-plate drivers of Cr and Cs), capfe_dac (the 1024-unit DAC on D with its drivers) and capfe_cmp (preamplifier, held PRE level and latch). The sequencer and SAR register are not part of the block in this release; the benches run rtl/capfe_seq.v through d_cosim (doc/capfe_seq.md).

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V within 10 % |
| X | inout | floating top node, for the trim reference, bench parasitics, planted capacitance and an off-chip sense element |
| RST | in | closes S3, S_D and S_V, and samples PRE onto HOLD while high |
| PHI_R, PHI_S | in | bottom-plate level of Cr and Cs (1 is VDD) |
| B[9:0] | in | DAC code, B[9] is the MSB |
| CLK | in | comparator strobe, decision on the rising edge |
| CMP | out | 1 when X is above its reset level |

The schematic (xschem/NAME/capfe.sch) is written by `waitcalsizer draw` from the four cells' symbols, every cell port on the net of its own name, and netlisted by xschem. The tool also writes capfe's symbol from the port list and a symbol for capfe_caps.

## Layout

waitcalsizer/layout/top_layout.py draws the four cells into one layout and places them by the positions of their own pins, which it reads from the labels of each drawn cell:

- capfe_dac sits at the bottom, with B[9:0], VDD and VSS on its lower edge, which is the lower edge of capfe.
- capfe_caps is turned half round over the right end of the DAC, so that its D, BR and BS pins face up, next to the upper end of the DAC's D spine.
- capfe_switch sits over the caps with its lower-edge pins facing them. S3's X exit lies over the caps' X spine, so X drops from S3 straight onto the spine through one stack from Metal2 to TopMetal2, and runs about 7 um on Metal4 into the comparator.
- capfe_cmp is mirrored and placed left of the caps and the switch, with its X pin on its right edge at the height of that stack.
- PRE, VREF and RST leave the switch on its left edge (capfe_switch was changed for this) and climb a channel between two VSS wires to tracks over the comparator, where they reach its pins from above. Every one of these wires lies on the far side of the switch from X, and none crosses another.
- D runs on a Metal4 track over the caps from the switch to a stack onto the DAC's spine, which is extended on TopMetal2 past the caps' right edge.
- BR, BS, PHI_R and PHI_S run on Metal3 tracks in the same channel, right of X's stack by more than 15 um. PHI_R and PHI_S leave on the right edge of capfe.
- VDD and VSS climb the left side from the DAC's rails to two rails over the comparator. The switch's rings, the comparator's supply pins and, on Metal5, the caps' dummy ring join them.

Every port is labelled on metal in the top cell. signoff's checks of capfe on the commit that adds this note (`signoff run` of a scratch configuration with capfe alone, `--only drc,lvs,pex`):

| Figure | capfe90 | capfe26 |
|---|---|---|
| area (bounding box, the locked row is at most 100 000 um2) | 37 507 um2 | 35 301 um2 |
| DRC | 8 s, clean | 6 s, clean |
| LVS | 2 s, clean | 2 s, clean |
| extraction with resistance | 5 s | 4 s |

The extracted netlist of capfe90 with resistance (`signoff extract signoff/capfe90.toml capfe`) has 3351 nodes, 1339 devices (1024 of them DAC units), 6225 resistors and 1727 capacitors, and 2386 fF of wiring capacitance. Extracted with capacitance only it has the same devices on 66 nets, no resistors and 473 capacitors. Each cap_cmim of the kit adds one inner node in simulation.

### Couplings of X after extraction

Capacitance of X to its neighbours in the extraction with resistance, in fF, against the cells extracted alone:

| Neighbour | capfe | cells alone | Note |
|---|---|---|---|
| BR / BS | 2.649 / 2.618 | 2.645 / 2.607 (capfe_caps) | the difference, 0.031 fF, adds to Cr - Cs and so to every reading |
| PRE | 0.164 | 0.147 (capfe_switch, S3's exits) | feeds PRE back onto X |
| RST | 0.079 | 0.065 (capfe_switch) | a fixed charge when RST falls |
| D | 0.491 | 0.380 (capfe_caps) | adds to C_C |

The routing of capfe adds 0.004 fF to the BR and BS imbalance, 0.017 fF from PRE and 0.014 fF from RST. The 0.031 fF between BR and BS comes from capfe_caps itself, and the measure bench's offset row will show it.

## First merged measurement

The measure bench (xschem/NAME/tb_measure.sch) is an xschem testbench with capfe's symbol, the design's parasitic Cp on X (100 fF for capfe90), a bit clock at the design's 100 kHz and the sequencer through d_cosim, which `waitcalsizer draw` compiles with the design's reset code and calibration window. xschem netlists it into build/NAME/spice/tb_measure.spice. signoff runs it as the command `measure_bench run`, which puts signoff's header and extracted capfe in place of the deck's own models and cells, at every corner and mismatch sample. In this first form the bench runs one merged measurement (sequence 1 with Cr = Cs, nothing planted) and prints both codes, both flags, t_meas_us and, for a valid reading, reading_lsb. The rows that need the trim, the truth and the planted cases are not built.

`signoff sim signoff/capfe90.toml measure --corner tt --samples 0` on the commit that adds this note (capfe extracted with capacitance only):

| Design | code_cal | code_meas | flags | t_meas_us | run |
|---|---|---|---|---|---|
| capfe90 | 372 | 368 | window (442 to 582) | 230 | 30 s on one thread, 33 s in all |
| capfe26 | 312 | 288 | window (346 to 679) | 230 | 21 s on one thread, 23 s in all |

Both calibration codes lie below the window, so the sequencer flags the readings and no value is printed. The cause is capfe_cmp's layout, which couples RST into VREF, C and HOLD (doc/capfe_cmp.md) and moves the comparator's null when RST falls. This is listed in signoff/pending. On the schematic netlist of capfe90 the same bench reads 532 and 533 at tt, inside the window.

### Step options

`make measure-study` (`measure_bench study`) runs the bench at a chosen maximum step and at a ten times smaller one, the short form at a 500 kHz bit clock, and a drift deck in which RST falls once and nothing else switches for 23 clocks, all at tt on one thread each. The codes and times of capfe90's extracted block at the options that were tried (capacitance-only extraction unless stated):

| Options | 100 ns step | 10 ns step | Time at 100 ns / 10 ns |
|---|---|---|---|
| gear, ngspice's tolerances | 376 / 371 | 376 / 374 | 15 s / 50 s |
| gear, reltol 1e-3 | 376 / 371 | 376 / 374 | 22 s / 62 s |
| gear, reltol 1e-4 | 376 / 374 | 377 / 376 | 30 s / 71 s |
| gear, reltol 1e-5 | 376 / 374 | 377 / 376 | 62 s / 103 s |
| gear, reltol 1e-4, vntol 1e-8, chgtol 1e-19 (the comparator benches' options) | over 7 min, stopped | | |
| trapezoidal, reltol 1e-4 (chosen) | 372 / 368 | 371 / 368 | 20 s / 60 s |
| trapezoidal, reltol 1e-4, extraction with resistance | 374 / 368 | 374 / 368 | 146 s / 429 s |
| gear, reltol 1e-4, vntol 1e-8, chgtol 1e-19, extraction with resistance | 377 / 376 | | 12 min (signoff sim) |

Gear moved the measurement code by two or three codes between the two steps, and the trapezoidal rule held both codes within one code, so the bench uses the trapezoidal rule at reltol 1e-4 with a 100 ns maximum step. With Gear at 20 ns and 2 ns the codes moved again (376 / 371 at 20 ns), so a smaller step alone does not settle them. The comparator benches' tolerances keep every small capacitor of the extracted wiring in the step control and make a run last many minutes. With Gear at reltol 1e-3, vntol 1e-7 and chgtol 1e-17 the 10 ns run stopped with "time reversal in Icarus Shim VPI", because d_cosim cannot go back in time when ngspice rejects a step.

Extraction with resistance reads the calibration code two codes higher than capacitance only and the same measurement code, so the reading differs by 2 LSB (0.021 fF). A run with resistance takes 146 s on one thread against 20 s. CI runs capfe with capacitance only, as written in both signoff configurations, and the comparison above stands for the RC check outside CI.

### Drift of X

With RST low and nothing switching for one merged measurement's time (230 us less the settling microsecond), X moves by:

| Options | 100 ns step | 10 ns step |
|---|---|---|
| gear, ngspice's tolerances | +0.81 LSB | -0.76 LSB |
| trapezoidal, reltol 1e-4 | +1.04 LSB | +0.93 LSB |

The LSB at X is taken from the sizing (LSB_fF times VDD over C_X). The drift at the chosen options is about 1 LSB over the whole measurement and agrees at the two steps, so it is steady rather than a step artefact. The calibration and the measurement decisions lie about 110 us apart, so it adds about 0.5 LSB to a reading. This is the measured value of the line for floating-node drift in the error budget of one merged reading (capfe architecture, section Error budget of one merged reading).

### Short form

The short form at a 500 kHz bit clock read 384 and 384 against 372 and 368 at 100 kHz, and took 17 s against 20 s. The cost of a run follows its switching events rather than its length, so the faster clock saves little, and its codes differ by 12 and 16 codes. Every signoff run of the measure bench therefore takes the full form, and the short form is listed in signoff/pending. Which settling the 2 us clock cuts short (PRE, HOLD when RST falls, or D) was not studied.

### Cost in CI

One full run of the bench costs 20 s to 30 s on one thread at the chosen options on the capacitance-only netlist, and one short run 17 s. CI makes 86 runs of it (two configurations, three corners and 40 samples each), about 43 core minutes in the full form. A bench of six merged measurements will cost about six times as much per run, since the cost follows the switching events.
