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

The extracted netlist of capfe90 with resistance (`signoff extract signoff/capfe90.toml capfe`) has 9294 lines, 1339 devices (1024 of them DAC units), 6225 resistors and 1727 capacitors, and 2386 fF of wiring capacitance. Extracted with capacitance only it has the same devices, no resistors and 473 capacitors.

### Couplings of X after extraction

Capacitance of X to its neighbours in the extraction with resistance, in fF, against the cells extracted alone:

| Neighbour | capfe | cells alone | Note |
|---|---|---|---|
| BR / BS | 2.649 / 2.618 | 2.645 / 2.607 (capfe_caps) | the difference, 0.031 fF, adds to Cr - Cs and so to every reading |
| PRE | 0.164 | 0.147 (capfe_switch, S3's exits) | feeds PRE back onto X |
| RST | 0.079 | 0.065 (capfe_switch) | a fixed charge when RST falls |
| D | 0.491 | 0.380 (capfe_caps) | adds to C_C |

The routing of capfe adds 0.004 fF to the BR and BS imbalance, 0.017 fF from PRE and 0.014 fF from RST. The 0.031 fF between BR and BS comes from capfe_caps itself, and the measure bench's offset row will show it.
