# wisp-rail

wisp-rail is a library of full-custom SKY130 standard cells for dual-rail, four-phase
asynchronous logic, drawn by a Python package on gdstk. The cells share rows with the
kit's `sky130_fd_sc_hd` cells, route with the stock sky130hd platform of
OpenROAD-flow-scripts, and come with a hand-written schematic, a LEF abstract, Liberty at
two corners and a Verilog model with path delays each.

## Cells

| Cell | Function | Pins | Columns | Area (um2) |
|---|---|---|---|---|
| c2_x1 | Muller C-element, Y = AB + Y(A + B) | A B Y | 8 | 10.01 |
| dl_and2_x1 | dual-rail AND in Direct logic, Y1 = A1 B1, Y0 = A0 B0 + A0 B1 + A1 B0 | A0 A1 B0 B1 Y0 Y1 | 24 | 30.03 |
| dl_xor2_x1 | dual-rail XOR in Direct logic, Y1 = A1 B0 + A0 B1, Y0 = A0 B0 + A1 B1 | A0 A1 B0 B1 Y0 Y1 | 24 | 30.03 |
| iso_spc_x1 | dual-rail isolation to the spacer, Yi = Ai and not ISO | A0 A1 ISO Y0 Y1 | 13 | 16.27 |

The other cells of the plan are listed in `signoff/pending` until they are drawn.

## Use

    make          # install the package in build/venv, draw, write LEF, extract, characterise,
                  # write Verilog and datasheets, and route the block in blocks/core
    make check    # unit tests, the switch-level check, the writability and hold studies,
                  # signoff run signoff/wisp_rail.toml, then the comparison and power pages
                  # of that run in build/doc/

`make views` copies the LEF and Liberty just built over the committed ones in `lef/` and
`lib/`, then writes `verilog/` and `doc/cells/` from them, after a change to a cell or to
`wisp_rail/library.py`. The datasheet of iso_spc_x1 also takes its power-down figures from
`doc/power.csv`, which `python -m wisp_rail.views.power --to doc` writes from a signoff run,
and the datasheet of each state-holding cell takes its hold figures from `doc/hold.csv`,
which `python -m wisp_rail.views.hold --to doc` writes from a signoff run.

`make dl-speed` runs the Direct-logic speed study (`python -m wisp_rail.studies.dlspeed`):
every hold-high network and reset stack of dl_and2_x1 and dl_xor2_x1 on schematics with junction
areas, and the drawn gates on their extracted netlists, through the dualrail, hold and
writability benches, and reports the wiring capacitance and junction area of every internal
node of the drawn gates. It takes the kit buffer and load from the last signoff run and about
25 minutes on 7 cores, so it is not part of `make check`; its page is `doc/dl_speed.rst`.
`python -m wisp_rail.studies.nodes` gives the node report alone from `build/extracted/`.

| Corner | Liberty | Process, VPWR, temperature |
|---|---|---|
| tt | `lib/wisp_rail__tt_025C_1v80.lib` | tt, 1.80 V, 25 C |
| ss | `lib/wisp_rail__ss_100C_1v60.lib` | ss, 1.60 V, 100 C |

`make block` runs OpenROAD-flow-scripts on `blocks/core/`, an 8-bit dual-rail half
adder with completion detection built from the library's cells, into `build/block/`. `doc/usage.rst` gives the
`config.mk` lines that add the library to another ORFS design.

The characteriser (`python -m wisp_rail liberty`) runs one ngspice session for each cell
and corner on the netlist that `signoff extract` writes, one session per core. The
Liberty files are written with the `liberty-parser` package from PyPI, which also reads
them back for the Verilog path delays and the datasheets. The method is described in
`doc/characterisation.rst`.

## Tools

The build needs Python 3.10 or newer with venv, GNU make, Magic, Netgen, KLayout,
ngspice and Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and OpenROAD, Yosys and
OpenROAD-flow-scripts (its `flow/` folder as `$FLOW_HOME`) for the block. `.ci/run` installs
the Debian packages that are missing and stops if signoff, OpenROAD, Yosys, ORFS or the
kit is missing. The package's own dependencies (gdstk, liberty-parser, sympy) come from
PyPI into `build/venv`.

The project is signed off by `signoff`, which must be on the PATH. Its last line is
its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every
item that failed is listed in `signoff/pending`, the one list of what is not met yet.

## Layout of the repository

| Path | Holds |
|---|---|
| `wisp_rail/rules.py` | the rule table, each value with its KLayout and Magic rule names |
| `wisp_rail/library.py`, `wisp_rail/kit.py` | pins, function and legal inputs of each cell; paths into the kit |
| `wisp_rail/spice/` | netlist reading, waveforms and their measurements, logic evaluation, ngspice run folders |
| `wisp_rail/frame.py` | the slice frame: rails, wells, implants, pin grid, keep-outs |
| `wisp_rail/pcells/` | the `fet` and `via` PCells |
| `wisp_rail/cells/` | one layout generator per cell |
| `wisp_rail/characterise/` | the Liberty characteriser: states and walks, its sessions, delays and energies, Liberty |
| `wisp_rail/benches/` | bench decks and their post-processing; `waited`, the Direct-logic return delays after a wait against the Liberty |
| `wisp_rail/studies/` | the writability study, the switch-level check, the hold study, the Direct-logic speed study and its variants, the table grid study |
| `wisp_rail/views/` | LEF, Verilog, datasheets and the pages, which read signoff runs through `views/run.py` |
| `benches/` | bench decks, written by `wisp_rail.benches` |
| `cells/` | hand-written schematics |
| `lef/`, `lib/`, `verilog/` | committed views, written by `python -m wisp_rail` |
| `doc/cells/` | datasheets, written by `python -m wisp_rail datasheet` |
| `doc/comparison.rst` | counts, dualrail figures and energy beside the reference, the kit pair and the kit DIMS AND, written by `python -m wisp_rail.views.comparison` |
| `doc/power.rst`, `doc/power.csv` | iso_spc_x1 beside the kit's isolation cell, written by `python -m wisp_rail.views.power` |
| `doc/hold.rst` | the hold bench, the switch-level check and the hold study |
| `doc/hold.csv` | the hold bench's figures, written by `python -m wisp_rail.views.hold` |
| `doc/hold_study.rst` | the hold bench at sf and fs, written by `python -m wisp_rail.studies.holdstudy` |
| `doc/dl_speed.rst` | the Direct-logic speed study, written by `python -m wisp_rail.studies.dlspeed` |
| `blocks/core/` | the routed block: structural Verilog, ORFS `config.mk`, constraints |
| `signoff/` | signoff configuration, locked limits, open items |
| `tests/faults/` | planted bugs, each a patch applied to a copy by a signoff fault run or the hold study |
| `doc/` | reference manual |
