# quflat

quflat draws dual-rail AND, XOR and buffer cells in three logic styles that aim to hide data from power analysis (SPGAL, CPO-SPGAL and SABL) for the IHP SG13G2 kit, signs them off, and will compare a GF(2^4) multiplier built from them with the same multiplier in sg13g2_stdcell on data-dependent supply energy.

Every cell is generated from source. Python writes a Tcl script that calls Magic's sg13g2 device generators (sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um), Magic runs in batch and writes one GDS per device, and klayout.db places and wires the devices in a 3.78 um row that abuts sg13g2_stdcell. Each cell's schematic (CDL) is written by hand, apart from its layout generator, and LVS holds one against the other.

## Use

```
make        # build and characterise the cells, route the library block, run signoff
make test   # unit tests
```

`make` creates a virtual environment in `.venv` on its first run and installs the package with its Python dependencies from PyPI (klayout, liberty-parser, which reads every Liberty file, matplotlib for the datasheet plots, and pytest). `make cells` alone rebuilds the GDS files in `build/gds` and the LEF views in `build/lef`, and prints the time it took. `make lib` extracts the cells with `signoff extract` and characterises them in ngspice into `build/lib` and `build/verilog` (see `doc/characterisation.rst`), the table points of each arc in one ngspice process. Every SABL run starts in evaluation and follows a whole 40 ns precharge, as in a 12.5 MHz block, and the bench `cycle_arcs` holds the SABL tables against other starts of such a block, which sabl_xor2 and sabl_xor3 miss in some data arcs (`signoff/pending`). Each setup and hold search first tries the committed Liberty value and its neighbour on the grid, and searches only where they no longer bracket the boundary; `python -m quflat characterise --fresh` searches every window whole. `make study` runs the cell study, every transition of every dual-rail cell and of the kit's reference cells at both corners (see `doc/study.rst`), and `make mismatch` runs 30 mismatch samples of the central dual-rail cells. `signoff run` runs the study and 8 mismatch samples as benches. `make block` writes the library block, every row cell in a legal chain, and places and routes it with OpenROAD-flow-scripts (`flow/library`). After a change, `make views` copies the rebuilt LEF, Liberty and Verilog over the committed ones. CI runs in stages: `make central` builds, characterises and routes the five central cells alone and judges them with `signoff run signoff/central.toml` (every check of theirs but the study, the goals and the faults), `make next` then builds and characterises spgal_xor2, cpo_spgal_xor2, dr_buf and sabl_xor3 and routes the block of every cell, and the whole `signoff run signoff/quflat.toml` comes last. The whole run is named quflat-all, a variant of quflat, so its logs are in `build/signoff/quflat-all` and a pending row of a cell outside the central set can be keyed to it alone. The central cells' Liberty is `lib/quflat_CORNER.lib` and the others' `lib/quflat_next_CORNER.lib`. In each of the first two stages the library block is routed while the cells are characterised, since the flow reads only the committed views and the new GDS. CI prints each step's wall and processor time with the core count, and `make profile` prints, from the build folder of the last CI run, every step, every check of each `signoff run`, every bench run and every characterisation task with its wall and processor time (`doc/characterisation.rst`, section CI time).

The demonstrator is a bit-parallel multiplier in GF(2^4) under p(x) = x^4 + x + 1 (`rtl/gf16_mul.v`, with registered operands and product). `make gf16` maps it onto sg13g2_stdcell with Yosys (the baseline), rewrites that netlist into SPGAL, CPO-SPGAL and SABL versions (`quflat.block.dualrail`), and checks the RTL, the baseline and the three dual-rail netlists against the Python model (`quflat.block.gf16`) for all 256 operand pairs in Icarus Verilog, decoding each output from both rails; CI runs it after the unit tests (`doc/demonstrator.rst`). It also writes the baseline's schematic from the kit's sg13g2_stdcell subcircuits. `make blocks` places and routes the four versions side by side with OpenROAD-flow-scripts (`flow/gf16`), each as a block of its own with its own ports and its own PC, DIS and clock nets, and prints each block's die, core, cell count, wire length and flow time. `signoff run signoff/gf16.toml` holds the routed blocks to DRC and LVS against the schematics, `make rails` extracts the blocks with `signoff extract` and prints both rails' wiring capacitance of every pair of each dual-rail block, worst mismatch first, with the energy a cycle that the mismatch implies at about 1 fJ per fF (`python -m quflat gf16 rails`). `make demonstrator` runs `make gf16`, `make cells`, `make blocks`, that sign-off and `make rails` in a row. CI routes and signs off the blocks and prints the rail pairs after the library's whole run. `make block-study` extracts the blocks and runs `signoff run signoff/gf16_study.toml`, whose bench gf16_study simulates the four extracted blocks over 64 operand pairs from a fixed seed at both corners, decodes every product and prints NED, NCD, NSD_E and NSD_I of each version with their noise floors and each dual-rail version's NSD_E over the baseline's (`quflat.study.blocks`); `python -m quflat blocks run` does the same outside signoff, and `make study-all` over all 256 pairs. `python -m quflat blocks check` adds 20 fF on the baseline's p0 and checks that each cycle that raises p0 draws C V^2 more, and the others nothing more. The block study does not fit CI's time yet, so it runs outside CI and its rows stay in `signoff/pending` (`doc/demonstrator.rst`, section Block study).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every cell: DRC, LVS, abutment, extraction, LEF, the models against ngspice, and the routed block |
| Magic 8.3 | the kit's device generators, run in batch |
| KLayout (the klayout Python module) | placing and wiring the devices |
| ngspice | sizing benches and characterisation |
| IHP SG13G2 in `$PDK_ROOT` | rules, models and the standard cells the rows abut |
| OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, OpenROAD | placing and routing the library block and the multiplier's blocks |
| Yosys, Icarus Verilog | mapping the multiplier onto sg13g2_stdcell, and the 256-pair checks of its netlists |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed with its reason in `signoff/pending`, which also lists every cell, study and fault of the specification that is not built yet. CI prints that list.

## Cells

| Cell | Style | Function | Pins | Size (um) | Area (um²) |
|---|---|---|---|---|---|
| spgal_and2 | SPGAL | Y = A·B, Y_N its complement | A A_N B B_N Y Y_N on Metal1, PC DIS on Metal2 | 7.20 × 3.78 | 27.22 |
| cpo_spgal_and2 | CPO-SPGAL with an input-gated dummy section | as spgal_and2 | A_N B B_N Y Y_N on Metal1, A PC DIS on Metal2 | 17.76 × 3.78 | 67.13 |
| sabl_and2 | SABL | Y = A·B, Y_N its complement | A A_N B B_N Y Y_N CLK on Metal1 | 8.64 × 3.78 | 32.66 |
| sabl_xor2 | SABL | Y = A⊕B, Y_N its complement | as sabl_and2 | 10.56 × 3.78 | 39.92 |
| saff | sense-amplifier flip-flop | Q = D at the rising CLK | D D_N Q Q_N CLK on Metal1 | 10.08 × 3.78 | 38.10 (sg13g2_dfrbp_1: 52.6) |
| spgal_xor2 | SPGAL | Y = A⊕B, Y_N its complement | A_N B B_N Y Y_N on Metal1, A PC DIS on Metal2 | 12.00 × 3.78 | 45.36 |
| cpo_spgal_xor2 | CPO-SPGAL: the network of spgal_xor2 with its wiring balanced and a second discharge pair | as spgal_xor2 | A_N B_N Y Y_N on Metal1, A B PC DIS on Metal2 | 13.92 × 3.78 | 52.62 |
| dr_buf | SPGAL | Y = A, Y_N its complement | A A_N Y Y_N on Metal1, PC DIS on Metal2 | 3.84 × 3.78 | 14.52 |
| sabl_xor3 | SABL | Y = A⊕B⊕C, Y_N its complement | Y Y_N CLK on Metal1, A A_N B B_N C C_N on Metal2 | 12.96 × 3.78 | 48.99 |

The sizes are those printed by `make cells`, and the areas are the `area_um2` figures of `signoff run signoff/quflat.toml` in the commit that drew sabl_xor3, whose run gave every figure of the datasheets. Every cell passes the kit's DRC, LVS, abutment, extraction, LEF and originality checks in that run, and logic, liberty and arcs at both corners against Liberty from our own ngspice runs (`doc/characterisation.rst`), except the B pin capacitance of sabl_xor3, which passes since its B and B_N trunks were moved apart (`doc/study.rst`). sabl_xor3 passes them only with its inputs settled before CLK, and resolves to the wrong rail in several states when an input pair rises after CLK (signoff/pending). The library block, with every cell, passes DRC and LVS after routing. The dummy section of cpo_spgal_and2 equalises its discharge paths and, in the drawn layout, cuts the spread of its energy to a ninth of spgal_and2's at the typical corner and an eighth at the slow one; it costs more than twice the area and about three times the input capacitance (`doc/paths.rst`). cpo_spgal_xor2 keeps the network of spgal_xor2, balances its wiring and adds a second discharge pair: in the `signoff run` of the commit that drew it, it spreads its energy by 2.6% at the typical corner and 2.1% at the slow one, against 22.7% and 21.7% for spgal_xor2, for 16% more area. The device widths and the simulations behind them are in `doc/sizing.rst`.

Each built cell has a one-page datasheet in `doc/datasheets/` (the index is `doc/datasheets/README.md`): function and truth table, pins with their capacitance, size beside the nearest kit cells, the middle-point delays at both corners, and the cell study's energy, spread and rail-pair figures with their noise floors. `python -m quflat datasheet` writes them from the committed Liberty and LEF and from `doc/datasheets/cell_study.csv`, which `python -m quflat datasheet results` collects from the last `signoff run`. `python -m quflat datasheet plots` draws each cell's supply current over the cell study's transitions at the typical corner with matplotlib into `doc/datasheets/CELL_current_typ.svg`, which the datasheet shows. Both commands name the commit of the tree and refuse a tree with uncommitted changes unless given `--dirty`, so that a page names the commit whose signoff run made its figures. `make datasheets` runs the three in order after a `signoff run` of a clean tree.

## Layout

The row template copies the kit cells: VSS and VDD on Metal1 0.44 um wide at y = 0 and 3.78 um, NWell from 1.75 um, pSD and well ties as in sg13g2_inv_1, and widths in 0.48 um sites. Devices are single fingers on a 0.51 um contact pitch, NMOS along the bottom and PMOS along the top. Source and drain columns rise on Metal2 to Metal1 tracks in the channel between the rows, and the gates rise in poly to the same tracks, so the two kinds of riser never meet. `quflat.layout.channel` chooses a track for each net, and keeps on every Metal1 pin a stretch where a router's Via1 clears all other Metal2. A signal pin's LEF port also lists the Metal2 riser that joins its Metal1 pieces, so that the router can reach it there. The power clock PC and the discharge DIS of the adiabatic cells each enter on their own vertical Metal2 strip, clear of the cell sides and the rails. Every Metal2 shape of a cell ends 0.355 um below the VDD rail's centre, so that it keeps the Metal2 space from the via stacks that the block's power grid drops on the rails. An inner node may run as a Metal2 bus above the channel instead of on a Metal1 track (cpo_spgal_and2 does so for its six inner nodes); the LEF blocks that Metal2.

## Folders

| Path | Contents |
|---|---|
| quflat/ | the command line (`python -m quflat`) and the CI profile, above the four stages below |
| quflat/layout/ | the kit's layers and rules, device generation, the row template and channel router, the frames the cells share, the LEF writer and the cell list |
| quflat/models/ | ngspice runs, measurement, the clock waveforms, the characteriser, the Liberty and Verilog writers and reader, our own benches, the rail-pair balance, and the stimulus and deck that the cell study and the balance bench share |
| quflat/block/ | the library block, the multiplier's model and baseline, the dual-rail rewrite, the baseline's schematic and the figures of the routed blocks |
| quflat/study/ | the paths study, the cell study, its independent spread script (`python -m quflat.study.spread`) and the datasheet writer |
| cells/CELL/ | schematic (CDL), layout generator, LEF and Verilog model of each cell |
| rtl/ | the GF(2^4) multiplier |
| lib/ | Liberty at the typical and the slow corner |
| benches/ | ngspice benches, and the testbench of the multiplier's RTL and baseline |
| flow/library/ | OpenROAD-flow-scripts settings and constraints of the library block |
| flow/gf16/ | OpenROAD-flow-scripts settings and constraints of the multiplier's four blocks |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review, device sizing, characterisation, the paths and energy study, the cell study, SABL clocking, and the generated datasheets in doc/datasheets |
| tests/ | unit tests, the stand-in netlists of the measurement tests in tests/cases, and the planted fault patches in tests/faults |

The four stages of the package are ordered layout, models, block and study, and a module imports only from its own stage and the stages below it. `tests/test_stages.py` walks every import of the package and fails on an import from a higher stage or on a cycle.
