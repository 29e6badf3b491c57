# splitphase_boostlib

splitphase_boostlib is a subthreshold boost logic (SBL) standard-cell library for the SkyWater SKY130 process. Every logic cell is a dual-rail, return-to-zero gate powered by one phase of a two-phase sinusoidal power-clock (PC and PC_B), and it sits in the library's own 16-track row, sbl16t (0.46 um by 5.44 um). A few static CMOS cells share the row. The library is proved by a two-phase pipelined block that OpenROAD places and routes from these cells alone.

The manual is in doc/, starting at doc/index.rst. The cells built so far, and everything that is still open, are listed in signoff/pending.

## Setting up

On a fresh machine with the tools below, two commands are needed:

    make          # builds every view of every cell, and the routed block, into build/
    make check    # runs the tests and the whole sign-off

The routed block is a test chain of buffer twins until the library's min and second-min finder is built. `make check` ends with the verdict of `signoff run signoff/sbl.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and no release is cut while that list holds a row.

## Tools

| Tool | Used for | Source |
|---|---|---|
| signoff | the library's sign-off: DRC, abutment, LVS, extraction, LEF, models, benches and planted faults | the machine image |
| Magic 8.3 | layout, twins, LEF, extraction | the machine image |
| netgen 1.5 | LVS, called by signoff | the machine image |
| xschem 3.4 | schematics, symbols and CDL | the machine image |
| ngspice 45 | benches, studies and characterisation | the machine image |
| OpenROAD | placement, power grid and routing of the block | the machine image |
| KLayout 0.30 | the kit's DRC deck, called by signoff | the machine image |
| SKY130 kit (sky130A) | device models, Magic and xschem set-up, the sky130_fd_sc_hd technology LEF | `$PDK_ROOT` |
| tclsh 8.6, tcllib, tcltest | scripts, characteriser and tests | Debian packages tcl and tcllib |
| GNU make | the build | Debian package make |

Every package named here is used as served, and none is replaced by another. `$PDK_ROOT` must point at the folder that holds sky130A. The flow's own `make lvs` is not used, because it fails on this kit as installed, so LVS goes through Magic and netgen.

## Layout of the repository

| Folder | Contents |
|---|---|
| tech/ | site LEF, template numbers, Magic and xschem start-up files, layout and export scripts |
| cells/NAME/ | schematic, symbol and hand-drawn layout of each cell |
| cdl/, lef/, verilog/ | committed views; cdl/ and lef/ are rebuilt by `make` and compared by the sign-off |
| bench/ | testbenches and studies |
| block/ | the block's generator and flow |
| signoff/ | sign-off configuration, specification and the list of open items |
| tests/ | tcltest suites, their inputs and the planted faults |
| doc/ | the manual, in reStructuredText |

CI runs `.ci/run`, which installs the Debian packages above, runs `make check` with an empty HOME and prints signoff/pending and the time of each stage.
