# capfe_caps

capfe_caps holds the reference capacitor Cr, the sense capacitor Cs and the coupling capacitor C_C of capfe. All three are built from one square cap_cmim unit, and their top plates join the floating node X. The bottom plates of Cr and Cs are driven by the bottom-plate drivers of capfe_switch, and the bottom plate of C_C is the DAC node D.

The sizing sets C_C from the range budget (doc/sizing_capfe90.txt). `caps.choose` then takes the coarsest unit with an even count for Cr whose C_C, rounded up to whole units, is at most 10 % above the sizing's figure. Where no unit gets that close, the unit with the least excess is taken, and the report gives the LSB that the drawn C_C yields.

| Port | Function |
|---|---|
| X | top plates of Cr, Cs and C_C |
| BR | bottom plates of Cr |
| BS | bottom plates of Cs |
| D | bottom plates of C_C |
| VSS | both plates of every dummy unit |

## Arrays

The units are placed in pairs mirrored through the array centre, so the centroid of every group lies on the centre, and at most one group may have an odd count, whose odd unit takes the centre cell. Free cells inside the array hold dummies, and a full ring of dummy units surrounds it.

| Design | Unit | Cr, Cs, C_C (units) | Cr = Cs | C_C drawn | C_C sized | Grid with ring | Area |
|---|---|---|---|---|---|---|---|
| capfe90 | 2.685 um, 11.243 fF | 8, 8, 1 | 89.95 fF | 11.24 fF | 10.49 fF | 7 x 7 | 1111.5 um2 |
| capfe26 | 1.265 um, 2.603 fF | 10, 10, 2 | 26.03 fF | 5.21 fF | 4.28 fF | 8 x 6 | 660.4 um2 |

The values come from `make designs` on this machine, and the areas from `signoff run` on both configurations.

## Layout

- The top plates of a row are joined by TopMetal1 straps across the gaps between units, and each row ends in a TopVia2 up to a TopMetal2 spine labelled X. The kit's KLayout deck accepts a strap that crosses a MIM edge (rule MIM.e measures the space from TopMetal1 to a MIM it does not overlap). A stricter reading, in which TopMetal1 never crosses a MIM edge, would need a TopVia2 on every unit and a side of at least 1.9 um.
- The bottom plates drop through Via4 to Metal4 tracks in the gap under each row, in the order BR, BS, a VSS shield and D. Metal3 spines under the left ring column carry BR, BS and D. Every Via4 stays 0.81 um from every MIM, Magic's rule, which the kit's KLayout deck does not check.
- The bottom plates of the ring form one Metal5 band, and its top plates a TopMetal1 loop, tied to it by TopVia1 in every gap. Inner dummies join the ring through a neighbour.

## Own array check

`python -m waitcalsizer.checks.arrays GDS --cell capfe_caps` reads the GDS, decides each unit's group from the net of its bottom plate (traced with klayout.db connectivity from the port labels), and fails when a position of the outer ring holds no unit with both plates on VSS, when the grid has a hole, or when a group's centroid lies more than one pitch from the array centre. An unreadable file or a missing cell exits with 2, a failed check with 1. Its two planted faults, the generator dropping the ring and laying the groups in plain sequence, are [[fault]] entries of both signoff configurations.

The limit of one pitch is the plan's. On a small array the plain-sequence fault can land exactly on it and pass: the 13-unit array that capfe26 had before the sizing engine (6, 6 and 1 units) put C_C 1.000 pitch off centre, and the fault went uncaught there. The present arrays catch it, capfe90 at 1.668 pitch and capfe26 at 1.500 pitch.
