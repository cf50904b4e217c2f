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
- PRE, RST and VREF leave the switch on its left edge, in that order from the bottom up (capfe_switch was changed for this), and climb a channel with a VSS wire between each two of them to tracks over the comparator, where they reach its pins from above. Every one of these wires lies on the far side of the switch from X. RST leaves from S_V's gate below VREF's exit, because an exit above it crossed VREF's wire and coupled RST to VREF by 0.20 fF, against 0.085 fF now (0.043 fF with the exits on the lower edge). RST's track crosses VREF's pin once at the comparator, and RST's port leaves left of the comparator's pins.
- D runs on a Metal4 track over the caps from the switch to a stack onto the DAC's spine, which is extended on TopMetal2 past the caps' right edge.
- BR, BS, PHI_R and PHI_S run on Metal3 tracks in the same channel, right of X's stack by more than 15 um. PHI_R and PHI_S leave on the right edge of capfe.
- VDD and VSS climb the left side from the DAC's rails to two rails over the comparator. The switch's rings, the comparator's supply pins and, on Metal5, the caps' dummy ring join them.

Every port is labelled on metal in the top cell. signoff's checks of capfe after capfe_cmp's layout was mended (merge 9b7160d, `signoff run` of a scratch configuration with capfe alone, `--only drc,lvs,pex`, extraction with resistance):

| Figure | capfe90 | capfe26 |
|---|---|---|
| area (bounding box, the locked row is at most 100 000 um2) | 36 863 um2 | 34 657 um2 |
| DRC | 6 s, clean | 6 s, clean |
| LVS | 2 s, clean | 1 s, clean |
| extraction with resistance | 4 s | 4 s |

The extracted netlist of capfe90 with resistance (`signoff extract` of that configuration) has 3355 nodes, 1340 devices (1024 of them DAC units), 6260 resistors and 1489 capacitors. Extracted with capacitance only it has the same devices on 66 nets and 407 capacitors. Each cap_cmim of the kit adds one inner node in simulation.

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

The measure bench (xschem/NAME/tb_measure.sch) is an xschem testbench with capfe's symbol, the design's parasitic Cp on X (100 fF for capfe90), a bit clock at the design's 100 kHz and the sequencer through d_cosim, which `waitcalsizer draw` compiles with the design's reset code and calibration window. xschem netlists it into build/NAME/spice/tb_measure.spice. signoff runs it as the command `measure_bench run`, which puts signoff's header and extracted capfe in place of the deck's own models and cells, at every corner and mismatch sample. In its first form the bench ran one merged measurement (sequence 1 with Cr = Cs, nothing planted) and printed both codes, both flags, t_meas_us and, for a valid reading, reading_lsb. The section Full measure bench below replaces it.

`signoff sim signoff/NAME.toml measure --corner tt --samples 0` after capfe_cmp's layout was mended (merge 9b7160d), with capfe extracted with capacitance only:

| Design | code_cal (window) | code_meas | reading | t_meas_us | run |
|---|---|---|---|---|---|
| capfe90 | 506 (442 to 582) | 502 | 4 LSB, 0.042 fF | 230 | 20 s on one thread |
| capfe26 | 532 (346 to 679) | 522 | 10 LSB, 0.045 fF | 230 | 20 s on one thread |

Both readings are valid. Nothing is planted and no truth is measured yet, so the reading holds the true Cr - Cs of the extracted layout as well as the error of the method. In capfe90 the 0.031 fF by which BR couples more to X than BS (above) would account for about 3 of the 4 LSB. Before the mend of capfe_cmp (commit 7fa1713) the calibration codes were 372 and 312, below both windows, and the readings were flagged.

### Step options

`make measure-study` (`measure_bench study`) runs the bench at a chosen maximum step and at a ten times smaller one, the short form at a 500 kHz bit clock, and a drift deck in which RST falls once and nothing else switches for 23 clocks, all at tt on one thread each. The options were chosen on commit 7fa1713, before capfe_cmp's layout was mended, from these codes and times of capfe90's extracted block (capacitance-only extraction unless stated):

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

After the mend, at the chosen options (make measure-study on merge 9b7160d, and one run of the bench on the extraction with resistance):

| Run | code_cal | code_meas | reading | time on one thread |
|---|---|---|---|---|
| 100 ns step | 506 | 502 | 4 LSB | 18 s |
| 10 ns step | 506 | 502 | 4 LSB | 57 s |
| 100 ns step, extraction with resistance | 507 | 504 | 3 LSB | 141 s |
| short form at 500 kHz, 100 ns step | 508 | 512 | -4 LSB | 15 s |

The ten times smaller step reads the same codes. Extraction with resistance reads one and two codes higher and the reading one LSB (0.011 fF) lower, in eight times the time. CI runs capfe with capacitance only, as written in both signoff configurations, and this comparison stands for the check with resistance outside CI.

### Drift of X

With RST low and nothing switching for one merged measurement's time (230 us less the settling microsecond), X moves by:

| Options | 100 ns step | 10 ns step |
|---|---|---|
| gear, ngspice's tolerances (commit 7fa1713) | +0.81 LSB | -0.76 LSB |
| trapezoidal, reltol 1e-4 (commit 7fa1713) | +1.04 LSB | +0.93 LSB |
| trapezoidal, reltol 1e-4 (merge 9b7160d) | -1.92 LSB | -1.79 LSB |

The LSB at X is taken from the sizing (LSB_fF times VDD over C_X). At the chosen options the drift agrees at the two steps within 0.13 LSB, so it is a steady movement of the circuit (leakage and the preamplifier settling open loop after RST falls) rather than a step artefact, and it changed sign with the comparator's layout. The calibration and the measurement decisions lie about 110 us apart, so it moves a reading by about 1 LSB (0.01 fF). This is the measured value of the line for floating-node drift in the error budget of one merged reading (capfe architecture, section Error budget of one merged reading).

### Short form

The short form at a 500 kHz bit clock read 508 and 512 against 506 and 502 at 100 kHz, a reading of -4 LSB against 4 LSB, and took 15 s against 18 s. The cost of a run follows its switching events rather than its length, so the faster clock saves little, and its measurement code is 10 codes off. Every signoff run of the measure bench therefore takes the full form, and the short form is listed in signoff/pending. Which settling the 2 us clock cuts short (PRE after the phase change, HOLD when RST falls, or D) was not studied.

### Cost in CI

One run of the first form cost about 20 s on one thread at the chosen options on the capacitance-only netlist, and one short run 15 s. CI makes 86 runs of the bench (two configurations, three corners and 40 samples each), which in the first form came to about 29 core minutes. The full form below costs more, since the cost follows the switching events.

## Full measure bench

The full form of the measure bench (xschem/NAME/tb_measure.sch) runs six merged measurements back to back, with go held high and one idle clock between them:

| Order | Mode | Case | Figures that use it |
|---|---|---|---|
| 1 | 2 (trim) | only the trim driver steps | lsb_trimmed_ff, trim_truth_error_pct |
| 2 | 0 | nothing planted | offset_ff, cp_shift_ff, idd_avg_ua, t_meas_us |
| 3 to 5 | 0 | 0.5, 1 and 3 % of Cr planted on the side of Cs | dc_error_0p5_ff, dc_error_1_ff, dc_error_3_ff |
| 6 | 0 | nothing planted, 500 fF joined to X | cp_shift_ff |

Every bench element is ideal and lives in the testbench:

- The trim is C_trim from X to a lead driven by an E source of {vdd} times trim_ratio times the sequencer's 0 / 1 V trim node, with 1 fF of stray from that lead to X. The design inputs give C_trim and trim_ratio (340 fF and 1 % for capfe90, 100 fF and 1 % for capfe26), and C_T = C_trim * trim_ratio is 3.4 fF and 1.0 fF.
- LSB_fF = C_T / (code_cal - code_meas) of the trim measurement. It is fixed for the run and never fitted to the truth, so the stray's share stays in the readings (the sizing report gives -0.0079 fF on a 3 % reading of capfe90).
- Each planted capacitor goes from X to a source that follows PHI_S during its own measurement and rests at {vdd}, PHI_S's rest level, otherwise. It therefore steps only at its own phase change.
- The 500 fF capacitor is joined to X by an ideal switch half a clock before the last measurement, while RST is high, so the reset loop settles X with it.

A reading is (code_cal - code_meas) * LSB_fF and every figure is reading minus truth, signed, in fF. cp_shift_ff is the reading with 500 fF minus the reading of case 2. idd_avg_ua is the charge that the DUT's VDD source delivers over the 23 clocks of case 2, divided by their time. A reading with either flag gives no value to the figures that use it, and a flagged trim gives none to any reading.

### Truth meter

The truth comes from a twin instance of the same extracted capfe, run in a second deck of the same bench command right after the DUT's deck. In the twin deck sources replace the DUT (X at the reset level that the DUT's run read, CMP low), and the truth instance, fed from its own VDD source, is the only capfe. It is reset by the sequencer's RST as the DUT is. While RST is high a high-gain E source (gain 1e6) follows the truth instance's X and an ideal switch shorts its 10 fF feedback capacitor, so the instance's own reset loop sets X. When RST falls the source holds X at that level through the feedback capacitor. The truth instance's preamplifier then stays balanced under mismatch, where a level taken from the DUT left it open loop a few millivolts off and its PRE ran away during the measurements. PHI_R, PHI_S, the trim lead and the planted sources drive it as they drive the DUT, and it carries its own copies of C_trim, the stray and the planted capacitors. Its B inputs sit at the reset code and its CLK is low. The charge at each phase change is 10 fF times the step of the feedback capacitor's voltage between 1 us before and 1 us after it, and the true dC is that charge over {vdd}.

With the truth instance in the DUT's own deck a full run took 366 s to 413 s on one thread (commit d4be696). In the twin deck it takes about 50 s, and the DUT's deck about 125 s to 142 s. A second instance in the same deck would also draw a Cr - Cs of its own under mismatch (below).

A first form of the meter held the truth instance's X at the DUT's reset level, with the instance's RST high for its first 10 ns only. In 5 of 40 mismatch samples of capfe90 its operating point then failed every stepping method and the truth of the trim came out 1.2 % low, which the run's own check of the trim refused.

A gain of 1e6 leaves C_X / (A C_f), about 1.2e-4, of the charge on the held X, so the truth reads low by that share (0.0003 fF on 2.7 fF). A gain of 1e8 removed it but made the run 1.6 times slower. tests/test_measure_bench.py checks the meter on ideal elements within 0.1 %: 2.7 fF stepped by the supply in both directions, and C_trim with its stray stepped by 1 % of it. In every run the truth of the trim measurement is set against (C_trim + 1 fF) * trim_ratio and printed as trim_truth_error_pct, and a run outside 0.1 % fails.

### Mismatch samples

The kit draws the mismatch of every cap_cmim and MOS per instance, so a second capfe in the same deck carries its own Cr - Cs. In a probe of two instances with seed 7 the same unit read 11.204 fF and 11.273 fF. A deck that holds the truth instance alone draws the same values as the DUT of the first deck with the same seed. The sample form (SIGNOFF_SEED set, xschem/NAME/tb_measure_sample.sch) therefore runs the trim and case 2 on the DUT alone, and then a twin deck in which sources replace the DUT (X at the reset level that the first run read, CMP low) and the truth instance is the only capfe. Both runs print the capacitance of the first cap_cmim on X of their instance, and the figures are refused unless they agree to six digits. The sample form prints offset_ff, idd_avg_ua, lsb_trimmed_ff and t_meas_us, and no dC error or cp_shift figure.

### Readings

`signoff sim signoff/NAME.toml measure --corner tt,ss_cold,ff_hot --samples 0 -j 3` on commit 804d8fa, with capfe extracted with capacitance only. Every figure is reading minus truth in fF, and every row is met at the three corners in both designs:

| Figure | capfe90 tt | ss_cold | ff_hot | capfe26 tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| dc_error_0p5_ff | 0.0126 | 0.0116 | 0.0305 | -0.0038 | 0.0142 | -0.0016 |
| dc_error_1_ff | 0.0248 | 0.0197 | 0.0237 | -0.0003 | 0.0145 | 0.0073 |
| dc_error_3_ff | 0.0291 | 0.0395 | 0.0371 | 0.0024 | 0.0221 | 0.0114 |
| offset_ff | 0.0115 | -0.0086 | 0.0170 | -0.0016 | 0.0077 | -0.0000 |
| cp_shift_ff | 0.0337 | 0.0245 | -0.0101 | 0.0000 | -0.0185 | 0.0105 |
| idd_avg_ua | 27.0 | 18.2 | 33.9 | 26.9 | 18.1 | 33.8 |
| lsb_trimmed_ff | 0.01122 | 0.01227 | 0.01015 | 0.00575 | 0.00617 | 0.00526 |
| trim_truth_error_pct | -0.013 | -0.014 | -0.009 | -0.003 | 0.006 | -0.001 |
| truth of the 0 % case (fF) | 0.0334 | 0.0332 | 0.0337 | 0.0419 | 0.0417 | 0.0421 |
| run, one thread (DUT, truth twin) | 125 s, 48 s | 142 s, 53 s | 121 s, 44 s | 122 s, 50 s | 136 s, 55 s | 118 s, 52 s |

The CI run of commit 565870f, after the truth meter was changed to reset with the sequencer and capfe_switch's RST exit moved, read capfe90's rows again at the three corners: dc_error 0.012 to 0.060 fF, offset 0.003 to 0.027 fF, cp_shift -0.010 to 0.012 fF and idd_avg 18.2 to 33.9 uA, all met. In capfe26 its truth twin stopped at ss_cold (signoff/pending). The calibration codes of capfe90 lie between 493 and 508, inside the window of 442 to 582. The trim moves about 300 codes, and the measurement codes of the planted cases lie between 531 and 752.

The figures were set against hand values as follows:

- The truth of the 0 % case is the imbalance of X to BR and BS (0.031 fF in the extraction, section Couplings of X after extraction), and each planted truth equals it minus the planted value and the meter's 1.2e-4 share.
- The truth of the trim is (340 + 1) fF times 1 %, less the same share.
- lsb_trimmed_ff at tt, 0.01122 fF, against the sizing's lsb_ff of 0.01055 fF, which is taken at the bcs corner with a C_X that the sizing's comparator model puts about 220 fF too high (capfe_cmp design note, section Sizing model). At ff_hot (bcs) the trim gives 0.01015 fF, within 4 % of the sizing.
- idd_avg_ua at tt, 27.0 uA, against the preamplifier and bias current of 25.1 uA (capfe_cmp design note, operating points at reset) and the VCM generator's 1.65 uA (capfe_switch result table, current from VDD), 26.75 uA in all. The remaining 0.3 uA is the C V f of the switched capacitors, at most about 2 x 10.5 pF x 3.3 V per 230 us from the DAC and 0.3 pC from Cr and Cs.

### Faults

Both faults of the block run on the measure bench in capfe90's configuration, each on one row at the three corners. In the CI run of commit 565870f:

- s3_eight_wide (S3 eight times wider) is caught on the offset row. At ff_hot the calibration code is 612, outside the window of 442 to 582, and no offset is printed. At tt and ss_cold the truth twin of the patched copy stopped with a time step too small, as listed in signoff/pending. On the first form of the bench the same patch read calibration codes of 599, 580 and 621 at tt, ss_cold and ff_hot, so ss_cold stays inside the window by 2 codes.
- msb_unit_dc_error (one MSB unit removed) is not caught on dc_error_3, which reads 0.029, 0.017 and 0.031 fF at tt, ss_cold and ff_hot against 0.040, 0.049 and 0.060 fF without the fault. The plan expects this miss, and it is listed.

### Mismatch samples of the sample form

`signoff sim signoff/capfe90.toml measure --corner tt --samples 40` on commit ab4faf5: offset_ff has a mean and 3 sigma from -0.023 to 0.026 fF over the 40 samples (the row allows -0.1 to 0.1 fF), and idd_avg_ua lies between 24.9 and 29.0 uA. The truth of the 0 % case, Cr - Cs of each sample as its truth twin meets it, runs from -0.44 to 0.53 fF (sigma 0.19 fF), and every reading follows it to within the offset's spread. The same run of capfe26 gives offset_ff from -0.031 to -0.002 fF in 38 samples. In samples 2 and 16 the truth twin stops with "timestep too small" at the truth instance's latch (xtruth.xcmp_onb) when RST rises after the last measurement, so those samples give no value and capfe26's rows offset_mc and idd_avg_mc are listed in signoff/pending. A strobe of the truth instance's comparator during the first reset did not cure it.

### Cost

One run of the full form costs about 175 s on one thread (the DUT's deck and the truth twin), and one run of the sample form about 63 s (47 s and 16 s at tt with mismatch seed 3, commit d4be696). CI runs the full form at the three corners of both configurations and the sample form for 40 samples of each, about 17 and 84 core minutes. The mismatch samples cannot run the full form within the CI budget, so the sample form prints no dC error or cp_shift figure and the rows dc_error_*_mc and cp_shift_mc get no value (signoff/pending).
