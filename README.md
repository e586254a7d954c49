# javelin-bias

javelin-bias is a Python library of layout primitives for the IHP SG13G2 process and the analog blocks built from them. The first block is an adaptively biased body-driven current mirror in pMOS form on sg13_lv_pmos (cell `body_mirror_pmos`). Every block is described by a Python spec object, drawn from the kit's SG13_dev PCells in KLayout, and signed off on its extracted netlist.

## Getting started

Two commands cover the normal work. Both create the virtual environment in `.venv` when it is missing.

    make          # build every view of every cell from the default spec object, then sign off
    make test     # run the test suites

`make` runs `make views` (SPICE views, xschem schematics and symbols, testbenches and GDS under `build/`) and then `make signoff`, which signs off both forms of the mirror and the ROM read path (`make signoff CONFIGS=mirror` runs one). `make test` runs the suites in two pytest processes, one for each core of a two-core machine. The second holds the suites of the study, the resistor array and the ROM tiles, and its report is printed after the first one's.

After `make signoff`, `make datasheet` writes the datasheet of each form, with its plots, under `build/datasheet/`, and `make commit-datasheet` copies them over the ones in `doc/`.

## Tools you need

| Tool | Used for |
|---|---|
| python3 (3.11 or newer) | the package and its tests |
| KLayout with the kit's SG13_dev PCells | drawing the layouts |
| ngspice | the testbenches, and their starting guesses, which `make views` reads from the schematics |
| xschem and netgen | netlisting the schematics, and matching them with the SPICE views |
| OpenROAD | the test that reads every cell LEF |
| OpenVAF | compiling the Verilog-A model |
| matplotlib (installed into `.venv`) | the plots of the datasheets |
| `signoff` | DRC, LVS, extraction and the specification over corners and mismatch |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | devices, models and rule decks |

The Makefile sets `KLAYOUT_PATH` to the kit's KLayout folder for the layout step, because KLayout does not load SG13_dev without it, and sets `PDK=ihp-sg13g2` for ngspice. A missing tool stops `make` with a message that names it.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make signoff` prints with its reasons.

## ROM read path

The second block is an 8x8 via-programmed ROM read path whose half-cell reference comes from one instance of `body_mirror_pmos`. `make views` writes the SPICE and CDL views, the layout, the LEF abstract and the xschem schematic of its three signed-off codes (`rom8x8_checkerboard`, `rom8x8_diagonal`, `rom8x8_ones`), each its bit array, sense column and the mirror laid out as one cell, a read bench for each and a reference bench (`ref.sp`) in `benches/rom/`. `signoff run signoff/rom.toml` holds them to the ROM's specification on their extracted netlists. With the bit line at half supply, each bit line compares its cell with a reference of 0.42 to 0.55 of a cell's current over tt, ss and ff at -40, 27 and 125 C (the reference bench on the extracted `rom8x8_ones` in the sign-off of commit f1ed30d). To program a code of your own:

    .venv/bin/python -m javelin_bias.spec --rom --dump > my_rom.toml   # edit a code or add a [[rom]] table
    make views ROM_SPEC=my_rom.toml

doc/rom.rst describes the path, its pins, the benches and their figures.

## Schematics

Every cell has an xschem schematic and symbol in `cells/`, and every testbench a schematic beside its deck in `benches/`, `benches/hv/` and `benches/rom/`. The schematic of a ROM read path holds its mirror as one instance of `body_mirror_pmos.sym`, so xschem netlists the mirror's schematic with it. Open them with the kit's xschemrc and the cell folder on xschem's library path:

    XSCHEM_USER_LIBRARY_PATH=$PWD/cells PDK=ihp-sg13g2 \
      xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc cells/body_mirror_pmos.sch

`make check-xschem` matches xschem's netlist of each cell with its SPICE view and reruns each bench from its schematic. doc/mirror.rst (Schematics in xschem) describes both and how you place a cell in a schematic of your own.

## Verilog-A model

`veriloga/body_mirror.va` models the mirror at its pins, with one fitted model card for each form (`veriloga/body_mirror_pmos.model`, `veriloga/body_mirror_pmos_hv.model`). `make views` compiles it with OpenVAF to `build/osdi/body_mirror.osdi`, and `make check-veriloga` holds it to the extracted netlist of each form at tt, ss and ff. doc/mirror.rst (Verilog-A model) describes its pins, parameters and fit.

## LEF abstracts

Every drawn cell has a LEF abstract in `lef/`, written from its GDS by `make views`, the three ROM cells among them. Read the kit's technology LEF (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`) and then the cell's LEF into OpenROAD, and add the cell's GDS where the flow merges the layout. doc/primitives.rst (LEF abstracts) describes them.

## Your own spec

The default spec object is the specification's operating point. To build a mirror of another size, write the whole spec to a file, edit it, and pass it to make:

    .venv/bin/python -m javelin_bias.spec --dump > my_mirror.toml
    make views SPEC=my_mirror.toml

Every field must be present. A field that is missing, unknown, garbled or out of range stops the build with a message that names the field, before anything is written under `build/`.

The unit counts of MB1 to MB6 come from the EKV model of the VDSAT generator (`.venv/bin/python -m javelin_bias.ekv --m 4 --n 4`), which doc/mirror.rst describes. A spec that the model cannot size stops the build in the same way.

The committed views in `cells/`, `lef/` and `benches/` are those of the default spec object. After a change to the generators, `make commit-views` copies the built views over them.

## The form on sg13_hv_pmos

The second form, `body_mirror_pmos_hv`, is the same circuit with the pair and MB7 on sg13_hv_pmos. The spec fields `device` (pair and MB7) and `generator_device` (MB5 and MB6) choose the pMOS devices, and the same generators write its netlist, testbenches and layout. Its spec is `specs/body_mirror_pmos_hv.toml`, and `make views` builds it beside the default form (SPICE views in `cells/`, testbenches in `benches/hv/`). `signoff run signoff/mirror_hv.toml` signs it off against the same specification.

## Primitives

Beside the mirror, `make views` draws the matched pair, the resistor array and the ROM bit tiles at their default sizes (`matched_pair`, `resistor_array`, `rom_bit_0`, `rom_bit_1`, `rom_bit_2x2` and the abutted copies), and `signoff/mirror.toml` signs them off with the mirror. doc/primitives.rst describes each one, how you draw other sizes and the hand checks of their extracted netlists.

## Geometry checks

Four checks of the drawn cells run after `make views`: `make check-rings` (every guard ring closed around its devices), `make check-centroids` (matched devices within 5 nm), `make check-rules` (LU.b over every N+ area, whole contacts and the space beside wide metal) and `make klayout-lvs` (every cell against its CDL view with the kit's KLayout LVS deck). doc/checks.rst describes them.

## Sizing study

The default sizing is the best trial of a stored study. To run a study, give its seed:

    make study SEED=1             # 48 trials, stored as studies/seed1.json

A study of 48 trials takes about 21 minutes on two cores (doc/study.rst). doc/study.rst describes what it searches, how it ranks the trials and how you reproduce a stored study. A directed study narrows the search box with a bounds file (`BOUNDS=studies/attempts/attempt2.toml`).

## Device bound

The input voltage, ratio error and body current rows are set by the input device itself. To tabulate what any size of it can reach, worst over the corners, run

    make bound                    # writes studies/out_of_reach/bound_DEVICE.csv for both pMOS devices

It runs outside CI. doc/out_of_reach.rst gives the table in short, its checks and the attempts on sg13_lv_pmos.

## Documents

| Document | Contents |
|---|---|
| doc/mirror.rst | the mirror, its sizing and the figures it meets |
| doc/datasheet_body_mirror_pmos.rst, doc/datasheet_body_mirror_pmos_hv.rst | datasheets of the two forms, generated from a sign-off run (`make datasheet`) |
| doc/rom.rst | the ROM read path, its layout, its read bench and its figures after extraction |
| doc/primitives.rst | the matched pair, the resistor array, the ROM bit tiles and the LEF abstracts |
| doc/checks.rst | the ring, centroid and KLayout LVS checks of the drawn cells |
| doc/ci_time.rst | wall time of each CI step |
| doc/study.rst | the sizing study, its ranking and the stored studies |
| doc/out_of_reach.rst | the device bound and the three attempts on the rows out of reach |
| doc/design_review.rst | review findings and the tests or runs that cover them |
