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

The arrays of the two designs are generated tables:

- [capfe90](results/capfe90/capfe_caps.md)
- [capfe26](results/capfe26/capfe_caps.md)

`waitcalsizer draw designs/NAME.toml` (run by `make designs`) writes each table to build/NAME/results/capfe_caps.md after it has drawn the layout, and `make schematics` copies it to doc/results/NAME/. A table holds the unit's side and value, the unit counts of Cr, Cs and C_C, their values, C_C as drawn and as sized, the grid with its ring, and the area of the bounding box of capfe_caps read back from the GDS with klayout.db. CI compares each committed table with the one just built through the [[rebuilt]] entries of both signoff configurations.

## Layout

- The top plates of a row are joined by TopMetal1 straps across the gaps between units, and each row ends in a TopVia2 up to a TopMetal2 spine labelled X. The kit's KLayout deck accepts a strap that crosses a MIM edge (rule MIM.e measures the space from TopMetal1 to a MIM it does not overlap). A stricter reading, in which TopMetal1 never crosses a MIM edge, would need a TopVia2 on every unit and a side of at least 1.9 um.
- The bottom plates drop through Via4 to Metal4 tracks in the gap under each row, in the order BR, BS, a VSS shield and D. Metal3 spines under the left ring column carry BR, BS and D. Every Via4 stays 0.81 um from every MIM, Magic's rule, which the kit's KLayout deck does not check.
- The bottom plates of the ring form one Metal5 band, and its top plates a TopMetal1 loop, tied to it by TopVia1 in every gap. Inner dummies join the ring through a neighbour.

## Own array check

`python -m waitcalsizer.checks.arrays GDS --cell capfe_caps` reads the GDS, decides each unit's group from the net of its bottom plate (traced with klayout.db connectivity from the port labels), and fails when a position of the outer ring holds no unit with both plates on VSS, when the grid has a hole, or when a group's centroid lies more than one pitch from the array centre. An unreadable file or a missing cell exits with 2, a failed check with 1. Its two planted faults, the generator dropping the ring and laying the groups in plain sequence, are [[fault]] entries of both signoff configurations.

The limit is one pitch. On a small array the plain-sequence fault can land exactly on it and pass. The 13-unit array that capfe26 had before the sizing engine (6, 6 and 1 units) put C_C exactly on the limit, and the fault went uncaught there. The present arrays catch it. The array check on the layouts that `waitcalsizer draw` writes with the fault caps_centroid applied reports the worst group 1.668 pitch off centre on capfe90 (Cr) and 1.500 pitch on capfe26 (C_C).
