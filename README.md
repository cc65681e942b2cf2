# kadensemux

kadensemux is a compact cell library of multiplexers and tri-state drivers for the IHP SG13G2 process. It is meant for sensor read-out chips that sit next to engines and in downhole tools, so every cell is signed off from -40 C to 125 C and characterised at 150 C, where the results are reported but never used as a pass mark.

The cells sit on a row of their own: eight Metal1 tracks of 0.42 um (3.36 um) on a 0.48 um site named `kdm_core`, against the kit's 3.78 um. The row cells carry no well ties, so a `TAP` cell must be placed in every row at most every 38.40 um and at both row ends. The row is fixed in `tech/row_template.toml`, which every generator and writer reads.

## Quick start

On a fresh machine with the tools below, two commands do everything:

```
make          # virtual environment, GDS, LEF, Verilog and extracted netlists under build/
make test     # pytest, then signoff run signoff/kadensemux.toml
```

`make review` repeats the simulations of the second review of the plan on the kit's cells (see `doc/design_review.rst`).

`make xor` checks the device PCells and the rule table, and `make test` runs it too. It prints one line for each set, the documented example first, then the known misses, then the rule comparison, and it ends with `make: xor took N s` (7 s on this machine's 8 cores).

## Device PCells and rule table

The generators draw every transistor and tie from `kadensemux/pcells.py`, which takes its values from the rule table `kadensemux/rules.py`. The PCells `nmos`, `pmos`, `ntap1` and `ptap1` take the kit's parameters (`w`, `l` and `ng` in um) and draw the kit's geometry, so you can check them against the kit's own SG13_dev PCells.

The XOR study draws both in one KLayout session per device and compares them on every layer that either cell draws, plus a fixed list of layers, labels included. The sets are fixed in `tests/cases/xor_sweep.toml`. A set fails when any area or label differs, when the kit's cell is empty, when either transistor has no Cont, or when KLayout prints a traceback while the set is drawn. Sets that fail for a known reason are listed in the same file and in `signoff/pending` under `kadensemux-xor:`, and `make xor` fails on any other miss. Today 75 of the 91 sets match. The other 16 are transistors whose kit cell has no Cont, because the kit leaves out the contacts on fingers under 0.30 um that are no multiple of 10 nm. Our PCells contact such fingers, and the row cells use the same drawing code.

The rule comparison reads the tech module of ihp-gdsfactory 2.0.1, which `make xor` installs without its dependencies into `build/gf-venv` under Python 3.12, and sets each layer and rule value that it shares with our table beside ours and beside the SG13G2 Layout Rules. The document's values are kept in `tech/layout_rules.toml`. A value of ours that differs from the document fails `make xor`, while a package value that differs is only printed. In ihp-gdsfactory 2.0.1 six values differ from the document:

| package field | package (um) | rule | layout rules (um) |
|---|---|---|---|
| `metal1_width` | 0.14 | M1.a | 0.16 |
| `metal1_spacing` | 0.14 | M1.b | 0.18 |
| `metal2_width` | 0.16 | Mn.a | 0.20 |
| `metal2_spacing` | 0.16 | Mn.b | 0.21 |
| `via1_size` | 0.26 | V1.a | 0.19 |
| `via1_spacing` | 0.36 | V1.b | 0.22 |

The fault `tests/faults/nmos_contact_row_shift.patch` moves the nmos PCell's contacts up by one 5 nm grid step. Check faults of `signoff run` applies it to a copy of the project and passes only when `make xor` fails there with `Cont 0.008000 um2` on the documented example, the area of five contacts 0.16 um wide, each shifted by 0.005 um.

`make views` copies the rebuilt LEF and Verilog over the committed files in `lef/` and `verilog/`. Run it after a change to a generator, and commit the result: sign-off compares the committed views with the rebuilt ones.

## Sign-off

The library is judged by the sign-off command `signoff`, which runs the kit's DRC and LVS decks, abutment, extraction, LEF, logic and Liberty checks, and the specification of `signoff/kadensemux.limits.toml`. That file is locked and must never be edited. Only a run whose last line is `SIGNOFF PASS` is signed off. While the library is incomplete, the verdict is `SIGNOFF OPEN`, and every item that is not met or not built yet stands in `signoff/pending` with its reason. A release can't be cut while that list holds a row. Today `make test` ends with these two lines (the time varies):

```
SIGNOFF OPEN kadensemux (not signed off): 10 passed; open: routed, liberty, arcs, spec, goals
make: signoff run took 30 s
```

## Cells

| cell | function | sites | area (um2) | status |
|---|---|---|---|---|
| INV_X1 | Y = !A | 3 | 4.8384 | drawn, clean in drc, abutment, lvs, pex, lef and original |
| TAP | well and substrate ties | 2 | 3.2256 | drawn, clean in drc, abutment, lvs, pex and lef |
| FILL1 | filler, one site | 1 | 1.6128 | drawn, clean in drc, abutment, lvs, pex and lef |

The areas are the `CELL.area_um2` figures of `signoff run signoff/kadensemux.toml`. The other cells of the plan (MUX2_X1, EBUFN_X2 and the core and second-ring cells) are listed in `signoff/pending` until they are drawn.

INV_X1 uses a 0.74 um NMOS and a 1.12 um PMOS with 0.13 um gates. Its input A lands on the Metal2 track at x = 0.24 um and its output Y on the track at x = 1.20 um, both on Metal1 track 4 (y = 1.68 um).

The TAP holds an NWell tie strapped to VDD and a substrate tie under its own pSD strapped to VSS. It has `SYMMETRY X Y`, so OpenROAD can place it as the endcap of mirrored rows with `tapcell -distance 19.20 -endcap_master TAP`.

## Views

| view | location | made by |
|---|---|---|
| layout source | `kadensemux/cells/` | written in klayout.db |
| schematic | `cells/<CELL>.cdl` | written apart from the layout |
| GDS | `build/gds/<CELL>.gds` | `make gds`, not committed |
| LEF | `lef/<CELL>.lef`, `lef/kdm_core_site.lef` | `kadensemux/lef.py`, committed |
| Verilog | `verilog/<CELL>.v` | `kadensemux/verilog.py`, committed |
| extracted netlist | `build/extracted/<CELL>.spice` | `signoff extract`, not committed |

## Tools

The build and the tests need these tools on `PATH`. `.ci/run` installs the Python packages, and from Debian it installs make, patch and git, and KLayout, Icarus Verilog and Yosys when they are missing. It stops with a message when any other tool of the table is missing.

| tool | used for |
|---|---|
| `signoff` | sign-off of the library (required) |
| Python 3.11 | generators, writers and tests, in a virtual environment made by `make` |
| Python 3.12 | holds ihp-gdsfactory 2.0.1 for the rule comparison; `make xor` looks for it under `PYENV_ROOT` and in `/usr`, or takes it from `PYTHON312` |
| KLayout 0.30 (Python module `klayout` from PyPI) | layout generation, and the kit's DRC and LVS decks under `signoff` |
| Magic and Netgen | extraction and LVS under `signoff` |
| ngspice 45 | simulation under `signoff`, and characterisation |
| OpenROAD, OpenSTA, Yosys, Icarus Verilog | the routed block |
| IHP SG13G2 open PDK | `$PDK_ROOT/ihp-sg13g2` |

## Repository

| path | holds |
|---|---|
| `kadensemux/` | rule table, row template reader, device PCells, cell generators, LEF and Verilog writers, XOR study and rule comparison |
| `tech/` | row template, and the layout rules' values for the rule comparison |
| `cells/` | CDL schematics |
| `lef/`, `verilog/` | committed views |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases; `tests/cases/` holds the inputs the project writes (the XOR sweep), `tests/faults/` the planted faults |
| `doc/` | design review table |
| `benches/review/` | simulations of the second review of the plan |
