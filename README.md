# clatchet

clatchet is a library of guard-ringed row cells for IHP SG13G2, meant for space electronics that must keep its state through double-node upsets. Every cell sits on its own 0.48 um by 5.04 um site, carries a continuous ptap ring around its NMOS half and an ntap ring around its PMOS half, and is drawn by the project's own generator. The library will grow to plain and double-node-upset tolerant latches, clock gates and clock muxes. This release holds the row template, the five primitive PCells and the eleven row cells of Release 1.

| Cell | Function | Width | Area | Nearest kit cell | Kit area | Ratio |
|---|---|---|---|---|---|---|
| `clatchet_inv_x1` | Y = !A | 3 sites, 1.44 um | 7.26 um² | sg13g2_inv_1 | 5.44 um² | 1.33 |
| `clatchet_inv_x4` | Y = !A, four times the drive | 6 sites, 2.88 um | 14.52 um² | sg13g2_inv_4 | 10.89 um² | 1.33 |
| `clatchet_buf_x2` | Y = A, second stage of twice the drive | 6 sites, 2.88 um | 14.52 um² | sg13g2_buf_2 | 9.07 um² | 1.60 |
| `clatchet_tiehi` | H = 1 through a PMOS from VDD | 6 sites, 2.88 um | 14.52 um² | sg13g2_tiehi | 7.26 um² | 2.00 |
| `clatchet_tielo` | L = 0 through an NMOS to VSS | 6 sites, 2.88 um | 14.52 um² | sg13g2_tielo | 7.26 um² | 2.00 |
| `clatchet_celem_x1` | Y = A when A = B, held otherwise, with a keeper | 8 sites, 3.84 um | 19.35 um² | none; sg13g2_a21oi_1 for scale (6 transistors against 8) | 9.07 um² | 2.13 |
| `clatchet_latn_x1` | Q = D while CK = 0, storage node s labelled | 14 sites, 6.72 um | 33.87 um² | sg13g2_dllrq_1 (also has a reset) | 29.03 um² | 1.17 |
| `clatchet_tap` | ties only | 1 site, 0.48 um | 2.42 um² | sg13g2_fill_1 (the kit has no tap cell) | 1.81 um² | 1.33 |
| `clatchet_fill_x1` | ring only | 1 site, 0.48 um | 2.42 um² | sg13g2_fill_1 | 1.81 um² | 1.33 |
| `clatchet_fill_x4` | decoupling capacitor | 4 sites, 1.92 um | 9.68 um² | sg13g2_decap_4 | 7.26 um² | 1.33 |
| `clatchet_fill_x16` | decoupling capacitor, inner ties | 16 sites, 7.68 um | 38.71 um² | sg13g2_decap_8 | 12.70 um² | 3.05 |

Widths and areas are the `figures:` line of `signoff run` in `.ci/run` on the commit that added `clatchet_latn_x1`; the kit's areas are those of its typical Liberty, `sg13g2_stdcell_typ_1p20V_25C.lib`. The ratio of 1.33 for a cell of the kit's width is the row height, 5.04 um against the kit's 3.78 um, which the rings take. Each tie cell holds its internal node with a diode-connected device of a transmission-gate slice whose gates are both on that node, and drives its output through an inverter's device from the rail, so no gate of a block meets a rail. The C-element's keeper is an inverter of the kit's narrowest finger (0.15 um NMOS), which the 0.74 um stack overrides; signoff's `logic` walks it through every hold and change from the state table of its Liberty. The plain latch passes D to its storage node s through a transmission gate while CK is low and holds s with a clocked inverter while CK is high; s is labelled in the layout and named in the CDL, so the extracted netlist keeps it for benches. Being wider than the ring tie pitch of 5.27 um, the latch closes its rings once inside with a ring tie. Its `logic` follows the latch group of its Liberty, and the fault `latch_d_ck_swapped` (a patch to the generator's pins and the CDL alike, so LVS still matches) must fail `logic`. The C-element and the latch are wired by the cell router (see Cell router), at the same widths and areas as with their former hand-given wires.

The two wide fills are decoupling fills. Each holds NMOS gate capacitors on VDD and PMOS gate capacitors on VSS, with every source and drain tied to its ring, and keeps them in the least-area build. The capacitance and leakage come from `make fillcap`, an ngspice run on the extracted netlist at typ_1p20V_25C (AC at 1 MHz for the capacitance, operating point for the leakage). The hand value is the channel area under the gates times the kit's oxide capacitance, with the model's lateral diffusion taken off the drawn length, and `make fillcap` fails when the two differ by more than 40 %.

| Cell | NMOS capacitor | PMOS capacitor | Capacitance | Hand value | Leakage |
|---|---|---|---|---|---|
| `clatchet_fill_x4` | 2 fingers, 0.74 um by 0.13 um | 2 fingers, 1.10 um by 0.13 um | 5.23 fF | 4.69 fF | 69 pA |
| `clatchet_fill_x16` | 13 fingers, 0.74 um by 0.13 um | 13 fingers, 1.10 um by 0.13 um | 31.3 fF | 30.5 fF | 451 pA |

The kit's sg13g2_decap_4 and sg13g2_decap_8 use 1 um long gates of 1.42 um2 and 2.84 um2 and leak 330 pA and 659 pA by their typical Liberty, so the clatchet fills hold less capacitance at the same width, in gates of the row's only length.

The template and the rules behind every number are described in `doc/template.md`.

## Set-up and use

You need the ihp-sg13g2 kit under `PDK_ROOT` (default `/opt/pdk`), KLayout, Magic, Netgen, ngspice, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), Icarus Verilog, Python 3.11 and the `signoff` command. On a fresh machine, two commands do all the set-up. Each creates the virtual environment `.venv` from `pyproject.toml` when it is missing.

```
make          # builds every view: GDS, LEF, Verilog and the extracted netlists
make test     # runs the tests, builds every view and signs off
```

`make test` is the test command, and `.ci/run` calls it. It builds every view, runs the Python tests (some of which simulate the extracted netlists), characterises the library and ends with `signoff run signoff/clatchet.toml`, printing the time of each stage and the open items of `signoff/pending`.

| Target | Result |
|---|---|
| `make venv` | `.venv` with the packages of `pyproject.toml` |
| `make gds` | `build/gds/CELL.gds` from the generator |
| `make lef` | `build/lef/`, the abstracts drawn from the generator's shapes |
| `make verilog` | `build/verilog/`, the function models from `cells/CELL.v.in`, with specify delays from the committed typical Liberty |
| `make extract` | `build/extracted/CELL.spice` through `signoff extract` |
| `make fillcap` | capacitance and leakage of the decoupling fills, from their extracted netlists |
| `make lib` | `build/lib/clatchet_CORNER.lib`, the Liberty of both corners from the extracted netlists |
| `make lib LIB=dir LIBCELLS='...'` | characterises only the cells named and puts them into the Liberty already in `dir`, keeping every other cell |
| `make views` | runs `make lib` and copies the LEF, Liberty and Verilog just built over the committed `lef/`, `lib/` and `verilog/` |
| `make narrow CELL=... SITES=...` | one cell at another width, for the least-area proof |
| `make leastarea` | after `make signoff`, compares the rules that each least-area build broke with those `tests/cases/least_area.toml` names (design review R13) |
| `make block` | `build/block/`, the routed block through OpenROAD-flow-scripts, with its figures in `build/block/figures.json` |

Every signal pin of a row cell offers the block's router at least two Via1 landings. A landing is a Metal1 pad of 0.21 by 0.29 um, in either orientation, on a crossing of a Metal1 track (y = k × 0.42 um) with a Metal2 track at a site centre (x = 0.24 + k × 0.48 um, the Metal2 pitch of the kit's tech LEF). `clatchet/pins.py` adds the two landings that cost the least Metal1, and `tests/test_pin_access.py` counts them in every LEF of `lef/`.

The committed `lef/`, `lib/` and `verilog/` must equal what the generator and the characteriser build (the Liberty within 1 %). After a change to the generator or the characteriser, run `make views` and commit the result. The cell datasheets, indexed in `doc/datasheets/README.md`, are drawn from these views, so after `make views` you regenerate them with `python -m clatchet.datasheet --out doc/datasheets`.

## Liberty

`make lib` characterises every row cell with logic, the C-element and the latch included, and gives the fills and the tap their area and leakage. It writes `build/lib/clatchet_typ_1p20V_25C.lib` (mos_tt, 1.2 V, 25 °C) and `build/lib/clatchet_slow_1p08V_125C.lib` (mos_ss, 1.08 V, 125 °C), taking the corners from `signoff/clatchet.limits.toml`. It simulates the netlists that `signoff extract` writes, with ngspice 45, the kit's `.spiceinit` and `cornerMOSlv.lib`, one deck in a folder of its own under `build/char/CORNER/CELL/` and one worker for each core that `nproc` reports. A deck whose output holds an ngspice error, a missing or garbled result or another temperature stops the run with the deck's path, and then nothing is written.

The libraries use the kit's units and thresholds (ns, pF, pW, delays at 50 %, slews from 20 % to 80 %, a straight input ramp). Every timing and power table is 7 by 7 on the kit's own index. The input slews are 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns, and the loads are 1 fF and 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF times the drive (1 for `clatchet_inv_x1`, 2 for `clatchet_buf_x2`, 4 for `clatchet_inv_x4`). `max_capacitance` and `max_transition` are the last points of the index.

| Figure | How it is measured |
|---|---|
| Delay and slew | one deck for each input slew, with every load on its own copy of the cell, the input rising and then falling; a `when` that allows several side states takes the slowest at each entry |
| Pin capacitance | charge drawn from the copy's own input source over the whole edge, divided by the swing, at 0.3294 ns and 1 fF; `capacitance` is the greater of rise and fall |
| Internal energy | charge drawn from the copy's own supply over the edge times VDD, less leakage and, for a rising output, the load's CV² |
| Leakage | operating point of every input state, the power of the supply and of the input sources; in a state that holds, once for each stored value, which `.nodeset` gives the output and the storage nodes |
| Sequential arcs | the same decks, with the other inputs first setting the state with edges of the fastest slew, each followed by 1 ns; the C-element's A to Y rise runs from A=0 B=1 Y=0 and its fall from A=1 B=0 Y=1, the latch's CK to Q from a closed latch whose D differs from Q |
| Edges that switch nothing | `internal_power` of the input pin over the input slew, at 1 fF: the latch's CK in both directions and D while CK is high, the C-element's A and B in both states that hold Y (`when` "!B&!Y" and "B&Y" for A) |
| Setup, hold | bisection of the data edge against the closing CK edge, 12 steps of 2 ps from -4.096 ns, at every pair of data and clock slews |
| Pulse width | bisection of the width of the low CK pulse, 12 steps of 2 ps from none, writing both values; the table holds the greater |
| Time step | 1 ps at most, since halving it moves no delay or slew by more than 0.2 ps, with every corner of an input ramp on a whole step |

The constraint tables are 3 by 3, with 0.0186, 0.6408 and 2.5074 ns for the data pin (`index_1`) and the clock (`index_2`). The kit's own are 4 by 4 on 0.0186, 0.51636, 1.263 and 2.5074 ns, but 0.51636 ns gives a ramp of 860.6 ps, off the 1 ps steps, and a fourth point would add three quarters to the searches' time. The setup and hold of the latch are measured between the half-rail points of D and of the closing (rising) CK edge, and the pulse width is that of the low CK pulse between its half-rail points. A pulse shorter than its two ramps is a triangle that turns on a whole step.

A step of a search passes only when all of the following hold, with Q loaded by 0.0234 pF:

- 2 ns after the last input ramp ends, Q and both storage nodes of the latch (s, which follows D, and sb) are within 10 % of the rail of the value that must be stored.
- Where Q must change (setup and pulse width), it crosses half the rail exactly once after the data edge or the opening CK edge, does not return to its old rail once it has left it, stays within 10 % of its new rail once it reaches it, and is no more than 10 % later than the delay of the Liberty's own table at that slew and load (D to Q for setup, CK to Q for the pulse width).
- Where Q must hold (hold), it never leaves 10 % of its rail.

Each search has 12 bisection steps. A search whose passing end fails, or whose failing end passes, stops the run with the cell, the corner, the constraint and both slews named. The three clock slews of one data slew share a deck, so 13 decks of a search run one after another in a folder of their own. `tests/test_constraint_sim.py` checks the setup of both data edges at the first slews against a sweep of the data edge at half the time step, one point for each 0.5 ps.

The energy of an inverting cell is negative at some entries of `fall_power`. A rising input returns charge to VDD through the gate capacitance of the PMOS, and the falling input draws it back at the next edge, so only the sum of `rise_power` and `fall_power` is the energy of a cycle.

A ramp corner that falls half-way between two time steps can stop ngspice with "timestep too small" at that corner. This was seen at a 1 ps step on a ramp of 1.5865 ns and at a 2 ps step on the 4.179 ns ramp of the slowest index slew, and both decks ran once their corners were moved onto the steps. Every slew of the kit's index gives a ramp of whole picoseconds (0.0186 ns over 20 % to 80 % is a 31 ps ramp), and the deck writer refuses a ramp corner that is not on a step.

The Verilog models carry specify delays read from the typical Liberty at an input slew of 0.3294 ns and the fourth load of the index (0.0648 pF times the drive), which the comment in each specify block names.

### Readings between index points

A timing tool reads a table between index points along straight lines in slew and load. You can check that reading against ngspice with `python -m clatchet.characterise.interpolation`. It simulates `clatchet_inv_x1`, `clatchet_inv_x4` and `clatchet_buf_x2` at the centre of every square of the index (36 points a cell at each corner, half-way in both slew and load), with the characteriser's own decks, and compares each delay and transition with the reading of the committed Liberty. A reading more than 2 % from ngspice fails. Each half-way slew is moved onto a ramp of whole time steps (by 0.3 ps at most), and the table is read at the slew that was simulated. `tests/test_interpolation_sim.py` runs the same check on every point, and a test keeps the reading equal to the one that OpenSTA's `report_dcalc` prints.

That command on the commit that moved the tables to seven points gave these errors, as table against ngspice:

| Points | Readings past 2 % | Worst |
|---|---|---|
| first load interval (1 fF to 0.0234 pF times the drive) | 129 of 144 | -18.4 % (`clatchet_inv_x4` `cell_rise`, slow corner, 0.9516 ns, 0.0473 pF) |
| all other points | 93 of 720 | -2.66 % (`clatchet_inv_x4` `cell_rise`, slow corner, 1.8852 ns, 0.1248 pF) |

In the first load interval the output switches while the input is still ramping, so delay and transition bend sharply with load and no straight line follows them. The worst readings there are -13.8 % for `clatchet_inv_x1`, -18.4 % for `clatchet_inv_x4` and +6.4 % for `clatchet_buf_x2`. The D to Q `rise_transition` of `clatchet_latn_x1`, which this command does not check, also reads more than 5 % short of ngspice in the first load interval at slow input slews at the typical corner. The kit's own tables share this index and this interval. Beyond it, `clatchet_buf_x2` reads within 2 % everywhere, and the inverters miss by up to 2.66 % at input slews of 0.252 ns and more. The same command with `--liberty` on the 5 by 5 Liberty of commit 240d5e5 gave 345 readings past 2 %, and up to 7.5 % beyond the first interval. The 88 points that miss are listed in `tests/cases/interpolation/misses.toml`, and one row of `signoff/pending` stands for them.

### Comparison with the kit

The table sets each cell beside the nearest cell of the kit's typical Liberty (`sg13g2_stdcell_typ_1p20V_25C.lib`) at the typical corner, an input slew of 0.3294 ns and the load given, which is a grid point of both libraries. Each entry reads clatchet / kit (ratio). Delay and slew are the mean of the rising and falling output, and energy is `rise_power` plus `fall_power`, without the load's CV². The table is the output of `python -m clatchet.characterise.compare` on the committed typical Liberty, which `make lib` wrote on the commit that added it, and a test keeps it equal to that output.

<!-- kit comparison: python -m clatchet.characterise.compare -->
| Cell | Kit cell | Load (pF) | Area (um²) | Delay (ns) | Slew (ns) | Input capacitance (fF) | Leakage (pW) | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| `clatchet_inv_x1` | sg13g2_inv_1 | 0.0648 | 7.26 / 5.44 (1.33) | 0.318 / 0.350 (0.91) | 0.246 / 0.284 (0.87) | 3.74 / 2.87 (1.30) | 58 / 63 (0.92) | 4.11 / 3.41 (1.21) |
| `clatchet_inv_x4` | sg13g2_inv_4 | 0.2592 | 14.52 / 10.89 (1.33) | 0.316 / 0.351 (0.90) | 0.245 / 0.285 (0.86) | 12.37 / 11.22 (1.10) | 231 / 252 (0.92) | 11.77 / 11.98 (0.98) |
| `clatchet_buf_x2` | sg13g2_buf_2 | 0.1296 | 14.52 / 9.07 (1.60) | 0.313 / 0.331 (0.95) | 0.237 / 0.240 (0.99) | 3.72 / 2.62 (1.42) | 173 / 182 (0.95) | 20.65 / 20.22 (1.02) |
| `clatchet_tiehi` | sg13g2_tiehi |  | 14.52 / 7.26 (2.00) |  |  |  | 178 / 58 (3.07) |  |
| `clatchet_tielo` | sg13g2_tielo |  | 14.52 / 7.26 (2.00) |  |  |  | 233 / 58 (4.03) |  |
| `clatchet_tap` | sg13g2_fill_1 |  | 2.42 / 1.81 (1.33) |  |  |  | 0 / 0 |  |
| `clatchet_fill_x1` | sg13g2_fill_1 |  | 2.42 / 1.81 (1.33) |  |  |  | 0 / 0 |  |
| `clatchet_fill_x4` | sg13g2_decap_4 |  | 9.68 / 7.26 (1.33) |  |  |  | 83 / 396 (0.21) |  |
| `clatchet_fill_x16` | sg13g2_decap_8 |  | 38.71 / 12.70 (3.05) |  |  |  | 542 / 791 (0.68) |  |
<!-- end of kit comparison -->

The inverters and the buffer are 5 % to 10 % faster than the kit's at the same load. Their input capacitance is higher, by 10 % to 42 %, because the charge is counted over the whole edge and so holds all of the Miller charge. The tie cells leak three to four times as much as the kit's, because each holds its internal node through a diode-connected device and the inverter's off device beside it.

The second table sets the latch beside the kit's `sg13g2_dllrq_1` (a latch with a reset, transparent while GATE_N is low) and gives the C-element's own figures, since the kit has no C-element. Delays and energy are read at the same point as above (0.3294 ns and 0.0648 pF). Setup, hold and pulse width are read at data and clock slews of 0.0186 ns, the one point that both constraint indexes share, and setup and hold are the greater of the rising and the falling data edge. Data to output is D to Q for the latch and A to Y for the C-element, and energy is the `rise_power` plus `fall_power` of that arc. The table is the second part of the same command's output.

<!-- sequential comparison: python -m clatchet.characterise.compare -->
| Cell | Kit cell | Area (um²) | Data to output (ns) | Clock to output (ns) | Setup (ns) | Hold (ns) | Pulse width (ns) | Leakage (pW) | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| `clatchet_latn_x1` | sg13g2_dllrq_1 | 33.87 / 29.03 (1.17) | 0.453 / 0.427 (1.06) | 0.482 / 0.450 (1.07) | 0.082 / 0.093 (0.88) | -0.028 / -0.066 (0.42) | 0.115 / 0.109 (1.06) | 140 / 397 (0.35) | 14.29 / 6.99 (2.05) |
| `clatchet_celem_x1` |  | 19.35 | 0.513 |  |  |  |  | 127 | 66.01 |
<!-- end of sequential comparison -->

The latch is 17 % larger than the kit's, though it has no reset, because the rings make the row a third taller. Its delays are 6 % to 7 % longer, its setup is 12 % shorter and its least pulse width 6 % longer. Both holds are negative, so D may change up to 28 ps before the rising CK edge, against 66 ps for the kit's cell. The latch leaks a third as much as the kit's, and a D to Q cycle takes 2.05 times the energy. Before the cell router wired it, the same cycle took 15.1 fJ (2.16 times the kit's), 13.4 fJ of it on the falling edge, the edge on which VDD charges sb, the node that drives the 0.74 um and 1.11 um output inverter. On the Liberty of that earlier commit, the C-element's energy rose steeply with load (11.8 to 38.9 fJ for the rising and 30.3 to 96.2 fJ for the falling output from 1 fF to 0.3 pF at 0.3294 ns). Its keeper is driven from Y, so the stack fights it for as long as the output edge lasts. `tests/test_celem_keeper_sim.py` feeds the keeper's PMOS from a source of its own in a copy of the extracted netlist and raises A at 0.3294 ns with B high. From 1 fF to 0.3 pF the charge drawn beyond the load's grows by 22.6 fC, and 21.7 fC of it passes through the keeper.

## Routed block

The library is proven in one routed block, `clatchet_micropipeline` in `block/`, which uses every row cell. It is a four-phase bundled-data Muller pipeline that moves four data bits through six stages. Each stage has a `clatchet_celem_x1` whose inputs are the request from the stage before and the inverted acknowledge from the stage after (through a `clatchet_inv_x1`). Its output, buffered by a `clatchet_buf_x2`, is the CK of the stage's `clatchet_latn_x1` latches, which are open while it is low and hold the word while it is high. Each request passes two `clatchet_inv_x1` before its C-element, because data through an open latch is about 0.06 ns a stage slower than a request through a C-element. The last stage also latches a constant frame code (`frame` = 10) from a `clatchet_tiehi` and a `clatchet_tielo`. The acknowledge to the sender and the request to the receiver each leave through a `clatchet_inv_x1` and a `clatchet_inv_x4`. The pipeline holds at most three words, as a four-phase pipeline of this kind holds one word in every other stage.

| Port | Direction | Function |
|---|---|---|
| `req_in` | input | request of the sender, four-phase |
| `d[3:0]` | input | data word, stable before `req_in` rises |
| `ack_out` | output | acknowledge to the sender |
| `req_out` | output | request to the receiver |
| `q[3:0]` | output | data word, valid while `req_out` is high with the 10 fF load of `block/micropipeline.sdc` on every output |
| `frame[1:0]` | output | 10 with every word |
| `ack_in` | input | acknowledge of the receiver |

A heavier load on `q` delays the data past the rise of `req_out`, and the receiver then reads a wrong word.

The block has no reset, because the library has no gate that could clear a C-element. At power-up its C-elements take any state, and the environment must drain it before use. The testbench `block/micropipeline_tb.v` sets the power-on state by forcing the acknowledge inverters low for 20 ns, then sends four words through a four-phase sender and receiver and checks their order, their values and the frame code. `tests/test_block_sim.py` runs it in Icarus Verilog with the specify delays of the typical Liberty.

The netlist is structural Verilog written by `python -m clatchet.block.netlist`, since no synthesis tool maps logic onto C-elements. `make block` first assembles an OpenROAD platform in `build/platform/` from the kit's ihp-sg13g2 platform of OpenROAD-flow-scripts (technology LEF, KLayout technology, layer map, RC settings) and the project's own LEF, Liberty and GDS. It then runs the flow into `build/block/` with the netlist as given. The power grid draws the Metal1 followpins at the cells' 0.26 um rail width (design review R8), with Metal4 stripes 0.96 um wide every 9.6 um. The Metal1 tracks lie on the template's 0.42 um pitch, and the Metal2 tracks on its 0.48 um pitch at the site centres, over the pins' landings (design review R22). `clatchet_tap` closes both ends of every row, and OpenROAD's `tapcell` places more in a checkerboard 19.2 um apart. The gaps are filled with `clatchet_fill_x16`, `_x4` and `_x1`, largest first, so every decoupling fill is placed. No kit cell is placed. A missing flow or kit platform stops `make block` with a message that names it.

<!-- block figures: python -m clatchet.block.figures --readme -->

The figures below come from make block on 8 cores on 2026-12-23, on the commit that added the cell router.

| Figure | Value |
|---|---|
| Core area | 2612.7 um² (die 3715.9 um²) |
| Utilisation | 52.2 % (cells and taps, fills excluded) |
| Instances | 247 (62 logic, 185 taps and fills) |
| Wirelength | 536 um with 229 vias after detailed routing |
| Flow time | 30 s on 8 cores, against a budget of 360 s |

<!-- end of block figures -->

`signoff run` judges the block in its `routed` check (DRC and LVS of `build/block/results/6_final.gds`, and every row cell as now drawn). The fault `block_kit_followpins` draws the followpins 0.44 um wide, as the kit's platform does. The block's DRC failed on M1.b and M1.e while cells drew pins on track 1, but no row cell now draws signal Metal1 on track 1 or 11, so the block passes with the wider followpins and the fault is a listed miss in `signoff/pending`.

## Sign-off

`signoff` is a tool that the project needs. It judges every view against the kit's own DRC and LVS, and only a run whose last line reads `SIGNOFF PASS` counts as signed off. A run that ends `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`. That list also holds every cell, bench and fault of the plan that is not built yet, under the project's own `plan:` key, so no release is tagged while it holds a row.

`signoff/clatchet.limits.toml` is a locked copy of the specification's limits and must not be edited.

## The PCell library

The KLayout library `clatchet` (technology `sg13g2`) is registered by the macro `klayout/pymacros/clatchet.lym`. Point `KLAYOUT_PATH` at this repository's `klayout/` folder and at the kit's KLayout folder.

```
export KLAYOUT_PATH=$PWD/klayout:$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
klayout -e
```

The library holds five PCells, one for each primitive slice of the row. Each takes `W` (the NMOS finger width, such as `"0.74u"`), `nf` (fingers of each device) and `drive` (copies of the device set in parallel) as strings, as the kit's own PCells do, and draws the slice inside its own ring.

| PCell | Devices | Pins | PMOS width | Largest W |
|---|---|---|---|---|
| `inverter` | 1 NMOS, 1 PMOS | A, Y | 1.5 W | 0.89 um |
| `transmission_gate` | 1 NMOS, 1 PMOS in parallel | A, B, EN, ENB | W | 0.98 um |
| `clocked_inverter` | 2 NMOS and 2 PMOS in series | A, CK, CKB, Y | 1.5 W | 0.89 um |
| `c_element` | 2 NMOS and 2 PMOS in series, inverting, no keeper | A, B, Y | 1.5 W | 0.89 um |
| `mos_cap_delay` | inverter, NMOS and PMOS capacitor on the middle node, inverter | A, Y | 1.5 W | 0.74 um |

A string that does not parse, a width below 0.15 um, off the 5 nm grid or above the PCell's largest, and a count below one each raise an error that names the parameter and its value, and nothing is drawn. So does a count that would make the slice wider than the ring tie pitch of 5.27 um, and a `clocked_inverter` of more than two units (`nf` times `drive`). A layout must have its technology set to `sg13g2` for KLayout to offer the library. In a headless run, use `klayout -zz -r SCRIPT`, since `-b` turns off the autorun macro. `doc/template.md` describes the slices, their joints and how many wires pass over each.

## How the primitives are drawn

The primitives are drawn with `klayout.db` from the rule values in `clatchet/template.py`. PDKMaster (with c4m-pdk-ihpsg13g2 0.1.3) was tried first, as recorded in `doc/pdkmaster_trial.md`. Its transistors at 0.74 um and 1.11 um passed the kit's DRC inside the clatchet ring, with the same Activ, GatPoly and pSD shapes as the project's own. It could not draw a contacted finger narrower than 0.30 um, which the primitives must accept down to the kit minimum of 0.15 um, and it centres its contacts in the Activ and draws no gate contact, where the row packs contacts against a fixed gate head. klayout.db therefore draws every primitive.

## Cell router

The cell router in `clatchet/router/` wires the nets that a cell's slices leave open, on Metal1 and GatPoly. It wires `clatchet_celem_x1` (nets s and Y) and `clatchet_latn_x1` (nets CK, ckb, s and sb). `clatchet_buf_x2`, `clatchet_tiehi` and `clatchet_tielo` keep their hand-given wires, and the other cells have one slice. No Metal2 or above is drawn in a cell.

The router lays a grid over the placed slices, whose own shapes are its obstacles. Metal1 columns stand on every vertical strap of a signal net and at 0.34 um between them, and cross the Metal1 tracks 1 to 11. GatPoly runs lie in the middle gap between the inner ring strips and in both fields, and a gate reaches a run of its own field through its endcap. A net changes layer only through a via of the via library, which gives each slice kind its legal Cont places from the rules. The nets are routed by negotiated congestion. Each pass routes every net again in sorted order, with ties broken by the grid's coordinates, and raises the price of what two nets share, up to a fixed limit of 40 passes. The shapes go straight into the cell after a check of their spacing and width, and the kit's DRC and LVS judge the result. A net that cannot be routed stops the build with an error that names the net and the place (`net n1 cannot reach its terminal at Metal1 x = ..., y = ...`), and nets that still share a place after the last pass are named with that place. The GDS is written without time stamps, and `tests/test_router.py` builds the latch under PYTHONHASHSEED 1 and 2 and requires the same GDS bytes.

In the runs of the commit that added the cell router, routing took about 0.1 s for the C-element and 0.5 s for the latch (0.3 s and 0.7 s with the pin landings). In the same runs the kit's DRC, without density, found no violation in any of the eleven row cells, and the kit's LVS matched the C-element (8 devices) and the latch (12 devices) with their CDL.

You can list the via library with this command.

```
python -m clatchet.router.vias
```

It prints, for each of the 17 slice kinds of `clatchet.capacity.TABLE`, every via with the y of its Cont, the runs that it joins, the runs and tracks that it blocks and its clearance to the gates, 174 vias in all. `tests/test_router.py` draws each via beside its slice, in a cell four sites wider, and runs the kit's DRC on all of them in one layout, which reported 0 violations in the same runs. "Row template", section "Cell router", gives the vias of each region.

The DNU latch is not drawn yet, so the router is proven on its shapes by a test-only row of its own slices (`tests/cases/router/proof_row.toml`, with `clatchet_router_proof.cdl` beside it). It is 18 sites (8.64 um) wide and holds inner-tied C-elements at W 0.44 um, two inverters and a transmission gate at 0.30 um, and one NMOS-strap and one PMOS-strap ring tie. Per-net weights price layers, regions and runs so that n1 leaves Metal1 through an NMOS field via and passes the NMOS strap tie on a field run, n3 passes the PMOS strap tie on a PMOS field run, n2 takes the lower middle run and EN the upper one. Its tests require both middle vias and a via in each field, a field run past each strap tie, a clean kit DRC and an LVS match. In the runs of the commit that added the cell router the row was clean in the kit's DRC and matched its CDL with 14 devices.

## DNU latch order and routed trial

The DNU latch's 25 elements stand in the order of `cells/clatchet_dnulatn_x1.order.toml`, which `scripts/order_latch.py` writes with the CP-SAT solver of OR-Tools (`make order`, about 6 minutes of CPU). The order has the least largest cut of 7 nets, proven, and places 7 ring ties within the 5.27 um ring tie pitch, each where a spare of the resources that pass it and its neighbours is left. Neighbouring slices of one copy or one stage share a drain or source column. The build reads the file and never solves it again. `make trial` routes the latch in that order into `build/dnu_trial/` and runs the kit's DRC. In the run at the commit that added the order, the row took 70 sites (169.34 um²), its placement was clean in the kit's DRC, and the router left 17 of its 20 nets crowded after 40 passes, so the latch is not yet a library cell. "Row template", section "DNU latch wiring study", gives the order, the trial and the verdict.

## Repository

| Folder | Contents |
|---|---|
| `clatchet/` | template, primitives (a module each), ring, cells, pin landings, LEF writer, PCell library, capacity measure, element order (`order.py`), wiring check, fill capacitance, least-area rule read, the runner of the kit's DRC and LVS (`kitrun.py`), the cell router in `clatchet/router/`, the characteriser in `clatchet/characterise/` and the routed block's netlist, platform and figures in `clatchet/block/` |
| `klayout/` | the macro that registers the PCell library |
| `cells/` | hand-written CDL netlists, Verilog function templates, the DNU latch's element order and its former wiring plan |
| `lef/`, `lib/`, `verilog/` | generated views, committed with their generator named |
| `signoff/` | `clatchet.toml`, the locked limits and `pending` |
| `tests/` | Python tests, `cases/` written by the project, `fixtures/` taken from elsewhere, `faults/` the patches that planted faults apply to a copy |
| `block/` | the routed block's netlist, testbench, constraints and flow settings, and the project's platform settings |
| `doc/` | template, cell datasheets, PDKMaster trial, design review table |
| `scripts/` | the PDKMaster trial, the ring tie pitch figure, the DNU latch's order and routed trial, and the search that wrote its wiring plan |
