# capfe_dac

capfe_dac is the 10-bit binary-weighted DAC that drives node D of capfe. It holds 1024 equal cap_cmim units: 512, 256, ... 1 for B[9] to B[0], and one termination unit. The top plates of every unit form D, which couples into X through C_C (in capfe_caps). The bottom plates of each group are driven between VSS and VDD by a buffer of two HV inverters, so a code bit of 1 puts its group's bottom plates at VDD and a higher code moves D, and X, up. The termination unit's buffer has its input on VSS, so its bottom plate stays at VSS.

The sizing writes the unit, the buffers and the estimate of D's parasitic into build/NAME/sizing.json. `waitcalsizer.dac` places the groups, `waitcalsizer.dac_cell` writes the schematic and the xschem symbol, `waitcalsizer.layout.dac_layout` draws the layout, and `waitcalsizer.dac_bench` writes the testbench and runs the studies.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V within 10 %, VSS also on every dummy plate |
| B[9] .. B[0] | in | DAC code, B[9] is the MSB |
| D | inout | top plates of the 1024 active units |

## Sizes

| Item | Size | Set by |
|---|---|---|
| unit | 2.56 um square, 10.24 fF | the sigma of the MSB step, 0.125 LSB from the kit's MIM mismatch |
| buffer, first inverter | NMOS 0.3/0.45 um, PMOS 0.3/0.4 um | capfe_switch's bottom-plate driver |
| buffer, second inverter | NMOS 0.3/0.45 um, PMOS 0.6/0.4 um | widened only if the slowest step does not settle in a twentieth of a clock |
| D parasitic in the sizing | 341.4 fF | estimated from the drawn geometry and the kit's layer table |

Both designs draw the same DAC. The figures above come from `make designs`. The plan's unit was sized for a sigma of 0.15 LSB (2.135 um). On the extracted cell that unit gave a sigma of 0.171 in 40 samples and a systematic step of 0.89, and one sample fell under the own row's 0.5, so the sizing now aims at 0.125.

The sizing's settling model gives each group a time constant of R_on C_K (C_D - C_K) / C_D and asks for ln(2^K / 0.1) of them. R_on comes from the switch facts at their slowest corner (ff, 125 C, 2.97 V). The output PMOS keeps capfe_switch's ratio of twice the NMOS width, so its edges match the NMOS's. The model's slowest step is b9 at 405 of 500 ns. In simulation ss_cold is slower than ff_hot, and the row below holds at every corner.

## Layout

- The array is 32 by 32 units inside a ring of dummy units whose plates are tied to VSS, 34 by 34 positions at a pitch of 4.16 by 4.42 um. signoff's LVS gives a bounding box of 22 916 um2 for the whole cell, drivers included.
- Whole rows belong to one group, and the rows of b9, b8, b7 and b6 alternate, mirrored through the centre. The two centre rows hold b5 to b0 and the termination unit, each unit mirrored through the centre, with b0 and the termination unit in the two cells next to the centre (0.71 pitch off it).
- An edge row has the ring beyond it, so its units miss the fringe to the D strap of a neighbouring row, and each edge row carries about 1 fF less coupling from D to its bottom plates. With the earlier 2.135 um unit and b9 on both edge rows, the extracted step from code 511 to 512 was 0.57 at tt. The lowest row therefore goes to b8, which shares the edge loss between both sides of the MSB step. The centroids of b9 and b8 move by 1/16 and 1/8 of a pitch.
- The top plates are joined by TopMetal1 straps along each row, and every row ends in a TopVia2 and a TopMetal2 stub to a spine over the right ring column. D leaves over the top ring row between two VSS TopMetal2 shields.
- Each unit's bottom plate drops through Via4 into the gap under its row, 0.81 um from every MIM. A whole row lands on one Metal4 track, and in the two centre rows each unit climbs on Metal3 to its own group's track. Eleven Metal3 spines, one per group, run down to the buffers under the array.
- The 44 MOS of the buffers sit in a row under the array, the NMOS in a substrate ring and the PMOS in an NWell ring.

The own array check (`python -m waitcalsizer.checks.arrays build/NAME/capfe_dac.gds --cell capfe_dac`) traces each unit's group from the net of its bottom plate and fails on an incomplete ring or a centroid more than one pitch off the centre.

## Parasitic of D

`waitcalsizer.parasitics` traces D in the drawn GDS and multiplies its areas and edges by the kit's capacitance values from Magic's extraction rules. The area over each MIM is left out, because that is the cap_cmim device. `make extracted-fixture` runs signoff's extraction of capfe_dac and writes the total and the split by partner net into tests/fixtures/extracted/capfe_dac_d.json. tests/test_parasitics.py requires the estimate to lie between 0.67 and 1.5 times the extraction, for the total, for the bottom plates and for VSS.

| Partner of D | Estimate (fF) | Extraction (fF) |
|---|---|---|
| all bottom plates | 293.0 | 417.0 |
| VSS and substrate | 48.4 | 68.4 |
| total | 341.4 | 485.4 |

The coupling from D to the bottom plates switches with the code, so it adds to the DAC's own capacitance rather than loading D. The sizing counts all of it as parasitic, which makes C_C about 3 % larger than needed and errs on the side of range.

## Testbench and rows

The `dac` bench is the xschem testbench xschem/NAME/tb_dac.sch, written by `waitcalsizer draw` from the sizing and netlisted by xschem into build/NAME/spice/tb_dac.spice, the deck that signoff runs on the extracted cell. D carries C_C in series with C_X to VSS (ideal bench capacitors of the sizing's drawn C_C and C_X). A bench switch holds D and X at VDD/2 while RST is high, then the code steps from 512 through 0, 511, 512 and 1023 with 0.7 us per code, and nothing switches for the last 2.8 us. Every level is read 0.6 us after its edge.

| Figure | Definition |
|---|---|
| dac_msb_step_lsb | (V(512) - V(511)) over the mean step (V(1023) - V(0)) / 1023 |
| dac_lsb_uv | the mean step in uV |
| dac_settle_ns | the last time after the 511 to 512 edge at which D is more than 0.1 LSB from the level of 512 |
| dac_drift_lsb | D's move over the last 2.8 us, with nothing switching |

These rows are the project's own, in both signoff configurations beside the included locked file. The figures below come from `signoff run signoff/capfe90.toml` and `signoff run signoff/capfe26.toml` on the commit that adds this note, on the extracted capfe_dac with RC parasitics.

| Row | Limit | tt | ss_cold | ff_hot | 40 samples at tt |
|---|---|---|---|---|---|
| dac_msb_step (LSB) | 0.5 to 1.5 | 0.902 | 0.910 | 0.893 | 0.731 to 1.171, mean 0.897, sigma 0.101 |
| dac_settle (ns) | at most 500 | 314.6 | 402.1 | 275.0 | |

capfe26 gives the same figures within 0.001 LSB and 0.2 ns. The systematic step of 0.90 comes from the fringe of D to the bottom plates. b9 and b8 each lose some of it on their edge row, while the small groups of the centre rows, whose tracks and spines are long for their few units, gain some.

The mean step is set against the hand value VDD Cu / (C_DAC + C_C C_X / (C_C + C_X)) in tests/test_dac_bench.py, on the schematic at tt, within 3 %. `python -m waitcalsizer.dac_bench bench --sizing build/capfe90/sizing.json` gave 3219.4 uV against 3219.3 uV by hand. On the extracted cell the step is 3199.2 uV at tt, 0.6 % less, because D's parasitic to VSS and the substrate is not in the hand value.

### Step options

cap_cmim puts 55 mOhm in series with each unit, and ngspice lets a floating node built from many units wander by an amount that changes with the step. The deck uses Gear with a maximum step of 5 ns. `make dac-steps` runs the bench on the extracted cell (build/extracted/capfe_dac.spice) at 5 ns and at 0.5 ns, at tt, on one thread each.

| Maximum step | MSB step (LSB) | Settling (ns) | Drift (LSB) | Run time (s) |
|---|---|---|---|---|
| 5 ns | 0.9024 | 314.6 | -0.0019 | 8.7 |
| 0.5 ns | 0.9027 | 316.7 | -0.0013 | 59.3 |

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| msb_unit_step | dac.place leaves one place of b9 empty, in the schematic and the layout alike | the dac_msb_step row, simulated alone by signoff on the patched and re-extracted copy |
| dac_no_ring | the generator drops the dummy ring | the own array check, "dummy ring incomplete" |
| dac_centroid | the generator lays the groups in plain sequence | the own array check, "centroid off centre" |

All three are caught in capfe90's signoff run, and the two layout faults also in capfe26's. On the patched schematic the step falls to about zero. The specification's entry for the same patch on the dC error rows waits for the measure bench and is listed in signoff/pending with the plan's arithmetic.

## Cost of the cell

Measured on this machine with 8 cores, while other simulations ran.

| Item | Figure |
|---|---|
| signoff's DRC, LVS and extraction of the three cells of capfe90 | 8.1 s, 1.0 s and 3.5 s |
| extracted capfe_dac | 1200 devices (1156 cap_cmim, 44 MOS), 5195 resistors, 634 capacitors, 2909 nodes |
| one run of the dac bench on it, one thread | 8.7 s |
| the dac rows in signoff, 43 runs | 67 s of capfe90's whole run of 96 s |
| 23 clocks of SAR codes on it (`make dac-timing`), one thread | 12.7 s at a 1 us maximum step, 24.7 s at 100 ns, readings within 0.04 LSB |

The measure bench will run six merged measurements of 23 clocks on the whole block. The DAC alone then costs about 76 s per run at a 1 us step, so the step options, the extracted netlist's size and the short form for the samples all matter there. The resistors are most of the netlist. On the schematic netlist the same 23 clocks read up to 1.18 LSB apart at the two steps, because its floating D drifts with the step, and this miss is listed in signoff/pending. The extracted netlist, whose D has parasitic capacitance of its own, agrees.
