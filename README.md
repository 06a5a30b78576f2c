# oshardsync

oshardsync is a library of radiation-hardened cells for the IHP SG13G2 process and an 8-bit clock-domain-crossing synchroniser bank built from them. Every storage node that holds a synchronised value sits in a quadruple-node-upset self-recoverable latch, and the stage that resolves metastability is triplicated and voted, so that a particle strike on a synchroniser or reset stage is recovered or outvoted instead of being passed on to the block. The cells are drawn on the kit's 3.78 um row (site CoreSite) and abut the kit's own cells.

The library is being built. The cells that are drawn today are listed below, and every open item stands in `signoff/pending`. osh_ce2, osh_tg and osh_tlce are also characterised, each with a datasheet in `doc/datasheets/`. The hardened latch osh_qlat is drawn as a block and is not characterised yet.

| Cell | Function | Pins | Size | Area | Transistors | Area per transistor |
|---|---|---|---|---|---|---|
| osh_ce2 | 2-input C-element | A, B, Y, VDD, VSS | 1.92 um by 3.78 um | 7.26 um2 | 4 | 1.81 um2 |
| osh_tg | transmission gate, on while CLK = 1 | A, Y, CLK, CLKB, VDD, VSS | 2.40 um by 3.78 um | 9.07 um2 | 2 | 4.54 um2 |
| osh_tlce | three-level C-element of the hardened latch, with X6 driven while CLK = 0 | A, B, C, D, E, CLK, CLKB, X6, Y, VDD, VSS | 11.52 um by 3.78 um | 43.55 um2 | 28 | 1.56 um2 |
| osh_qlat | hardened D latch, transparent while CLK = 1, with asynchronous active-low reset | D, CLK, RESET_B, Q, VDD, VSS | 49.44 um by 18.90 um | 934.42 um2 | 292 | 3.20 um2 |
| sg13g2_dlhrq_1 (the kit's latch with reset, for comparison) | | | 7.20 um by 3.78 um | 27.22 um2 | 20 | 1.36 um2 |
| sg13g2_dfrbp_1 (the kit's flop, for comparison) | | | 13.92 um by 3.78 um | 52.62 um2 | 34 | 1.55 um2 |

The sizes are those of the LEF views, the kit's from its own LEF, and the transistors are counted in the CDL. The size of osh_qlat is that of the clean CI run at commit d335829 that the section CI gives.

osh_tlce holds the five C-elements X1 to X5, the clock-gated C-element that drives X6 and the inverter to Y of `cells/osh_tlce.cdl`, which `cells/osh_qlat.cdl` includes. It is narrower than its parts placed side by side. Five osh_ce2 take 9.60 um, and under the pin rules of `doc/cell_template.rst` a clock-gated C-element with five signal pins needs at least 2.88 um and an inverter 1.44 um, 13.92 um in all. Its inner nets X1 to X5 carry Metal1 text labels under their CDL names, so that a block that contains it can label its storage nodes at their flat names. X6 is bidirectional. The cell drives it while CLK = 0 and X4 and X5 agree, and it is an input while CLK = 1, which its Liberty states as the three-state condition CLK | (X4 ^ X5).

Each row cell has a LEF view in `lef/`, Liberty at tt and ss in `lib/osh_typ_1p20V_25C.lib` and `lib/osh_slow_1p08V_125C.lib`, and a Verilog model with specify delays in `verilog/`. The Liberty files are named by process, supply and temperature, as the kit names `sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`. `doc/characterisation.rst` defines every figure of the Liberty.

Each cell is described once, in `cells/NAME.toml` beside its schematic `cells/NAME.cdl`. The description gives the cell's title, its kind (a row cell or a block), its pins with their direction and role, its function and the rules of its internal nodes, from which its Liberty statetable is written, the arcs that are characterised with the input vectors of each, the body of its Verilog model, the kit cell that stands in for it in the comparison block, and the paragraphs of its datasheet. The layout generator, the characteriser, the Verilog and datasheet writers, the row-cell block and the Makefile all take the list of cells from these files, through `python3 -m osh.library`, and refuse a cell that has none. A new row cell is its CDL, its description and a drawing function in `osh/leaf.py`. osh_qlat is described as a block with its pins alone, and `lef/osh_qlat.lef` is OpenROAD's abstract of it. A description that gives no logic, arcs or Verilog body describes a cell that is drawn but not modelled, and `make lib`, `make verilog` and `make datasheets` leave it out.

The hardened latch osh_qlat is a block of five rows, placed and routed from 46 leaf cells. Its schematic `cells/osh_qlat.cdl` holds the grouped latch core and every subcircuit under it. The block takes 34 times the area of sg13g2_dlhrq_1, and its leaf cells fill 0.59 of it, because the placer keeps the three groups' buffer sets at least 10 um apart and the TLCEs apart from each other (`doc/cell_template.rst`, section Blocks). Its top cell carries a Metal1 label on each of its 42 storage nodes and on the output of each buffer, gate and inverter, under the flat CDL name, such as XCORE/XT1/X1 for X1 of T1. `reports/switch_model.rst` gives its switch-level study, with the flips of up to four storage nodes, the smallest failing sets, the late-write study and the misses that the planted fault tlce_input_cut should cause.

The sizing study of `reports/sizing.rst` kept the kit's single-device widths for the clock-gated C-element that drives each X6 node and for the inverter of each TLCE. Five candidates up to twice those widths all recovered from the 84 single-node strikes of 100 fC at tt and ss on the schematic of the first local clocks, and the kit's widths gave the least width and the shortest clock-to-q.

Each group of osh_qlat drives its transmission gates and its clock-gated C-elements from two local clock pairs, the second an inverter of the first, so that at the close the gates are off before the C-elements drive. Its gated data takes the reset input directly and through a delay stage, so that releasing reset in hold does not write the closed latch. `reports/close_open.rst` benches this close-ordered pair beside the first schematic's one pair and an interlocked generator at tt, ss and ff with uneven wire loads and skew between the group clocks. The one pair overlapped at every close and the generator cost the most delay, and with the delayed release no reset release moved Q at any corner. osh_qlat has 292 transistors, against 250 in the first schematic.

The hardened flop osh_qdff (`cells/osh_qdff.cdl`) and the two-stage synchroniser osh_sync2 (`cells/osh_sync2.cdl`) exist as schematics too. osh_qdff is a master and a slave grouped latch linked on three wires, with the voting output stage. osh_sync2 puts three resolver flops (`cells/osh_resolver.cdl`) on CLK1 to CLK3 in front of the hardened flop core, and a majority gate of the three resolvers drives each of its three data wires. `reports/resolver_strikes.rst` shows on the schematic that the majority gates remove the pulse that a split between the resolvers puts on Q without them, and that none of 360 strikes of 100 fC on the resolvers' storage nodes and the gates' outputs moved Q.

This departs from the specification's words in one respect. The specification names the quadruple-node-upset latch as the storage element of both stages of osh_sync2. Its first stage is hardened by triplication and voting instead, because the grouped latch resolves too slowly near its balance point to serve as a synchroniser's first stage. `reports/resolution.rst` gives the measurements behind this, the resolvers' time constant against sg13g2_dfrbp_1's, and the mean time between failures of osh_sync2 and of the bank.

## How the cells are generated

Every leaf cell is drawn in Python with klayout.db on a common frame of rails, ties, NWell, pSD and outline that keeps the kit's row, and takes its device widths and lengths from the CDL (`doc/cell_template.rst`). The plan was to draw them with PDKMaster and c4m-flexcell. `doc/fallback.rst` records why they are not used, since no setting of c4m-flexcell's canvas keeps the kit's row and passes the kit's DRC, and gives the trial that repeats this, `make flexcell-trial`. A block is placed by the project's own placer, `osh/placer.py`, routed by OpenROAD on the platform's tracks and streamed to GDS by KLayout.

## Tools

The project needs these tools on the machine, with ihp-sg13g2 0.3.0 under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. |
| OpenROAD | placement and routing of the row-cell block, routing of osh_qlat and its abstract LEF |
| KLayout | GDS stream-out, and the kit's DRC through `signoff` |
| Magic, netgen | extraction and LVS through `signoff` |
| ngspice | characterisation and benches |
| Yosys, OpenSTA, Icarus Verilog | the Liberty and Verilog checks through `signoff` |
| Python 3.11 with venv | the generators under `osh/` |

The Python packages that the project imports are pinned in `pyproject.toml` and installed into `build/venv` by `make`. Liberty is written through the data model of liberty-parser.

## Commands

```
make          # builds every view
make check    # runs the tests and the sign-off
```

`make help` lists the targets. `make layout` rebuilds the GDS and LEF of every row cell whose sources changed, and of osh_qlat. `make parts` draws the leaf parts of osh_qlat and the fillers of its rows into `build/parts`. `make extract` writes the netlists with parasitics through `signoff extract`, `make lib` characterises them at tt and ss, and `make verilog` writes the simulation models. `make logic` runs the own logic bench of `doc/characterisation.rst` on every modelled cell at tt and ss, which stands in where signoff's logic check cannot read a cell's Liberty. `make views` copies the rebuilt LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/` for committing. `make datasheets` writes the datasheets from the committed Liberty. `make block` places and routes the row-cell block, whose pin rules and netlist `doc/cell_template.rst` describes. `make rowblock-report` also routes the same netlist on the kit's nearest cells and writes the comparison to `reports/rowblock.rst`.

`make flexcell-trial` draws c4m-flexcell's own cells on the settings that `doc/fallback.rst` gives and runs the kit's DRC on them through `signoff`. It installs PDKMaster, c4m-flexcell and c4m-pdk-ihpsg13g2, the optional dependency group `flexcell` of `pyproject.toml`, into `build/flexcell/venv`, and CI does not run it.

`make switch` runs the switch-level study of osh_qlat, which takes about half an hour of one core, and writes `reports/switch_model.rst`. `make switch-ci` runs its sweep of up to four flipped nodes in unit delay and the interlock check of the local clocks. It fails if the committed report does not give the same counts, does not list a case that fails to recover, or if the chosen local clocks overlap at the close or a change of the interlock check is undecided.

`make resolution` runs the resolution bench on the schematics at tt and ss, which takes about two hours on 8 cores, and writes `reports/resolution.rst`. The decks are in `benches/`, and CI runs only the bench's unit tests.

`make sizing` runs the sizing study of osh_qlat at tt and ss, which takes about 50 minutes on 8 cores, and writes `reports/sizing.rst`. `make resolver-strikes` runs the split and strike benches of the resolver stage of osh_sync2 on the schematic, which take about 25 minutes on 6 cores, and writes `reports/resolver_strikes.rst`. `make close-open` runs the close, open and reset study of osh_qlat at tt, ss and ff, which takes about 50 minutes on 7 cores, and writes `reports/close_open.rst`. CI runs only the unit tests of these three.

`make check` prints the wall time of each stage. Its sign-off ends with SIGNOFF OPEN while `signoff/pending` holds a row, and the release is cut only at SIGNOFF PASS with an empty list.

## CI

`.ci/run` installs what it uses, runs `make check` and prints the open items and the time of each stage. A whole run must end within 60 minutes on a machine with 2 cores, and each stage has its own budget within that. A stage that outgrows its budget is split, sped up or moved to a make target, and never dropped.

| Stage | Budget on 2 cores | Time on 2 cores |
|---|---|---|
| python environment | 2 min | 27 s |
| layout of every cell and the row-cell block | 7 min | 190 s |
| characterisation at tt and ss | 17 min | 606 s |
| own logic bench | 2 min | 53 s |
| signoff osh | 25 min | 109 s |
| signoff syncdemo | 4 min | not built yet |
| unit tests and switch-level sweep | 3 min | 72 s |
| whole run | 60 min | 1058 s |

The times were measured by `bash .ci/run` with CI=true and an empty HOME, on a clean clone of commit d335829 under `taskset -c 0,1` on a machine with 8 cores. The characterisation of osh_tlce's 13 arcs takes most of its stage. A clean run at commit 8dc6ccc took 1317 s in it, before the data arcs were characterised at ngspice's own truncation factor (Characterisation, section Runs). Its budget was raised from 12 minutes to 17 when osh_tlce was characterised, and the layout's budget was lowered from 8 minutes to 7 and syncdemo's from 10 to 4. Within the layout stage, drawing the parts of osh_qlat, placing, routing and streaming it took 25 s in a run of `make build/gds/osh_qlat.gds NUM_CORES=2` on two cores at commit 5b6e705, of which detailed routing took 17 s, and detailed routing took 12 s in the CI run. The detailed routing of the row-cell block takes most of the layout stage. The switch-level sweep itself takes about 4 s of one core, and the interlock check of the local clocks less than 0.1 s.

## Layout

| Path | Contents |
|---|---|
| cells/ | CDL schematics, written by hand, the source of connectivity, and the description of each cell |
| benches/ | ngspice decks of the studies, which the osh package completes with netlist and stimulus |
| osh/ | the generators, the characteriser, the switch-level model and the checks, in Python |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views, each naming its generator in its first line |
| flow/rowblock/, flow/qlat/ | the OpenROAD flows of the row-cell block and of osh_qlat |
| signoff/ | the locked limits, `osh.toml` and the list of open items |
| doc/ | the design review table, the cell template and its pin rules, notes on the layout generator, the definitions of the characterisation, and the datasheets |
| reports/ | short reports of the studies, each naming the command and commit that made it |
| tests/ | pytest; `cases/` holds the project's own inputs and `faults/` the planted faults |
