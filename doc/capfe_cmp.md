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

The layout is drawn by waitcalsizer/layout/cmp_layout.py from the device list. It has five rows, each in its own guard ring, three NMOS rows in substrate rings and two PMOS rows in well rings. M1 and M2 are each drawn as two halves placed diagonally about a common centre, MP1 and MP2 as halves in the order MP1 MP2 MP2 MP1, and the latch pairs side by side in the same orientation. X runs alone on the left in the lowest track of each channel, and PRE runs between VSS wires. signoff's LVS gives a bounding box of 3535.7 um2.

signoff's extraction has no capacitance between PRE and X. X carries 41.7 fF of wiring capacitance, most of it inside the two halves of M2.

## Testbenches and rows

Every bench is an xschem testbench (xschem/NAME/tb_cmp_offset.sch, tb_cmp_ac.sch, tb_cmp_step.sch), written by `waitcalsizer draw` from the sizing and netlisted by xschem into the deck that signoff runs on the extracted capfe_cmp and capfe_switch. The bench C_X is the sizing's C_X less the pair's input capacitance, which the extracted cell carries itself. Floating X needs tight options (reltol 1e-4, vntol 1e-8, chgtol 1e-19); at ngspice's defaults the ramp read 1.2 mV off and the latch regenerated the wrong way.

| Bench | Row | Figure | Limit |
|---|---|---|---|
| comparator | cmp_offset_sigma (locked, stretch) | raw offset, X - VREF halfway between the last decision below and the first above on a slow ramp of X, open loop, HOLD sampled at the reset balance; sigma of 40 samples | at most 2 mV |
| cmp_ac | cmp_phase_margin (own) | phase margin of the reset loop through S3, two-injection loop gain, the smaller of C_X and C_X + 500 fF | at least 60 degrees |
| cmp_ac | cmp_noise (own) | preamplifier noise from 1 kHz to 100 MHz referred to X by the gain, X floating at its reset point, the larger of C_X and C_X + 500 fF | at most 15 uV |
| cmp_step | cmp_pre_move (own) | PRE's move 8 us after 0.5 LSB of charge at X over the latch's rms noise, the smaller of C_X and C_X + 500 fF | at least 3 |
| cmp_step | cmp_step (own) | the least step at X resolved in both directions after an overdrive of 256 LSB the other way, the worst of four cases | at most 0.5 LSB |

cmp_step runs in capfe90's configuration only, because it takes 370 to 470 s a corner on the extracted cells.

The extracted figures come from `signoff run signoff/capfe90.toml` on the commit that adds this note, and the schematic figures from `signoff sim --schematic` of a scratch configuration on the same cells:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cmp_phase_margin (degrees), schematic / extracted | 67.3 / 66.6 | 69.6 / 68.9 | 65.2 / 64.4 |
| cmp_noise (uV), schematic / extracted | 11.00 / 9.04 | 9.49 / 7.86 | 11.70 / 9.38 |
| cmp_pre_move, schematic / extracted | 21.4 / 18.5 | 22.1 / 16.4 | 17.3 / 18.7 |
| cmp_step (LSB), schematic / extracted | 0.125 / 1.41 | 0.219 / no figure | 0.156 / no figure |

The raw offset of 40 samples at tt has a sigma of 0.948 mV on the schematic and 0.827 mV extracted, against the stretch row's 2 mV. capfe90's whole signoff run took 635 s on 8 cores, most of it in the three runs of cmp_step. Its mean lies near 3.8 mV, which is the latch's kickback threshold and cancels in the closed loop.

### cmp_step fails on the extracted cells

On the schematic the comparator resolves 0.125 to 0.219 LSB. On the extracted cells it resolves 1.41 LSB at tt and finds no threshold at all at ss_cold and ff_hot, so the row fails and is listed in signoff/pending. Two faults of the layout cause it:

- RST couples to VREF by 3.0 fF, to C by 7.8 fF and to HOLD by 7.7 fF. When RST falls at tt, VREF drops 11.6 mV and X 9.5 mV, where the schematic drops 0.67 and 1.0 mV. The null moves to about -110 to -134 LSB with C_X and -236 to -282 LSB with 500 fF added, far outside the calibration window.
- The latch and output nodes are loaded unequally: CMP to ONB 6.5 fF against CMP to OPB 0.9 fF, ON to OPB 6.1 fF against OP to ONB 1.6 fF, DN to OP 6.3 fF against DP to ON 8.2 fF. In a probe at ss_cold the latch kept CMP at 1 with PRE 233 mV above HOLD.

The mend is a balanced latch and output layout and a shielded RST. It waits for the next change of cmp_layout.py.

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

- Mismatch samples of the own rows, and the crossing corners.
- The reset-settling transient of X to 0.1 LSB with the real preamplifier, which waits for the whole block (signoff/pending).
- The leakage of HOLD at 125 C over a merged measurement.
