# capfe_cmp

capfe_cmp decides on the floating node X. A preamplifier takes X at its inverting input and VREF (VCM held on C_H in capfe_switch) at the other, and drives PRE. During reset S3 in capfe_switch closes PRE onto X, so X settles to VREF plus the preamplifier's offset. When RST falls, MH samples PRE's own reset level onto HOLD, and from then on a dynamic latch compares PRE with HOLD on every rising edge of CLK. The latch therefore sees only PRE's change since reset, and whatever MH and the latch leave behind is frozen for the whole merged measurement. Two inverters and a set-reset latch give CMP, which is 1 when X is above its reset level and holds until the next decision.

X floats during a conversion, so the preamplifier is judged by its charge gain dV(PRE)/dQ(X). The X-side input device M2 is cascoded by MC, so PRE does not feed back onto X through M2's gate-drain capacitance. A small MIM on PRE (CP) sets the open-loop pole, and during reset the hold capacitor on PRE, through MH, is the reset loop's dominant pole.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V within 10 % |
| X | in | the floating top node |
| VREF | in | held reference level |
| PRE | inout | preamplifier output, joined to X by S3 during reset |
| RST | in | samples PRE onto HOLD while high |
| CLK | in | decision on the rising edge |
| CMP | out | 1 when X is above its reset level |

The cell makes its own bias from VDD and has no bias input.

## Sizes

| Block | Devices (W/L in um, fingers) |
|---|---|
| bias | MPB1 and MPB2 0.3/6 in series (a 0.3/12 diode, the kit's longest HV PMOS is 10 um) into MNB 1/2; MPG1 and MPG2 0.3/6 feed MNG 0.3/6, a diode from NG to TAIL |
| preamplifier | tail MT 20/2 (5), pair M1 (VREF) and M2 (X) 48/4 (12), cascode MC 12/2 (3), mirror MP1 and MP2 24/4 (6), CP 5 um MIM on PRE |
| held PRE | MH 0.3/0.45, CH 24 um MIM on HOLD |
| latch | tail ML0 2/0.45, inputs ML1 (PRE) and ML2 (HOLD) 1/0.45, cross-coupled NMOS 0.6/0.45 and PMOS 0.6/0.4, four reset PMOS 0.3/0.4 |
| output | two inverters 0.3/0.45 and 0.3/0.4, then a set-reset latch of the same devices |

The sizes were chosen in a design study in ngspice and are kept in waitcalsizer/cmp_cell.py, from which the schematic, the symbol and the layout are generated. The study's first pair (24/4 um) missed the noise row at ff_hot with 16.3 uV, so the pair and the mirror were doubled in area. Two findings of the study shaped the cell:

- PRE must settle within a decision. A large MIM on PRE gave PRE a time constant of about 24 us, and after a large step a following small one was decided wrong, because the stage remembered the decision before. CP is therefore small.
- Each latch node drives one inverter of equal size, so the set-reset latch behind them loads both nodes alike whatever it holds. Loading them unequally acted as tens of millivolts of hysteresis.

Operating points at reset come from a scratch ngspice run, not kept in the repository, of the schematic netlist of the commit that adds this note, with the latch and output removed, X joined to PRE through 15 kohm and VREF at VDD/2. With the latch in place the operating point settles the set-reset latch at its metastable point and shows a crowbar current that a transient never has.

| Corner | Preamplifier and bias current (uA) | PRE (V) | TAIL (V) |
|---|---|---|---|
| tt | 25.1 | 1.654 | 0.742 |
| ss_cold | 16.8 | 1.489 | 0.562 |
| ff_hot | 31.5 | 1.819 | 0.951 |

Every corner stays under the plan's 40 uA and keeps PRE far above 0.4 V. The latch is dynamic and draws no static current.

## Sizing model

The sizing takes M2, MP2 and MC from the gm/ID tables at gm/ID 15 and 8, at the nearest table length, and reports the input capacitance, the gain, the charge gain A / (C_X + (1 + A) C_gd,eff) with C_X + 500 fF, PRE's move for 0.5 LSB, the thermal noise referred to X and the latch's share of the calibration window (doc/sizing_capfe90.txt). tests/test_cmp_cell.py checks each against a hand-calculated case. The model is coarse: it gives a gain of 7641 and an input capacitance of 588 fF, where the benches measure a gain of 3178 to 4605 and an ac run about 366 fF, because the cell's tail runs at 17 to 32 uA rather than at the tables' density and TAIL follows X. C_X, C_C and the window therefore carry about 220 fF too much, which errs on the side of range. This miss is listed in signoff/pending. The latch's rms noise (1.85 mV at ff_hot, the worst of three corners) and residual offset are constants from the study's transient-noise runs, because no gating bench may use trnoise.

## Layout

The layout is drawn by waitcalsizer/layout/cmp_layout.py from the device list. It has five rows, each in its own guard ring, three NMOS rows in substrate rings and two PMOS rows in well rings. The pair fills the two lowest rows, M1 and M2 each drawn as two halves placed diagonally about a common centre, and the mirror fills the third, with MP1 and MP2 as halves in the order MP1 MP2 MP2 MP1. The two upper rows hold the bias, MC and MH on the left and the latch with its output stage in a mirrored block at the right, next to the bus columns. X runs alone on the left in the lowest track of each channel and never meets PRE.

In the block every device of the left half has its partner drawn as its mirror image (ML1 and ML2, ML3 and ML4, ML5 and ML6, ML7 and ML8, ML9 and ML10, MIN2 and MIN1, MIP2 and MIP1, MS1 to MS4 and MR1 to MR4). ML0 has no partner, so it is drawn on the axis as two mirrored halves of 1/0.45 um, which LVS merges into the one device of the schematic. The upper row faces down, and both rows of the block are routed in the one channel between them. Every track of that channel is its own mirror image once each net is exchanged for its complement:

- a net and its complement share a track where they lie apart (DP and DN, ONB and OPB, SP and RP);
- the cross-coupled pairs (ON and OP, CMP and QN) take two adjacent tracks between VSS wires;
- CLK and LS lie symmetric about the axis, and a wire that leaves the block on one side is drawn to the block's edge on the other.

The preamplifier's nodes never enter the latch's channel. The lower row takes PRE, HOLD, RST, C and TAIL down on Metal4 into the channel under it, which carries only M besides them. There PRE, HOLD and RST lie over M, TAIL and C, bounded by VSS wires. PRE has two empty tracks below it and one above, and HOLD takes the next track up. RST runs on the top track between VSS wires, so the drops of the other nets cross it nowhere. MH stands right of the block, drawn mirrored, so that its gate (RST) lies right of its source and drain.

On the right the buses run in the order VDD, VSS, PRE, VREF, RST, CLK, CMP, C, M, TAIL and HOLD. PRE has an empty column on each side and a VSS column beyond each. RST has a VSS column on both sides, and one more stands between CLK and CMP. CH is centred over the block, so that its VSS bottom plate covers both halves alike, and CP sits below it at the right end.

signoff's LVS gives a bounding box of 3387.7 um2 (80.5 by 42.1 um). The ports are on Metal4 at the cell edge:

| Port | Edge | x (um) |
|---|---|---|
| X | lower, at the left corner | -0.96 |
| VDD | upper | 72.04 |
| VSS | upper | 72.45 |
| PRE | upper | 73.27 |
| VREF | upper | 74.50 |
| RST | upper | 75.32 |
| CLK | upper | 76.14 |
| CMP | upper | 76.96 |

The upper ports lie at y = 40.18 um. Before this layout they lay at 66.33 to 69.2 um on the upper edge at y = 44.355 um, at one column pitch without the VSS columns between them.

### Couplings after extraction

The figures come from `signoff extract signoff/capfe90.toml capfe_cmp` and are summed over the pieces of each net. The earlier layout is that of commit 96d902a.

| Pair | Earlier layout (fF) | This layout (fF) |
|---|---|---|
| RST to VREF | 2.96 | 0.009 |
| RST to C | 7.80 | 0.000 |
| RST to HOLD | 7.68 | 0.076 |
| RST to PRE | 1.27 | 0.53 |
| CMP to ONB / QN to OPB | 6.54 / 2.21 | 0.98 / 0.92 |
| CMP to OPB / QN to ONB | 0.89 / 0.62 | 0.11 / 0.09 |
| ON to OPB / OP to ONB | 6.09 / 1.64 | 0.49 / 0.51 |
| DN to OP / DP to ON | 6.28 / 8.22 | 0.55 / 0.52 |
| DP to CLK / DN to CLK | 7.94 / 6.39 | 0.53 / 0.53 |
| CMP to CLK / QN to CLK | 2.18 / 0.10 | 0.16 / 0.15 |
| PRE, all wiring | 67.1 | 22.9 |
| X, all wiring | 41.7 | 41.7 |

Over every pair of the latch's own nets (DP, DN, LS, ON, OP, ONB, OPB, SP, RP, CMP, QN and CLK), a coupling and its mirror image now differ by at most 0.09 fF. From a latch net to any other net they differ by at most 0.11 fF, except for CMP's load to VSS, which is taken up below. signoff's extraction still finds no capacitance between PRE and X.

### Still unmet

- CMP to ONB is 0.98 fF against CMP to OPB at 0.11 fF. MS3 joins ONB to CMP and MR3 joins OPB to QN, so the two figures of each output stay apart. Their mirror images agree (QN to OPB 0.92 fF, QN to ONB 0.09 fF), and ONB and OPB see a total load from CMP and QN of 1.07 and 1.03 fF.
- CMP carries 13.4 fF to VSS against QN's 9.0 fF, from its wire out to its column and from the column itself. The top cell will add the load of its own CMP wire.
- PRE and HOLD, the latch's two inputs, differ in their couplings to the preamplifier's nodes (PRE to M 2.3 fF, PRE to VDD 2.7 fF, PRE to NG 0.8 fF), because PRE is the preamplifier's output.

### Why PRE's wiring must stay small

This layout is the last of three forms tried against cmp_step. The earlier layout's figures are those of the signoff run on commit 3c78045. The three forms were run with `signoff sim signoff/capfe90.toml cmp_step --corner tt,ss_cold,ff_hot -j 3`, the first two on working copies of cmp_layout.py that were not committed:

| Form | PRE's wiring (fF) | cmp_step at tt / ss_cold / ff_hot (LSB) |
|---|---|---|
| earlier layout | 67.1 | 1.41 / no figure / no figure |
| RST shielded, latch block mirrored at the left end | 82.1 | 1.375 / no figure / 0.969 |
| block at the right end, PRE with empty tracks, CH centred | 30.1 | 0.094 / 0.656 / 0.031 |
| preamplifier's nodes below the latch's channel (this layout) | 22.9 | 0.094 / 0.500 / 0.031 |

In the first form the null had already come back to within 9 LSB, yet the step stayed at 1.4 LSB. PRE then carried 82 fF of wiring, most of it sidewall capacitance to the VSS wires beside it, which Magic counts at about 0.23 fF/um a side at the least space. After an overdrive PRE sits at a rail and must come back within the 8 us before the next decision. We reran that form's tt deck by hand with PRE's wiring capacitors changed:

| PRE's wiring in the deck | cmp_step at tt (LSB) |
|---|---|
| as extracted, 82 fF | 1.375 |
| halved | 0.281 |
| removed | 0.031 |

In the second form C and TAIL still ran through the block. Its waveforms at ss_cold showed PRE 240 mV up for every half period that CLK was high, because CLK coupled to the cascode node C by 8.8 fF and MC's current dipped with each edge. Taking the preamplifier's nodes out of the latch's channel removed that coupling and brought cmp_pre_move at ss_cold back from 6.8 to 19.3.

## Testbenches and rows

Every bench is an xschem testbench (xschem/NAME/tb_cmp_offset.sch, tb_cmp_ac.sch, tb_cmp_step.sch), written by `waitcalsizer draw` from the sizing and netlisted by xschem into the deck that signoff runs on the extracted capfe_cmp and capfe_switch. The bench C_X is the sizing's C_X less the pair's input capacitance, which the extracted cell carries itself. Floating X needs tight options (reltol 1e-4, vntol 1e-8, chgtol 1e-19); at ngspice's defaults the ramp read 1.2 mV off and the latch regenerated the wrong way.

| Bench | Row | Figure | Limit |
|---|---|---|---|
| comparator | cmp_offset_sigma (locked, stretch) | raw offset, X - VREF halfway between the last decision below and the first above on a slow ramp of X, open loop, HOLD sampled at the reset balance; sigma of 40 samples | at most 2 mV |
| cmp_ac | cmp_phase_margin (own) | phase margin of the reset loop through S3, two-injection loop gain, the smaller of C_X and C_X + 500 fF | at least 60 degrees |
| cmp_ac | cmp_noise (own) | preamplifier noise from 1 kHz to 100 MHz referred to X by the gain, X floating at its reset point, the larger of C_X and C_X + 500 fF | at most 15 uV |
| cmp_step | cmp_pre_move (own) | PRE's move 8 us after 0.5 LSB of charge at X over the latch's rms noise, the smaller of C_X and C_X + 500 fF | at least 3 |
| cmp_step | cmp_step (own) | the least step at X resolved in both directions after an overdrive of 256 LSB the other way, the worst of four cases | at most 0.5 LSB |

cmp_step runs in capfe90's configuration only, because it takes about 570 s a corner on the extracted cells on this shared machine.

The extracted figures come from `signoff run signoff/capfe90.toml -j 3` on commit 12d55be, and the schematic figures from `signoff sim --schematic` of a scratch configuration on the cells of commit 3c78045, whose schematic this layout leaves unchanged:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cmp_phase_margin (degrees), schematic / extracted | 67.3 / 66.2 | 69.6 / 68.6 | 65.2 / 64.0 |
| cmp_noise (uV), schematic / extracted | 11.00 / 9.90 | 9.49 / 8.58 | 11.70 / 10.40 |
| cmp_pre_move, schematic / extracted | 21.4 / 20.3 | 22.1 / 19.3 | 17.3 / 18.8 |
| cmp_step (LSB), schematic / extracted | 0.125 / 0.094 | 0.219 / 0.500 | 0.156 / 0.031 |
| null with C_X / C_X + 500 fF (LSB), extracted | 7.3 / -2.5 | 8.3 / 1.5 | 5.9 / -7.4 |

Every row holds at every corner. The null is the charge at X, in LSB, at which the first decision after the release flips. It lies within 9 LSB of the balance, where the earlier layout put it at -110 to -282 LSB, so it sits well inside the calibration window (codes 442 to 582 about the reset code 525 in capfe90). At ss_cold cmp_step reads exactly its limit of 0.5 LSB. The search steps by 1/32 LSB, so the row has no margin there.

The raw offset of 40 samples at tt has a sigma of 0.948 mV on the schematic and 0.897 mV extracted, against the stretch row's 2 mV. Its mean lies near 3.65 mV, which is the latch's kickback threshold and cancels in the closed loop. capfe90's whole signoff run took 18 min 34 s on 3 cores of this shared machine, most of it in the three runs of cmp_step. Its verdict is FAIL only because signoff/pending still lists cmp_step, under which nothing fails now.

These figures were taken with capfe_switch as it was before the top cell. capfe moved the switch's PRE, VREF and RST exits to its left edge, and cmp_step at ss_cold then read 0.75 LSB with RST leaving above VREF's exit (the CI run of commit df642e2) and 0.6875 LSB with VREF's exit lowered. With RST leaving from S_V's gate below VREF's exit (commit 86fc8b4) it reads 0.5 LSB again (`signoff sim signoff/capfe90.toml cmp_step --corner ss_cold`), because RST's coupling to VREF in the switch falls from 0.20 fF to 0.085 fF. The other corners were not rerun on that switch before the CI run that the capfe design note names.

capfe26 uses the same layout. `signoff sim signoff/capfe26.toml cmp_ac --corner tt,ss_cold,ff_hot -j 3` on commit 12d55be gives a phase margin of 66.6, 69.1 and 64.2 degrees and noise of 10.75, 9.36 and 11.06 uV at tt, ss_cold and ff_hot.

### Hand checks

tests/test_cmp_bench.py sets each kind of figure once against a second calculation, at tt on the schematic:

| Figure | Simulated | Hand | Method |
|---|---|---|---|
| charge gain, C_X / C_X + 500 fF | 0.955 / 0.925 of hand | 1 | A / (C_X + (1 + A) C_gd) with A and C_gd from the same run |
| noise of the pair and mirror | 4.34 / 4.80 uV | 4.39 / 4.87 uV | thermal noise with gamma 2/3 over the bandwidth |
| phase margin, C_X / C_X + 500 fF | 69.3 / 67.3 degrees | 68.0 / 65.5 degrees | overshoot of a follower step |
| raw offset at tt | 3.757 mV on the ramp | 3.739 mV | DC balance |

Most of the preamplifier's noise comes from MNB, the 1/2 um bias diode mirrored twenty times into MT, because a floating X turns tail noise into output noise. A larger MNB would lower it.

## What was not run

- cmp_step and cmp_pre_move in capfe26's configuration, and the comparator's offset bench there.
- The schematic figures above were not repeated, because this change leaves the schematic as it was.
- Mismatch samples of the own rows, and the crossing corners.
- The reset-settling transient of X to 0.1 LSB with the real preamplifier, which waits for the whole block (signoff/pending).
- The leakage of HOLD at 125 C over a merged measurement.
