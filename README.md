# waitcalsizer

waitcalsizer sizes, draws and prepares for sign-off `capfe`, a self-calibrating charge-redistribution front end that measures the difference between a reference capacitor Cr and a sense capacitor Cs on the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) and cap_cmim. The circuit follows "A Digital Technique for Precise Measurement of Capacitor Differences, with Application to Capacitive Integrated Sensors" (Kung, MIT, 1987), with the closed-loop topology of its section 3.3.1 and the merged sequence of its appendix A.3.

A design is described by a short input file in designs/ (Cr, Cs, the dC range, the top-node parasitic, the supply and temperature ranges, the clock and the trim capacitance C_T). The tool writes the sizing, the xschem schematics, their SPICE netlists and the layouts into build/NAME/.

## Set-up

On a fresh machine with the tools listed below, from the repository's root:

    make          # sizes and draws designs/capfe90.toml into build/capfe90/
    make test     # sizes and draws both designs, then runs the tests

`make` creates the Python environment in .venv on its first run. Both commands run ngspice on the kit's models first, for the gm/ID tables (build/gmid) and the facts of the S3 switch (build/switch), which the sizing reads.

## Tools the project needs

| Tool | Use |
|---|---|
| Python 3.11 | the package, with numpy, scipy, sympy, spicelib, jinja2, klayout and pytest from PyPI |
| the IHP SG13G2 kit under $PDK_ROOT | models, rule values, layer table, xschem symbols |
| xschem | netlists the generated schematics |
| KLayout | the kit's PCells, in the geometry comparison tests only |
| ngspice | benches and device data, with d_cosim's Icarus shim (ivlng.so) in ../lib/ngspice beside the program |
| Icarus Verilog 13 (iverilog, vvp) | compiles the sequencer rtl/capfe_seq.v, whose .vvp the shim loads only from its own Icarus version |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which is the list of what is not built or not met yet.

## Make targets

| Target | What it does |
|---|---|
| `make` | sizes and draws capfe90 (`make draw DESIGN=capfe26` for the other pair) |
| `make designs` | sizes and draws both designs, with the capfe_caps table in build/NAME/results/ and the sequencer compiled with each design's codes (build/NAME/capfe_seq.vvp) |
| `make results` | runs the benches of capfe_switch on both designs and writes their tables to build/NAME/results/ (listed comparisons that fail are recorded there and do not stop make) |
| `make schematics` | refreshes the committed schematics, symbols and testbenches in xschem/NAME/, the result tables in doc/results/NAME/ and doc/sizing_capfe90.txt from the build |
| `make test` | builds both designs and their result tables, then runs pytest |
| `make signoff` | `signoff run` on both configurations |
| `make gmid`, `make switch` | the device data that the sizing reads |
| `make ktc`, `make mismatch`, `make injection`, `make switch-benches` | studies outside CI: the kT/C study, the Monte Carlo check of the Pelgrom terms, S3's charge against equation 4.1, and the benches of capfe_switch |
| `make dac-steps`, `make dac-timing` | studies outside CI on the extracted capfe_dac (build/extracted/capfe_dac.spice): the dac bench at a ten times smaller step, and 23 clocks of SAR codes at two steps |
| `make measure-study` | a study outside CI on the extracted capfe (build/extracted/capfe.spice, from `signoff extract signoff/capfe90.toml capfe`) at CORNER (default tt): the measure bench at its step and at a ten times smaller one, the short form at 500 kHz against the design's clock, and the drift of X with nothing switching, into build/measure_study/ |
| `make extracted-fixture` | refreshes tests/fixtures/extracted/capfe_dac_d.json, signoff's extraction of D, against which the tests hold the sizing's estimate |

## Repository

| Folder | Contents |
|---|---|
| waitcalsizer/ | the package: inputs, device data, sizing, the thesis's bookkeeping, schematic writer and templates, layout primitives and generators, own checks, benches |
| benches/ | ngspice deck templates of the device data, the studies and the cell benches |
| designs/ | input files capfe90.toml and capfe26.toml |
| rtl/ | the sequencer and SAR register capfe_seq.v |
| xschem/ | generated schematics, symbols and testbenches, committed, one folder per design |
| signoff/ | the signoff configurations, the locked limits copies and the pending list |
| doc/ | design notes, the sizing report of capfe90 and the table of review findings |
| tests/ | cases/ (inputs we write), fixtures/ (files from elsewhere), faults/ (patches of planted faults) |
