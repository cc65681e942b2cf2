# kadensemux

kadensemux is a compact cell library of multiplexers and tri-state drivers for the IHP SG13G2 process. It is meant for sensor read-out chips that sit next to engines and in downhole tools, so it is to be signed off from -40 C to 125 C and characterised at 150 C, where the results are reported but never used as a pass mark. Today timing is characterised at tt 27 C and ss 125 C only. The ss 125 C file is no bound at -40 C, where arcs with slow inputs are slower (see "Sizing at the slow corner"), and the slow -40 C file stands in `signoff/pending` with the other corners of `make temp-all`.

The cells sit on a row of their own: eight Metal1 tracks of 0.42 um (3.36 um) on a 0.48 um site named `kdm_core`, against the kit's 3.78 um. The row cells carry no well ties, so a `TAP` cell must be placed in every row at most every 38.40 um and at both row ends. The row is fixed in `tech/row_template.toml`, which every generator and writer reads.

## Quick start

On a fresh machine with the tools below, two commands do everything:

```
make          # virtual environment, GDS, LEF, Verilog, extracted netlists and Liberty under build/
make test     # pytest, the XOR study, the sizing study, the Liberty cross-check, the tri-state check, then signoff run signoff/kadensemux.toml
```

Each stage of `make test` ends with its time in a line such as `make: xor took N s`, and `.ci/run` prints the time of each of its own stages, so the log of a CI run gives the stage times of that run. On a fresh clone of b1fb0db limited to 2 cores (`taskset -c 0,1`), with an empty HOME, `.ci/run` took 474 s:

| stage | time |
|---|---|
| Debian packages and tools | 5 s |
| virtual environment | 41 s |
| `make all` | 145 s, of which `make lib` 132 s |
| `make test` | 283 s: pytest 36 s, xor 12 s, sizing 58 s, lib-check and tristate-check about 54 s, `signoff run` 123 s with its five faults in 78 s |

`make sizing` compares the delays of the logic cells with the kit's cells at the slow corner, at -40 C and 125 C (see "Sizing at the slow corner").

`make tristate-check` compares the capacitance and the floating leakage of every three-state output with the Liberty files (see "Tri-state check").

`make review` repeats the simulations of the plan's second review on the kit's cells and prints the figures listed in `benches/review/README.rst`. The findings of every review, each with its fix and what covers it, are in `doc/design_review.rst`.

`make xor` checks the device PCells and the rule table. It prints one line for each set, the documented example first, then the known misses, then the rule comparison.

## Device PCells and rule table

The generators draw every transistor and tie from `kadensemux/pcells.py`, which takes its values from the rule table `kadensemux/rules.py`. The PCells `nmos`, `pmos`, `ntap1` and `ptap1` take the kit's parameters (`w`, `l` and `ng` in um) and draw the kit's geometry, so you can check them against the kit's own SG13_dev PCells.

The XOR study draws both in one KLayout session per device and compares them on every layer that either cell draws, labels included. Each device also has a list of layers that both cells must draw (Cont, Activ, GatPoly and Metal1 for nmos, with pSD and NWell added for pmos, and Cont, Activ, Metal1 and NWell or pSD for the ties). The sets are fixed in `tests/cases/xor_sweep.toml`. A set fails when any area or label differs, when the kit's cell is empty, when either cell lacks a layer of its list, or when KLayout prints anything while the set is drawn. Sets that fail for a known reason are listed in the same file and in `signoff/pending` under `kadensemux-xor:`, and `make xor` fails on any other miss. Today 75 of the 91 sets match. The other 16 are transistors whose kit cell has no Cont, because the kit leaves out the contacts on fingers under 0.30 um that are no multiple of 10 nm. Our PCells contact such fingers, and the row cells use the same drawing code.

The rule comparison reads the tech module of ihp-gdsfactory 2.0.1, which `make xor` installs without its dependencies into `build/gf-venv` under Python 3.12, and sets each layer and rule value that it shares with our table beside ours and beside the SG13G2 Layout Rules. The document's values are kept in `tech/layout_rules.toml`. A value of ours that differs from the document fails `make xor`, while a package value that differs is only printed. In ihp-gdsfactory 2.0.1 six values differ from the document:

| package field | package (um) | rule | layout rules (um) |
|---|---|---|---|
| `metal1_width` | 0.14 | M1.a | 0.16 |
| `metal1_spacing` | 0.14 | M1.b | 0.18 |
| `metal2_width` | 0.16 | Mn.a | 0.20 |
| `metal2_spacing` | 0.16 | Mn.b | 0.21 |
| `via1_size` | 0.26 | V1.a | 0.19 |
| `via1_spacing` | 0.36 | V1.b | 0.22 |

The fault `tests/faults/nmos_contact_row_shift.patch` moves the nmos PCell's contacts up by one 5 nm grid step. Check faults of `signoff run` applies it to a copy of the project and passes only when `make xor` fails there with `Cont 0.008000 um2` on the documented example. Each shifted contact differs from the kit's by two slivers of 0.16 x 0.005 um (0.0016 um2), and the example's four 0.25 um fingers have five contacts.

`make views` copies the rebuilt LEF, Verilog and Liberty over the committed files in `lef/`, `verilog/` and `lib/`. Run it after a change to a generator or to the characteriser, and commit the result: sign-off compares the committed views with the rebuilt ones. The Verilog delays are read from the committed typical Liberty, so after a change that moves the Liberty you must run `make views` twice.

## Sign-off

The library is judged by the sign-off command `signoff`, which runs the kit's DRC and LVS decks, abutment, extraction, LEF, logic and Liberty checks, and the specification of `signoff/kadensemux.limits.toml`. That file is locked and must never be edited. Only a run whose last line is `SIGNOFF PASS` is signed off. While the library is incomplete, the verdict is `SIGNOFF OPEN`, and every item that is not met or not built yet stands in `signoff/pending` with its reason. A release can't be cut while that list holds a row. Today `make test` ends with these two lines, N being the time of that run:

```
SIGNOFF OPEN kadensemux (not signed off): 12 passed; open: routed, spec, goals
make: signoff run took N s
```

Where the lock's own copy of the limits is not present, check lock has nothing to compare and is reported as not applicable, so the line reads `11 passed` and ends with `not applicable: lock`.

## Cells

| cell | function | sites | area (um2) | status |
|---|---|---|---|---|
| INV_X1 | Y = !A | 3 | 4.8384 | drawn, clean in drc, abutment, lvs, pex, lef, original and logic; characterised at tt and ss, clean in liberty and arcs |
| MUX2_X1 | Y = S ? D1 : D0 | 9 | 14.515 | drawn, clean in drc, abutment, lvs, pex, lef, original and logic; characterised at tt and ss, clean in liberty and arcs |
| EBUFN_X2 | Z = A when EN_N = 0, else high impedance | 10 | 16.128 | drawn, clean in drc, abutment, lvs, pex, lef, original and logic; characterised at tt and ss, clean in liberty and arcs |
| TAP | well and substrate ties | 2 | 3.2256 | drawn, clean in drc, abutment, lvs, pex and lef |
| FILL1 | filler, one site | 1 | 1.6128 | drawn, clean in drc, abutment, lvs, pex and lef |

The areas are the `CELL.area_um2` figures of `signoff run signoff/kadensemux.toml`. The kit's mux2_1 and ebufn_2 are ten of our sites wide (4.80 um) on a taller row. MUX2_X1 is one site narrower and takes 80 % of the kit cell's 18.144 um2, and EBUFN_X2 is as wide as ebufn_2 and takes 89 %. The core and second-ring cells of the plan are listed in `signoff/pending` until they are drawn.

The signal pins lie on Metal1 pin tracks, and each one holds a Via1 landing on the Metal2 tracks given below (x in um, at the centre of a site). A pin with two landings gives the router a choice. D0 and D1 share two Metal2 tracks on different Metal1 tracks, so the router takes one track for each.

| cell | pin | Metal1 track (y) | Metal2 tracks (x) | capacitance (fF) | kit pin (fF) |
|---|---|---|---|---|---|
| INV_X1 | A | 4 (1.68) | 0.24 | 3.11 | A, 3.09 |
| INV_X1 | Y | 4 (1.68) | 1.20 | | |
| MUX2_X1 | S | 4 (1.68) | 0.72, 1.20 | 6.04 | S, 5.23 |
| MUX2_X1 | D0 | 4 (1.68) | 1.68, 2.16 | 3.27 | A0, 3.12 |
| MUX2_X1 | D1 | 3 (1.26) | 1.68, 2.16 | 3.53 | A1, 4.13 |
| MUX2_X1 | Y | 4 (1.68) | 4.08 | | |
| EBUFN_X2 | A | 4 (1.68) | 0.72, 1.20 | 3.08 | A, 2.90 |
| EBUFN_X2 | Z | 4 (1.68) | 1.68, 2.16 | | |
| EBUFN_X2 | EN_N | 4 (1.68) | 3.12, 3.60 | 5.49 | TE_B, 5.33 |

The input capacitances come from the run of `make sizing` on this commit, at tt 1.20 V and 27 C, on the extracted netlists of our cells and of the kit's (see "Sizing at the slow corner"). MUX2_X1's S pin is 16 % heavier than mux2_1's, because S drives a select inverter of 0.74 and 1.12 um, the width of the cell's shared strips, against the kit's 0.55 and 0.84 um. A narrower select inverter would need a diffusion of two widths in one strip, which the generator does not draw, so count S of MUX2_X1 as about 6 fF when you size its driver.

INV_X1 uses a 0.74 um NMOS and a 1.12 um PMOS with 0.13 um gates.

MUX2_X1 is a select inverter, an AOI-style mux onto the inner node n_yb (the inverse of Y) and an output inverter, as in the kit's mux2_1. All NMOS are 0.74 um and all PMOS 1.12 um wide, each on one diffusion strip of six gates. The two data gates change places between the strips, so the NMOS data gates stand 0.31 um left of the PMOS data gates. The D0 gate jogs across in poly on the lower gap row (Metal1 track 3), and D1 joins its two halves in Metal1 over that jog. The gap between the strips is 0.86 um and holds two rows of gate contacts, on tracks 3 and 4, staggered so that no column holds two. Sb runs over the PMOS strip on track 5, and n_yb on track 2 over the NMOS strip and on track 6 over the PMOS strip, so the source contacts under those wires sit only below them on the NMOS side and above them on the PMOS side.

EBUFN_X2 has a data inverter at the left, an output stage in the middle and an enable inverter at the right, each on its own diffusion. The stage has the kit's widths, 0.74 um NMOS and 1.12 um PMOS a finger, and its gates are ordered as in the kit's ebufn_2: the two an gates share the Z drain, and the two enable gates share the rail source. The inner nodes of the stage lie at both ends and in the middle, and a Metal1 strap joins them on each strip, passing the Z contact on one side and the rail contact on the other. The gap between the strips is 0.86 um and holds two rows of gate contacts, on tracks 3 and 4. On the NMOS side the enable gates take en from a poly bar just over the strip, contacted on the lower row. On the PMOS side they take EN_N from a poly bar just under the strip, which runs on to the enable inverter's gate and is contacted on the upper row. an and en run on the lower row, and every pin lands on the upper row. The data and enable inverters have the kit's widths, 0.64 um NMOS and 1.00 um PMOS.

The fault `tests/faults/mux2_select_d1_swap.patch` swaps S and D1 in the MUX2_X1 generator and in its CDL alike, so LVS still passes while the cell computes the wrong function. Check faults of `signoff run` passes only when check logic then fails on MUX2_X1.

The fault `tests/faults/ebufn_enable_sense.patch` inverts the enable of EBUFN_X2 in its generator and its CDL alike. The NMOS enable gates join EN_N, whose bar then runs over the NMOS strip to the enable inverter's gate, and the PMOS enable gates take en through a contact of their own, so the cell drives Z while EN_N is high and still passes DRC and LVS. Check faults passes only when check logic fails on `EBUFN_X2/tt/verilog/Z`.

Each generator gives its device sizes in a table with a reason for every width, and the CDL in `cells/` states the same sizes on its own, so that LVS compares two sources.

### Sizing at the slow corner

A drive name promises the drive of the kit cell of the same name. `make sizing` (part of `make test`) simulates INV_X1, MUX2_X1 and EBUFN_X2 from their extracted netlists beside the kit's inv_1, mux2_1 and ebufn_2, at mos_ss and 1.08 V, at -40 C and 125 C, with 100 ps and 500 ps input ramps and loads of 5, 20, 50 and 100 fF. For every point it prints the delay (50 % to 50 %) and the output transition (20 % to 80 % of VDD) of both cells and their ratio. A delay or transition more than 3 % above the kit cell's at 50 or 100 fF is a drive miss. Each arc that misses must stand in `signoff/pending` as `plan:drive:<CELL>:<arc>`, where the arc is the input pin and the output edge with any side states (`A_rise`, `S_fall_D0=1_D1=0`), and the study fails when its misses and those rows differ.

The study checks its own delays at two points. The kit cells' delays at 125 C, 100 ps and 5 fF must agree with the kit's slow Liberty file within a factor of 1.35 (0.935 to 1.117 in the run below). The A to Z rising delays and 20 to 80 % transitions of EBUFN_X2 and ebufn_2 at 500 ps, 100 fF and 125 C must agree within 5 % with the hand-written bench `benches/sizing/ebufn_a_rise_100ff.sp` (delays 704.0 and 710.6 ps, transitions 643.6 and 643.2 ps, equal in both, in the `make sizing` of the fresh-clone CI run of 04740a2). The study checks that the bench states the model section, temperature and supply of the corner it compares at. The falling transition at that point is 465.8 ps in the same run, so a swapped edge fails the 5 % bound.

In the run of `make sizing` on this commit no arc from a data or select input misses. The largest ratios at 50 and 100 fF and the slowest points were these (times in ps):

| cell | largest delay ratio | largest transition ratio | slowest point | ours | kit cell |
|---|---|---|---|---|---|
| INV_X1 | 1.001 | 1.001 | A to Y rising, 500 ps, 100 fF, -40 C | 687.8 | 687.5 |
| MUX2_X1 | 0.999 | 1.000 | S to Y rising, D0 = 1, D1 = 0, 500 ps, 100 fF, -40 C | 784.4 | 817.0 |
| EBUFN_X2 | 0.995 | 1.003 | A to Z rising, EN_N = 0, 500 ps, 100 fF, -40 C | 751.5 | 757.5 |

With 500 ps inputs every arc is slower at -40 C than at 125 C. With 100 ps inputs at 50 and 100 fF most arcs are slower at 125 C, so both ends are simulated.

The enable and disable arcs of EBUFN_X2 are set beside ebufn_2's TE_B arcs by the characteriser's own runner, with the definitions of "Three-state outputs" below: the enable at 50 and 100 fF, and the disable, which takes no load, at each slew. The same 3 % rule applies to every enable figure at those loads and to every disable. Where the kit's disable delay is below zero, because the driver lets go before EN_N reaches 50 %, ours over the kit's means nothing, so the ratio is taken as 1 plus our lateness over the magnitude of the kit's delay. In the `make sizing` of the fresh-clone CI run of b1fb0db the enable lay within 1.003 of ebufn_2 at every point and the disable with A = 0 within 1.007, while the disable with A = 1 (Z leaving 1) missed at three of its four points:

| disable, A = 1 | -40 C | 125 C |
|---|---|---|
| 100 ps | 10.8 ps against 8.3 ps (1.313) | 30.5 ps against 26.7 ps (1.143) |
| 500 ps | -47.9 ps against -49.1 ps (1.024) | 37.0 ps against 35.4 ps (1.045) |

The PMOS inner node of EBUFN_X2's stage, which keeps feeding Z through the data devices after the enable devices turn off, carries a longer Metal1 strap than ebufn_2's (0.10 against 0.03 fF to EN_N and 0.50 against 0.30 fF to VDD, from a measurement outside the project). The miss stands in `signoff/pending` as `plan:drive:EBUFN_X2:EN_N_disable_fall_A=1` until the strap is redrawn. The difference is 3.8 ps at most, against enable and A to Z delays of hundreds of ps on a bus.

The study also takes the capacitance of every input pin at tt 1.20 V and 27 C, as the charge of one 100 ps rising edge over VDD with the output open. The other inputs are held where the pin switches the output (D1 = 0 and S = 0 for D0, D0 = 0 and S = 1 for D1, D0 = 0 and D1 = 1 for S, EN_N = 0 for A and A = 0 for EN_N). The figures stand in the pin table beside the kit cell's and are reported, not judged. The kit inv_1's A is checked against the kit's typical Liberty file within a factor of 1.35 (3.09 against 2.87 fF, where the Liberty file is at 25 C).

## Characterisation

`make lib` characterises INV_X1, MUX2_X1 and EBUFN_X2 from their extracted netlists (`build/extracted/<CELL>.spice`, which `signoff extract` writes) and writes `build/lib/kadensemux_tt_1p20V_27C.lib` and `build/lib/kadensemux_ss_1p08V_125C.lib`. Check liberty, arcs and logic of `signoff run` judge these built files, and check rebuilt compares them with the committed copies in `lib/`.

Every table is 7 by 7, input slew by load. The slew index is 10, 30, 80, 200, 500, 1200 and 2500 ps. The load index of an X1 output is 1, 4, 10, 25, 50, 100 and 200 fF, several times the largest net of the routed block, and that of an X2 output twice as much, 2, 8, 20, 50, 100, 200 and 400 fF. The library states these definitions once:

| quantity | definition |
|---|---|
| input slew | a straight ramp from rail to rail whose 20 to 80 % time is the index value, so the whole ramp lasts slew / 0.6 |
| delay | input at 50 % of VDD to output at 50 % |
| output slew | 20 % to 80 % of VDD |
| pin capacitance | charge drawn by the input over one 80 ps ramp, started from the operating point, and the 2 ns after it, divided by VDD, with the output on the least load. `rise_capacitance` and `fall_capacitance` are the greatest over the side states in which the pin moves the output, and `capacitance` is their mean |
| leakage | power drawn from VDD and from the inputs at the operating point, each input held at its rail, so the inputs' gate current is counted, for every input state with its `when`. `cell_leakage_power` is the mean of the states |
| internal energy | energy drawn from VDD over the run, less the leakage and, for a rising output, less VDD times the charge that the load's own current carries (C VDD^2 once the output has settled). The leakage is the supply current of the state before the edge until the input crosses 50 %, and of the state after it from then on, each taken from an operating point of that state |
| input energy | the same for an input that moves no output (S with D0 = D1, for example), one table over the slew index for each such state |

ngspice writes every solver step of each waveform, and the measures are taken from those samples by linear interpolation. The output must leave within 10 % of one rail and settle within 1 % of VDD of the other before the run ends, or the cell fails. Every transient of the characteriser runs under one step rule, `STEP` in `kadensemux/characterise/decks.py`:

| setting | value | reason |
|---|---|---|
| method | Gear | the trapezoidal method leaves the supply current ringing by about 0.9 uA against about 1 nA of leakage |
| `trtol` | 0.03 | the step shrinks wherever the output or an inner node moves fast, so a fast output behind a slow ramp is crossed in many steps. At 0.05 the enable of EBUFN_X2 at ss, 2.5 ns and 2 fF, whose 52 ps delay lies between two crossings 2 ns into the ramp, moved 0.51 % on halving the step. At 0.03 the tables cost about a tenth more (see `make bench-char` below) |
| `chgtol` | 1e-16 C | at the default of 1e-14 C, above every charge in an X1 cell, truncation control never acts |
| step cap | 50 ps | holds the slow ramps, where a small energy is the difference of the supply's integral and the leakage over the run |

The rule is right when halving the step moves no delay or slew at a corner point of a table by more than 0.5 % and no energy by more than 2 %. Half the step is an eighth of `trtol`, because the truncation error of a second-order method grows with the cube of the step, and half the cap. `make lib-check` checks this (see below). The rule replaced a cap of 10 ps or a tenth of the input slew under the trapezoidal method, which read the output slew of MUX2_X1 S to Y at 2.5 ns and 1 fF about 3 % slow and let the energies along a row swing by up to 20 %.

An arc in which other inputs can take several levels is first screened. Each side state in which the pin moves the output is simulated at the four corner points of the grid on both output edges. States of one sense whose delays and slews all agree within 0.5 % or 0.5 ps (the greater) at these eight points are merged into one group, whose `when` is the disjunction of its states, such as `!D0&D1 | D0&D1`. States are taken in side-state order, and a state joins the first group in which it agrees with every member, so a chain of states each close to the next does not become one group. Each group that has the greatest or the least delay or slew at one of the points is then simulated over the whole grid on both edges, by the member that was the slowest at the most points. The unconditional timing group takes the greatest delay, slew and energy over those groups at each grid point, so it is never faster than any state allows, and when more than one group is kept, each is also written as a group of its own with `when` and `sdf_cond`, for hold checks. On MUX2_X1 every arc has two states, 19 ps or more apart in some slew, so none are merged and both are kept. S to Y is `non_unate`, made of the positive state `!D0&D1` and the negative state `D0&!D1`.

### Three-state outputs

A three-state output such as EBUFN_X2's Z has, besides its arcs from the data input, a `three_state_enable` and a `three_state_disable` timing group from the enable pin, and the pin carries `three_state : "EN_N"`. Each group holds a rise and a fall table, one for each level of A:

| quantity | definition |
|---|---|
| enable | EN_N falls with A held. Z starts at the rail opposite A's level, set by `.ic`, with no pull, and carries the table's load. Delay and slew are taken as for any arc (50 % to 50 %, 20 % to 80 %). `cell_rise` is A = 1 and `cell_fall` is A = 0 |
| disable | EN_N rises with A held. An operating point with 10 kohm from Z to the rail opposite A's level finds where the driver rests. The pull is then removed and a DC source holds Z at that level, so the source carries the driver's current alone. The delay runs from EN_N at 50 % to the last moment the source's current falls through 10 % of its settled value, the value before the edge. `rise_transition` and `fall_transition` are the time in which that current falls from 80 % to 20 % of its settled value. Nothing loads the held Z, so every column of a row holds the same value. `cell_rise` is Z leaving 0 (A = 0) and `cell_fall` Z leaving 1 (A = 1), as Liberty reads a disable |
| Z capacitance | with the driver off (EN_N high), the charge that a source draws over one 80 ps ramp of Z, started from the operating point, and the 2 ns after it, divided by VDD, for each level of A. `rise_capacitance` and `fall_capacitance` are the greatest over A, and `capacitance` is their mean |
| leakage | every input state with its `when`, Z left open, so Z floats in the states with EN_N high |
| enable energy | Z's `internal_power` from EN_N, measured on the enable runs as for any arc |
| disable energy | the energy drawn from VDD, less leakage, while EN_N rises and Z is left on the least load. The disable moves no output, so it is written on pin EN_N as `rise_power` with `when` `!A` and `A` |
| A's energy with EN_N high | as for any input that moves no output, with Z started at 0 V by `.ic` and left floating |

The disable does not end on Z's voltage, because a driver against 10 kohm rests far from its rail (EBUFN_X2 at 0.812 V with A = 1 and 0.170 V with A = 0 at ss, in the operating point of the disable deck of `make lib-check`), so Z would pass any threshold while the driver still delivers most of its current. Nor does it end on the current of a source in series with a pulled and loaded Z, because that current also discharges Z's own capacitance (on the kit's ebufn_2 at ss 125 C with A = 1, 132.9 ps at 5 fF against 26.7 ps for the driver letting go, in the review behind DR-24). A delay below zero, where the driver lets go before EN_N reaches 50 % at a slow ramp, is what the circuit does and is kept (the tt enable with A = 1 at 2.5 ns and 2 fF is -146.6 ps in the committed typical file). The characteriser never checks a floating Z for its end level, because charge shared with the stage's inner nodes moves it (from 0 V to 0.34 V on 2 fF, in a development run at ss with A falling at 10 ps and EN_N high).

The Verilog model gives the EN_N path six delays, 01, 10, 0z, z1, 1z and z0, from the enable group (z1 and z0, also used for 01 and 10, which EN_N alone cannot cause) and the disable group (0z and 1z) at the specify point.

Each table is one ngspice process on one thread. It solves the operating points of the states before and after the edge, then loops over the grid, altering the load and the input ramp in place, because a `reset` to take new parameters reads the model library again at about 50 ms a point. The tables go to a pool of one worker per core, each worker in its own run folder under `build/char/`. The characteriser prints one line for each finished table, with its CPU and wall time. It keeps one record for each cell and corner in `build/char/<corner>/<CELL>.json` and writes a Liberty file from the records of every library cell, so `make lib LIB_CELLS=MUX2_X1 CORNERS=ss` characterises one cell at one corner and rewrites only that corner's file. Writing fails when a cell's record is missing or was made from another netlist than the one in `build/extracted/`. A failed measure, a missing netlist or an ngspice error stops the cell with a message that names the deck, and then no Liberty file is written.

The Verilog models take their `specify` delays from `lib/kadensemux_tt_1p20V_27C.lib` at the grid point of 80 ps and 10 fF, which the file names, so each delay lies within its table.

Each model drives its outputs through a gate primitive, `buf` or, for a three-state output, `bufif1` on its enable, which reads a floating (z) input as x, as the kit's models do. A cell that drives its output from a floating input therefore gives x, and so does a bus net with an enabled driver whose A floats. `tests/test_verilog.py` runs the committed models in Icarus through every state of their inputs at 0, 1, x and z, with and without the `specify` delays, on two EBUFN_X2 sharing one net, and on MUX2_X1 feeding an EBUFN_X2 beside a second driver.

`make lib-check` (part of `make test`) repeats figures of each Liberty file that `signoff` does not re-simulate, or re-simulates only as a sum, with hand-written decks in `benches/char/`. Each deck is written apart from the characteriser, with its corner as literals, and the check fails when the file's `nom_voltage` is not the deck's supply, when an input slew or grid point is not the one the deck is written for, or when an input or output is off its rail before or after the edge.

| file | figure | point | bound | deck |
|---|---|---|---|---|
| `kadensemux_tt_1p20V_27C.lib` | INV_X1 A to Y `cell_fall` and `fall_transition` | 200 ps, 50 fF | 5 % | `inv_x1_a_fall_tt.sp` |
| `kadensemux_tt_1p20V_27C.lib` | INV_X1 A to Y `rise_power` | 80 ps, 1 fF | 2 % | `inv_x1_a_rise_power_tt.sp` |
| `kadensemux_ss_1p08V_125C.lib` | MUX2_X1 S to Y `cell_rise` and `rise_transition`, slower of both states | 80 ps, 200 fF | 5 % | `mux2_x1_s_rise_ss.sp` |
| `kadensemux_ss_1p08V_125C.lib` | MUX2_X1 leakage when `D0&D1&!S` | operating point | 0.5 % | `mux2_x1_leakage_ss.sp` |
| `kadensemux_tt_1p20V_27C.lib` | EBUFN_X2 EN_N to Z enable, `cell_rise`, `rise_transition`, `cell_fall` and `fall_transition` | 30 ps, 8 fF | 5 % | `ebufn_x2_en_n_enable_tt.sp` |
| `kadensemux_tt_1p20V_27C.lib` | EBUFN_X2 EN_N to Z enable `rise_power` | 80 ps, 20 fF | 2 % | `ebufn_x2_en_n_rise_power_tt.sp` |
| `kadensemux_tt_1p20V_27C.lib` | EBUFN_X2 EN_N pin `rise_power` when `!A` (the disable energy) | 80 ps, 2 fF | 2 % | `ebufn_x2_en_n_pin_power_tt.sp` |
| `kadensemux_ss_1p08V_125C.lib` | EBUFN_X2 EN_N to Z disable, `cell_rise`, `rise_transition`, `cell_fall` and `fall_transition` | 200 ps | 5 % | `ebufn_x2_en_n_disable_ss.sp` |

A swapped table must not pass, so before any deck runs, the value that the other output edge's table gives at the same point must lie at least twice the bound away (10 % for delay and slew, 4 % for energy), and every other leakage state at least 1 % away. A three-state figure must also lie that far from the same table of the other timing group (the disable beside the enable). After the run, the check also fails when the other edge's value or another state lies within the bound of the deck. The enable energies of EBUFN_X2 rise and fall lie within 0.7 % of each other at every grid point, so they can never lie 4 % apart. For that figure the fall table must instead lie within the 2 % bound of the rise table, so a swap of the two stays within the bound, and the same holds for EN_N's disable energy in the states `!A` and `A` (0.96 % apart at 80 ps). The disable energy is negative, because the rising EN_N charges the enable PMOS gates, whose sources sit on VDD, and pushes charge back into VDD, so its deck must give a negative figure too.

The enable deck sets Z by `.ic` and carries the table's load. The disable deck holds each Z by a DC source, but it cannot take out the pull between the operating point and the transient, so a second copy of the cell rests against 10 kohm and gives its Z level to the held copy's source. It checks that the settled current equals the pull's current at the rest level within 1 %, and that the current at the end of the run is under 10 % of it. The energy deck takes the load's charge from the current of a 0 V source in series with the load. The energy deck integrates with Gear at a 2 ps cap and takes its leakage from the supply current at the start and end of the run, which do not ring on a 1 fF load. The leakage deck sums the power of the supply and of every input source, because the inputs carry about 0.9 % of the state's leakage. The leakage state was chosen among those that `signoff` did not compare in its run, and is at least 13 % from every other state.

In the run of `.ci/run` on a fresh clone of b1fb0db, on 2 cores, the points gave (the EN_N disable energy, added later, from the run of `make lib-check` that added it):

| file | figure | table | deck | other edge or nearest state |
|---|---|---|---|---|
| tt | INV_X1 `cell_fall` | 208.8 ps | 208.9 ps | `cell_rise` 234.2 ps |
| tt | INV_X1 `fall_transition` | 159.4 ps | 158.9 ps | `rise_transition` 210.6 ps |
| tt | INV_X1 `rise_power` | 3.823 fJ | 3.824 fJ | `fall_power` -0.608 fJ |
| ss | MUX2_X1 `cell_rise` | 1070.5 ps | 1070.5 ps | `cell_fall` 971.8 ps |
| ss | MUX2_X1 `rise_transition` | 1255.2 ps | 1254.7 ps | `fall_transition` 1007.1 ps |
| ss | MUX2_X1 leakage, `D0&D1&!S` | 992.8 pW | 992.8 pW | `!D0&D1&!S` 862.0 pW |
| tt | EBUFN_X2 enable `cell_rise` | 55.4 ps | 55.4 ps | disable `cell_rise` 45.5 ps |
| tt | EBUFN_X2 enable `rise_transition` | 46.5 ps | 46.4 ps | `fall_transition` 34.8 ps |
| tt | EBUFN_X2 enable `cell_fall` | 73.9 ps | 73.9 ps | `cell_rise` 55.4 ps |
| tt | EBUFN_X2 enable `fall_transition` | 34.8 ps | 34.8 ps | disable `fall_transition` 29.4 ps |
| tt | EBUFN_X2 enable `rise_power` | 15.844 fJ | 15.863 fJ | `fall_power`, within 2 % |
| tt | EBUFN_X2 EN_N `rise_power` when `!A` | -3.487 fJ | -3.489 fJ | when `A` -3.454 fJ, within 2 % |
| ss | EBUFN_X2 disable `cell_rise` | 129.5 ps | 129.5 ps | enable `cell_rise` 104.0 ps |
| ss | EBUFN_X2 disable `rise_transition` | 39.0 ps | 38.8 ps | enable `rise_transition` 49.7 ps |
| ss | EBUFN_X2 disable `cell_fall` | 28.6 ps | 28.6 ps | `cell_rise` 129.5 ps |
| ss | EBUFN_X2 disable `fall_transition` | 98.7 ps | 98.5 ps | `rise_transition` 39.0 ps |

`make lib-check` then runs the step check of `kadensemux/characterise/stepcheck.py`. It takes one arc of each cell at tt and at ss (INV_X1 A to Y, MUX2_X1 S to Y with D0 high and D1 low, whose fast output behind a slow ramp was read slow under the old rule, and EBUFN_X2 A to Z), and EBUFN_X2's enable and disable for both levels of A at both corners. It runs the characteriser's own deck and measures at the four corner points of the grid on both output edges (the disable at the least and the greatest slew), once under the step rule and once at half its step, and fails when a delay or slew moves by more than 0.5 % or an energy by more than 2 %, or when an energy changes sign. It prints one line for each point. Under the old rule (trapezoidal, 10 ps cap) the same MUX2_X1 case fails on the output slew at 2.5 ns and 1 fF, which `tests/test_stepcheck.py` shows on the schematic netlist.

In the same run the largest moves under half the step, over both corners, both output edges and the four corner points, were:

| cell and arc | delay | slew | energy |
|---|---|---|---|
| INV_X1 A to Y | +0.05 % (tt rise, 10 ps, 200 fF) | +0.18 % (tt fall, 2.5 ns, 1 fF) | +0.78 % (ss fall, 2.5 ns, 200 fF, 0.390 against 0.387 fJ) |
| MUX2_X1 S to Y, `D0&!D1` | +0.03 % (tt rise, 10 ps, 200 fF) | +0.25 % (tt rise, 2.5 ns, 1 fF) | -0.05 % (tt fall, 10 ps, 1 fF) |
| EBUFN_X2 A to Z | -0.04 % (ss fall, 2.5 ns, 2 fF) | +0.18 % (ss rise, 2.5 ns, 2 fF) | -0.07 % (tt rise, 10 ps, 2 fF) |
| EBUFN_X2 enable | -0.31 % (ss rise, 2.5 ns, 2 fF, 51.72 against 51.88 ps) | +0.15 % (ss fall, 2.5 ns, 2 fF) | -0.07 % (tt rise, 10 ps, 2 fF) |
| EBUFN_X2 disable | -0.20 % (ss fall, 10 ps) | +0.31 % (tt rise, 2.5 ns) | |

The energies of INV_X1's falling output lie near zero at some points (-0.027 fJ at ss, 10 ps and 200 fF), where they are the difference of the supply's integral and the leakage over the run, and the step check holds them to 2 % like every other energy.

`make bench-char` characterises the three central cells at tt and ss in `build/bench-char/` and prints the same lines with a summary.

`make bench-char` was run on 86950a0, before the step rule, the operating-point leakage and the screen tolerance, and on 81ed55f, which brought them, each on 8 workers on the same machine:

| tables | count | CPU each on 86950a0 (s) | CPU on 86950a0 (s) | CPU each on 81ed55f (s) | CPU on 81ed55f (s) |
|---|---|---|---|---|---|
| INV_X1 screens, 4 points | 4 | 0.76 to 1.03 | 3.6 | 0.21 to 0.38 | 1.1 |
| INV_X1 full tables, 49 points | 4 | 3.20 to 3.57 | 13.5 | 0.70 to 1.00 | 3.4 |
| MUX2_X1 screens, 4 points | 24 | 2.77 to 3.85 | 78.2 | 0.48 to 0.92 | 15.9 |
| MUX2_X1 full tables, 49 points | 24 | 11.7 to 16.4 | 347.9 | 3.67 to 6.53 | 121.4 |
| MUX2_X1 inputs that move no output, 7 points | 24 | 0.99 to 1.67 | 34.7 | 0.41 to 0.85 | 15.1 |
| capacitance | 4 | 0.21 to 2.14 | 4.8 | 0.17 to 2.21 | 4.3 |
| leakage | 4 | 0.23 to 0.72 | 1.9 | 0.23 to 0.72 | 1.7 |
| all | 88 | | 484.5 | | 163.0 |

The wall time fell from 68.7 s to 23.6 s. A MUX2_X1 full table costs 5.06 s on average against 14.5 s, 35 %, and a screen 0.13 of a full table. The saving comes from the step, which is fine only where something moves, and from altering each point in place, since a reset reads the model library again. CPU times vary between runs of the same code: the same command on the code of 81ed55f before it was committed gave 184.8 s. No states were merged, because in the records that `.ci/run` made on a fresh clone of 81ed55f the two states of every MUX2_X1 arc differ by 19 ps or more in a delay or slew at some corner point, so the 14 screened states were all simulated over the whole grid. `plan:budget:char` carries these figures until MUX4_X1 and MUX2_X2 are characterised.

`make bench-char` now characterises EBUFN_X2 as well, at `trtol` 0.03. Run three times on the code of this commit, on 8 workers, it took 296.5, 261.6 and 282.0 ngspice CPU-s, and a MUX2_X1 full table 6.98, 6.28 and 6.63 s on average. The same command with `trtol` at 0.05, run between them in a scratch copy, took 249.2, 262.9 and 249.9 CPU-s, with MUX2_X1 tables of 5.78, 6.01 and 5.76 s. The finer step therefore costs about a tenth, and the same code that gave 5.06 s a table in the run of 81ed55f gave 5.76 to 6.01 s on the machine today. At 6.63 s a table, the plan's estimate of about 85 CPU-minutes at 14.5 s a table becomes about 39 CPU-minutes for tt and ss, at the edge of the budget of 40.

## Tri-state check

`signoff` compares the capacitance of inputs only, and skips leakage states in which an output floats, so `make tristate-check` (part of `make test`, `kadensemux/tristate.py`) checks these figures of every three-state output against each Liberty file on the extracted netlist. For each level of the other inputs with the driver off it takes:

- Z's capacitance by AC runs (1 V at 1 MHz) at five DC biases of Z from 0 V to VDD, averaged over the swing by the trapezoid rule, which is the same quantity as the characteriser's charge over the swing. A single bias does not serve, because the capacitance moves with the bias by more than a factor of 2. The Liberty pin's `capacitance` must lie within a factor of 1.35 of each average.
- the power drawn from VDD and from the inputs with Z open, each input held at its rail, which must lie within a factor of 1.35 of the Liberty `leakage_power` whose `when` names the same state (matched as a condition, in any order).
- the current into Z held at each rail, which is printed and never compared, because it is another quantity than a Liberty leakage state.

It fails on a difference, a missing pin, state, file or unit, an unreadable Liberty file and a failed simulation, and prints one line for each failure, such as `tristate: FAILED EBUFN_X2 Z capacitance at ss: ...`.

In the fresh-clone CI run of b1fb0db the figures of EBUFN_X2 were (capacitance in fF, leakage in pW, held currents in pA, positive into the cell):

| corner | state | AC at 0 V | AC at VDD | swing average | Liberty `capacitance` | ratio | leakage, Z open | Liberty | Z held at 0 V | Z held at VDD |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | `!A&EN_N` | 6.357 | 2.775 | 5.388 | 5.563 | 1.033 | 135.082 | 135.083 | -67.097 | 31.315 |
| tt | `A&EN_N` | 2.722 | 6.880 | 5.770 | 5.563 | 0.964 | 188.272 | 188.272 | -84.136 | 39.083 |
| ss | `!A&EN_N` | 6.494 | 3.072 | 5.494 | 5.599 | 1.019 | 754.139 | 754.139 | -453.151 | 211.321 |
| ss | `A&EN_N` | 2.790 | 7.103 | 5.841 | 5.599 | 0.959 | 921.894 | 921.894 | -1152.590 | 67.831 |

The leakage agrees to the last digit because both solve the same operating point, so this comparison catches a wrong state, corner or temperature, not a modelling error. The fault `tests/faults/tristate_cap_driver_on.patch` makes the characteriser take Z's capacitance in the states where the driver is on and holds Z where the ramp starts. Its `[[fault]]` rebuilds EBUFN_X2 at ss only (`make lib LIB_CELLS=EBUFN_X2 CORNERS=ss`) and passes when the tri-state check then prints `tristate: FAILED EBUFN_X2 Z capacitance at ss` (288.6 fF written against 5.5 fF measured, when the patch and its build were run in a scratch copy). The fault `tests/faults/liberty_27c_labelled_125c.patch` runs every deck of the characteriser at the slow corner at 27 C while the file still says 125 C. Its `[[fault]]` rebuilds EBUFN_X2 at ss and passes when check arcs fails on `EBUFN_X2/ss/leakage/A&!EN_N` (29.9 pW written against 815.2 pW simulated at 125 C, run in the same way), which a mislabelled timing table alone would often pass, since many of its delays move by less than 5 % between 27 C and 125 C.

## Corners and simulation

Every corner of the library is one row of the table in `kadensemux/corners.py`. The characteriser, the sizing study and the review benches take their corners from it, and a test checks that its rows run by CI equal the corners of the locked limits.

| corner | models | VDD | temperature | Liberty file | run by |
|---|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 27 C | `kadensemux_tt_1p20V_27C.lib` | CI, binding |
| ss | mos_ss | 1.08 V | 125 C | `kadensemux_ss_1p08V_125C.lib` | CI, binding |
| ff | mos_ff | 1.32 V | -40 C | `kadensemux_ff_1p32V_m40C.lib` | `make temp-all`, binding |
| ff_hot | mos_ff | 1.32 V | 125 C | `kadensemux_ff_1p32V_125C.lib` | `make temp-all`, binding |
| ss_cold | mos_ss | 1.08 V | -40 C | `kadensemux_ss_1p08V_m40C.lib` | `make temp-all`, binding |
| ss150 | mos_ss | 1.08 V | 150 C | `kadensemux_ss_1p08V_150C.lib` | `make temp-all`, reported only |
| tt150 | mos_tt | 1.20 V | 150 C | `kadensemux_tt_1p20V_150C.lib` | `make temp-all`, reported only |

The tt and ss files exist for INV_X1, MUX2_X1 and EBUFN_X2 (see "Characterisation"). The other files and `make temp-all` do not exist yet, and each stands in `signoff/pending`.

Every ngspice run goes through `kadensemux/spice.py`. It writes the deck into a run folder of its own beside a copy of the kit's `.spiceinit` (with `set num_threads=1` added), runs `ngspice -b` with `PDK=ihp-sg13g2` on one thread, and reads the measures by name. A run fails, naming its deck, on a non-zero exit, on any log line that starts with "error" or holds the word "failed", and on a measure that is missing, given twice or not a finite number. The kit's own cells are extracted once by `signoff extract` into `build/kit/` (`kadensemux/kitcells.py`) and reused by the sizing study and the review benches.

## Views

| view | location | made by |
|---|---|---|
| layout source | `kadensemux/cells/` | written in klayout.db |
| schematic | `cells/<CELL>.cdl` | written apart from the layout |
| GDS | `build/gds/<CELL>.gds` | `make gds`, not committed |
| LEF | `lef/<CELL>.lef`, `lef/kdm_core_site.lef` | `kadensemux/lef.py`, committed |
| Verilog | `verilog/<CELL>.v` | `kadensemux/verilog.py`, with specify delays from the typical Liberty, committed |
| extracted netlist | `build/extracted/<CELL>.spice` | `signoff extract`, not committed |
| Liberty | `lib/kadensemux_tt_1p20V_27C.lib`, `lib/kadensemux_ss_1p08V_125C.lib` | `kadensemux/characterise`, committed |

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
| Icarus Verilog | the tests of the Verilog models, and the routed block |
| OpenROAD, OpenSTA, Yosys | the routed block |
| IHP SG13G2 open PDK | `$PDK_ROOT/ihp-sg13g2` |

## Repository

| path | holds |
|---|---|
| `kadensemux/` | rule table, row template reader, device PCells, cell generators, LEF and Verilog writers, Liberty reader, XOR study, rule comparison, corner table, ngspice runner, kit-cell extraction, sizing study and tri-state check |
| `kadensemux/characterise/` | characteriser and Liberty writer, the cross-check against the hand-written decks, and the step check |
| `tech/` | row template, and the layout rules' values for the rule comparison |
| `cells/` | CDL schematics |
| `lef/`, `verilog/`, `lib/` | committed views |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases; `tests/cases/` holds the inputs the project writes (the XOR sweep, and small netlists and Liberty files for the tests), `tests/faults/` the planted faults |
| `doc/` | design review table |
| `benches/sizing/`, `benches/char/` | hand-written decks that repeat one point of the sizing study and figures of each Liberty file |
| `benches/review/` | simulations of the plan's second review, with their figures in `README.rst` |
