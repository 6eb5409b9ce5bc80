# keaprim

keaprim is a library of matched layout primitives for SKY130, written as Magic Tcl generators. Each generator draws a cell and writes the SPICE subcircuit of the same cell from its parameters, so that LVS holds the drawing against what was asked for. The library is proved on a broadband active balun, the single-to-differential converter of the thesis "CMOS Front-End Amplifier for Broadband DTV Tuner" (Section 2.3) with the buffer of Section 2.4, and on the mirror tree that biases it from one 10 uA pin.

The library holds the common-centroid `pair`, the `guardring`, the cascoded current `mirror`, the interdigitated poly resistor array `resarray` and the unit MIM capacitor array `mimarray`. The bias tree is laid out from library cells by the assembly script `design/bias/bias_tree.tcl` and signed off as the cell `bias_tree`. The balun exists as a schematic built from library cells and that cell, which signoff holds to the specification with the `op`, `ac`, `balance_uncomp` and `balance` benches until its layout exists, and whose output noise the `noise` bench prints. The `bias` bench measures the bias tree's six branch currents on its extracted netlist at the end of a supply ramp against their targets for the `bias_branch` stretch row, which is missed at all six points. The schematic meets every binding row at the six corner and temperature points, and the balun with every library cell extracted meets every binding row but `prediction_agreement` at those points and at the corner crossings, with room kept for the top-level routes. The `supply`, `headroom` and `stages` decks split the supply current, the headroom and the bandwidth for the design study, and are run with `signoff sim`. `make cell_extracted` runs the `op`, `ac` and balance benches on the balun with every library cell replaced by its extracted netlist, the study by which the cells are judged before the top level is drawn. The compensation capacitors CF and CB are sized by `scripts/size_balun.tcl`. The reference manuals are `doc/library.rst`, `doc/balun.rst` and `doc/bias.rst`. What is not built or not met yet is listed in `signoff/pending`.

## Requirements

| Tool | Used for |
|---|---|
| Magic 8.3 with the sky130A set-up under `$PDK_ROOT` (default `/opt/pdk`) | drawing, flattening and extraction |
| tclsh 8.6 with tcllib | checks, tables and tests |
| GNU make | the build |
| ngspice with the kit's models under `$PDK_ROOT/sky130A/libs.tech/combined` | the benches, and the tests of resistor values, MIM capacitance, mirror ratios and bench figures |
| `signoff` | DRC, LVS, extraction and the specification |

`signoff` is the project's sign-off tool and must be installed on the machine. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, which is the state of the project until the balun is built.

## Use

```
make
make test
```

`make` builds every cell of `cells/` from source into `build/`, then the bias tree from those cells (target `blocks`), and prints a table of the cells and their sizes. `make test` runs `tests/all.tcl`, whose last line counts the tests that passed and failed. `make check` runs the project's own layout checks on every built cell, on the bias tree and on both baluns, and `make signoff` runs `signoff run signoff/keaprim.toml`. `.ci/run` does all four in that order and prints the pending list.

### The balun on extracted cells

```
make cell_extracted
make cell_extracted SCHEMATIC_CELLS="mim_coupling pair_converter"
```

The target extracts every library cell that the balun uses, and the bias tree whole, with `signoff extract`, writes `build/cell_extracted/balun.spice`, `balun_uncomp.spice` and `trim.spice`, which holds both for the sizing script, and runs `signoff sim signoff/cell_extracted.toml` for `op`, `ac`, `balance_uncomp` and `balance` at the six points and the corner crossings of `signoff/crossings.toml` without mismatch. Each bench's lines are printed and kept in `build/cell_extracted/`. The target fails when a row is missed or a run fails. `SCHEMATIC_CELLS` keeps the named cells on their schematic, to see one cell's parasitics at a time. CI does not run it. `tclsh scripts/port_capacitance.tcl build/extracted/CELL.spice` prints an extracted cell's wiring capacitance between each pair of ports.

A generator can also be called from Magic started with the kit's `sky130A.magicrc`:

```
lappend auto_path /path/to/keaprim/lib
package require keaprim
keaprim::generate pair my_pair {fingers_a 6 fingers_b 6 rows 2} build
```

This draws `build/mag/my_pair.mag`, writes `build/spice/my_pair.spice` and returns a dict with the cell's bounding box and the layer and box of every port.

### Sizing CF and CB

```
make cells
tclsh scripts/cell_extracted.tcl
tclsh scripts/size_balun.tcl -netlist build/cell_extracted/trim.spice
make
```

The design's counts are trimmed on the balun with its extracted cells, which `scripts/cell_extracted.tcl` writes. The sizing script reads Cx and gm from an operating point of `balun_uncomp` at tt, 27 C, trims CF and CB by simulation, checks the pairs on the line of zero phase error at the six corner and temperature points and at the four corner crossings at 0 C and 65 C, and writes the pair of least worst compensated ratio to `design/balun/sizes.tcl` when that ratio is at most 1. `make` then rebuilds `mim_compensation`, which takes its unit counts from that file. The options `-corner`, `-temp`, `-netlist` (an extracted netlist), `-cf_node in|x`, `-sizes`, `-runs` and `-candidates` change the point, the netlist, where CF is tied, the file written, the number of trim runs and the number of pairs checked. With `-cf_node x` the file goes to `build/sizing/sizes_cf_x.tcl` and the design is left alone. `doc/balun.rst` describes the method.

## Repository

| Folder | Contents |
|---|---|
| `lib/` | the `keaprim` package, one file per generator, the subcircuit writer, the placing and drawing procs of assembly scripts |
| `lib/tech/` | layers, grid and rule values of sky130A |
| `cells/` | parameter sets of the library cells, one dict per cell, or a pointer to the sizes file |
| `design/` | hand-written SPICE of the balun and its bias tree, the bias tree's assembly script, and the generated sizes of CF and CB |
| `benches/` | ngspice decks that signoff runs, and the headroom and stages decks of the design study |
| `scripts/` | cell build, flattening, layout checks, cell table, the ramp check of the `op` bench, the balance, supply and bias benches, the sizing script, the hand value of the output noise, the cell-extracted balun and the port capacitance report |
| `signoff/` | sign-off configuration, its benches, the cell-extracted study configuration, the copied specification, the pending list |
| `tests/` | `all.tcl`, test files, `cases/`, `fixtures/`, `faults/` |
| `doc/` | library reference, balun reference, bias tree reference and the design review table |
