# capfe_switch

capfe_switch holds the switches and drivers around the top node X of capfe. S3 (sg13_hv_nmos, gate RST) joins X to the preamplifier output PRE, so during reset the preamplifier is closed around X and X settles to its reference level plus the preamplifier's offset. S_D (gate RST) ties the DAC node D to VCM. The two bottom-plate drivers are two HV inverters each, so BR follows PHI_R and BS follows PHI_S between VSS and VDD.

VCM is made from VDD by a PMOS diode (W/L 0.3/3 um) over an NMOS diode (0.3/10 um). A switch S_V, equal to S3 and also driven by RST, samples VCM onto the hold capacitor C_H (a cap_cmim unit near the size of C_X), and the held node VREF feeds the preamplifier's reference input. When RST falls, S3 and S_V open together. The kT/C noise and the charge that each switch leaves behind are then frozen on X and on VREF for the whole merged measurement, so they are common to the calibration code and the measurement code and cancel in their difference (appendix A.3 of "A Digital Technique for Precise Measurement of Capacitor Differences, with Application to Capacitive Integrated Sensors", Kung, MIT, 1987).

The schematic is written by `waitcalsizer.switch_cell` from the sizing, and xschem netlists it.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V within 10 % |
| RST | in | closes S3, S_D and S_V |
| PHI_R, PHI_S | in | bottom-plate levels of Cr and Cs (1 is VDD) |
| X | inout | top node, joined to PRE by S3 during reset |
| PRE | inout | preamplifier output |
| D | inout | DAC node, tied to VCM by S_D during reset |
| BR, BS | out | bottom plates of Cr and Cs |
| VREF | out | held VCM for the preamplifier's reference input |

## Testbenches

The results of the benches are generated tables, one for each design:

- [capfe90](results/capfe90/capfe_switch.md)
- [capfe26](results/capfe26/capfe_switch.md)

`make results` writes them to build/NAME/results/capfe_switch.md with `.venv/bin/python -m waitcalsizer.switch_benches all --sizing build/NAME/sizing.json --out build/switch_benches/NAME`, and `make schematics` copies them to doc/results/NAME/. The first line of each table names the command that wrote it. CI runs `make results` before the tests, and the [[rebuilt]] entries of both signoff configurations fail when a committed table differs from the one just built, so a table can't go stale. Every number in a table is rounded to a fixed number of digits, so two runs on one machine give the same bytes.

The command reads the netlist that `make draw` wrote (build/NAME/spice/capfe_switch.spice), fails if the schematic beside it was drawn from another sizing, and includes its `capfe_switch` subcircuit in plain ngspice decks (benches/capfe_switch/). xschem's LVS netlist names the kit devices M and C, so the command puts X in front of each instance before ngspice reads it. The port order is taken from the netlist's .subckt line. Each run has its own folder under build/switch_benches/NAME/ with the kit's .spiceinit and runs on one thread, two runs at a time.

The preamplifier and the DAC are not built yet, so the benches use ideal stand-ins:

- PRE is an ideal source at VDD/2.
- X carries an ideal capacitor C_X from the sizing, with the 500 fF of the parasitic row added in the settling bench.
- D carries an ideal capacitor, the DAC total plus C_C of the sizing at its typical value.
- RST, PHI_R and PHI_S swing exactly between VSS and VDD. The drivers are idle, PHI_R at 0 and PHI_S at VDD.

The values of the stand-ins are the first table of each result file.

| Corner | MOS | MIM | VDD | Temperature |
|---|---|---|---|---|
| tt | mos_tt | cap_typ | 3.3 V | 27 C |
| ss_cold | mos_ss | cap_wcs | 2.97 V | -40 C |
| ff_hot | mos_ff | cap_bcs | 3.63 V | 125 C |
| ff_hot_low | mos_ff | cap_bcs | 2.97 V | 125 C |

ff_hot_low is run for settling only, because the sizing found S3's on-resistance highest there. We chose cap_bcs for it to match ff_hot. C_H at each corner is measured in the same deck on a bench copy of the cell's cap_cmim.

## VCM generator

RST is 1 and the operating point gives VCM, VREF and the current from VDD. A .noise run from VDD to VREF, 20 points per decade from 100 Hz to 10 GHz, gives the integrated noise at VREF. ngspice's per-source totals are split into flicker and thermal parts.

The current stays under the VCM generator's budget at every corner and is highest at ff_hot. Nearly all of it is the divider's, because the idle drivers and the switches add almost nothing (the row of the current besides the diodes). All of the noise at VREF, flicker included, is frozen on C_H when S_V opens and cancels in the merged measurement. The flicker part depends on the lower band edge, while the thermal part does not.

The noise factor is our own derivation. If every element had the noise of a resistor, equipartition would give exactly kT/C_H at VREF. The two diodes instead give a current noise of 4kT gamma gm, with gamma = 2/3 for a long channel in saturation. Their pole lies far below those of the switches, so they see C_H and the DAC on D in parallel, and

    F = 1 - (1 - gamma) C_H / (C_H + C_D)

Because C_D is much larger than C_H, F lies only a few per cent below 1. The simulated thermal noise lies slightly above sqrt(F kT/C_H) at every corner of both designs, so gamma in the kit's model is a little above 2/3.

Two figures are set against the gm/ID table at tt (build/gmid, `make gmid`, W = 5 um, VDS = 1.65 V). The table's ID/W of the NMOS at L = 10 um and VGS = VCM, times W, gives the expected current from VDD. The VCM at which the table's NMOS and PMOS carry equal currents (the PMOS interpolated linearly in 1/L between 2 and 5 um) gives the expected VCM. The table's devices are 5 um wide and the divider's 0.3 um, which accounts for most of the difference in VCM.

## X settling through S3

RST is 1, X starts 0.5 V above or below PRE (held by .ic in the operating point) and is released at time 0. The transient runs with a 10 ps step and a maximum step of 0.2 ns. The settling time is the last time at which X is more than 0.1 LSB at X from its final value, where one LSB at X is LSB_fF VDD / (C_X + 500 fF). The hand calculation is R_on (C_X + 500 fF) ln(0.5 V / band), with R_on from the switch facts (build/switch/facts.json) at each corner.

The settling time is measured twice. The deck writes X and PRE to a binary raw file (settling.raw in the run folder), which the command reads with spicelib's RawRead, and it takes the last time at which |v(x) - v(pre) - final| exceeds the band, linear between points. ngspice's `meas ... WHEN ... CROSS=LAST` gives the second figure. The two must agree within one maximum time step. A raw file that is missing, unreadable or without X and PRE fails the run with exit 2.

The slowest case is ff_hot_low with X starting above PRE, on both designs. It lies inside the allowance of a twentieth of a clock period and under the sizing's own settling time (its time constant times the time constants needed, from VDD/2). X starting above PRE is slower because the switch then has less gate drive at its X end. The raw file and meas agree far inside the maximum time step in every case.

## Charge of S3 and S_V

RST falls in 1 ns, with C_X on X, PRE held at VDD/2 and the DAC on D. The charge on X is its step times C_X, and the charge on VREF its step times C_H at that corner. The equation is thesis equation 4.1 (section 4.2) with an even channel split, from the switch facts of the same corner. The sizing's figure is equation 4.1 at its worst corner with all of the channel charge on the node and the whole triode channel W L Cox (VGS - VT) in place of the thesis's 2/3. Charges are signed, so an NMOS gives a negative charge.

Both charges lie under the sizing's worst charge. The charge on X lies inside 0.6 to 1.6 times the equation's even split. The charge on VREF lies outside that band at both corners, listed as capfe:study:s_v_charge, because the VCM side of S_V has almost no capacitance and most of S_V's channel charge therefore ends on C_H. A scratch run at tt without S_D, which is not part of the command, moved the VREF step only a little, so S_D's own charge adds little. With the thesis's 2/3 the sizing's worst figure lay below the charge on VREF at ff_hot, so the sizing takes the whole triode channel.

The comparator sees X minus VREF, which is positive at both corners. The step cancels in the merged sequence. The sizing counts S_V's charge on VREF, seen at X through C_X / C_H, as the side of the calibration window opposite to S3's, and places the reset code so that the expected calibration code, S3's pull minus S_V's, lands on the middle code.

## Checks

The command prints every figure as `name = number`, then a line `check.NAME = 1` or `0` for each comparison. It exits with 2 when a run fails or a result line, the raw file or a table figure is missing or garbled (the message names the deck), and with 1 when a comparison fails. The table is written after every complete run of `all` that exits with 0 or 1, and its last section lists each comparison with its measured value, limits and result. A run that exits with 2 leaves no table, because the command removes the old one before it starts.

| Comparison | Passes when |
|---|---|
| VREF against VCM, each corner | within 1 mV |
| current from VDD, each corner | at most 5 uA |
| thermal noise at VREF against sqrt(F kT/C_H), each corner | within 10 % |
| current from VDD against the gm/ID table, tt | within 15 % |
| VCM against the gm/ID table, tt | within 0.1 V |
| settling time against R_on C_X ln(0.5 V / band), each case | within 25 % |
| settling time from the raw file against meas, each case | within one maximum time step |
| slowest settling time | at most a twentieth of a clock period, and at most the sizing's figure |
| charge on X and on VREF against equation 4.1, even split | same sign, 0.6 to 1.6 times |
| charge on X and on VREF against the sizing's worst charge | magnitude at most the sizing's figure |

On the present cells the charge on VREF fails its comparison with the even split at tt and at ff_hot. The command therefore exits with 1, `make results` accepts that exit and keeps the table, the miss is listed in signoff/pending, and tests/test_switch_benches.py keeps the tt case as an expected failure.

## What was not run

- The preamplifier, the DAC and the sensor capacitors are not built. PRE, X and D carry the ideal stand-ins listed above, and the stand-in on D does not follow the MIM corner.
- The benches run the schematic netlist. The layout and its extracted parasitics are not simulated.
- No mismatch or Monte Carlo run, and no crossing corner other than ff_hot_low.
- The drivers are idle in every bench. Their edges into Cr and Cs and their charge into X are not run here.
- Leakage of VREF and X during the 230 us of a merged measurement is not run.
