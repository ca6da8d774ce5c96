<!-- ======================================================================
     README.md
     cilt: clockless interface library for IHP SG13G2
     ====================================================================== -->

# cilt

cilt is a clockless interface library for IHP SG13G2. Its cells use the
3.3 V thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos` on rows of
their own (site `cilt_hv`, 0.48 um by 5.88 um) and are meant for LEDR
(level-encoded two-phase dual-rail) serialisers, deserialisers and PRBS
pipelines beside RF and analog blocks. The C++17 tool `cilt` draws every
cell from the row template of `doc/template.rst` and writes its GDS and
LEF.

## 1. Set-up

The main job installs the missing Debian packages, builds `cilt`, draws
the library into `build/gds`, writes its LEF into `build/lef`,
characterises the logic cells into `build/lib`, and places and routes the
block ledr_ser8 into `build/block/ledr_ser8`:

    make

The tests build the tool, draw and extract the library where the build
has not, and run the unit tests, the script tests, the Icarus
testbenches and the keeper sweep side by side on `JOBS` cores (default:
the processors that the command may use):

    make test

The keeper sweep (`make keeper`) takes C2, LEDRLAT, LEDRENC, LEDRXOR and LEDRLATR as
`signoff extract` writes them and checks, in one pool of runs, at 20 corner points (tt, ss, ff, sf, fs at
3.0 and 3.6 V, -40 and 125 C) that each stack flips a storage node
against its keeper and that the keeper holds it with the stacks off. It
prints every point's margins and the worst of each kind with its corner,
and fails on a missed point.

Both need `PDK_ROOT` to name the folder that holds `ihp-sg13g2`, and a
Python with KLayout's `klayout` module (`PYTHON_EXE`, default `python3`).
The block needs OpenROAD on the path and `FLOW_HOME` naming
OpenROAD-flow-scripts' `flow` folder, whose copy of the kit's technology
LEF it reads. The tests need Icarus Verilog and ngspice. `make lef` copies freshly written LEF over the
committed views in `lef/`, and `make lib` copies fresh Liberty over
`lib/` and writes the specify blocks of the Verilog models from it.

## 2. Sign-off

Sign-off is the installed command `signoff`, which the project needs and
does not contain. It is run on the whole library with

    signoff run signoff/cilt.toml

and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, each
row with its reason. `make drc` and `make lvs` run those checks alone, and `make block` routes
ledr_ser8 and runs the routed check (DRC and LVS of the block), so
`make drc lvs block` signs off the cells' layout and the block's. The run also simulates
the project's benches in `benches/` on the extracted cells at the typical
and slow corners, and plants the faults of `tests/faults/` in copies of
the project, each of which a named specification row must catch.
`.ci/run` builds from a clean clone, characterises the library, runs
`make test` beside the whole sign-off, and prints the pending list, each
stage's wall and processor time, and the longest single runs.

## 3. Cells

The 13 row cells of the library are listed in the following table. Areas are the
`CELL.area_um2` figures of `signoff run signoff/cilt.toml`.
`doc/cells.rst` compares their area and delay with the kit's nearest
cells, in units of each process's own FO4.

| Cell   | Function                              | Devices           | Width   | Area        |
|--------|---------------------------------------|-------------------|---------|-------------|
| INV_X1 | Y = !A                                | wn 0.6, wp 1.2 um | 1.44 um | 8.47 um2    |
| TAP    | NWell tie to VDD, substrate tie to VSS, row-end cap | none | 1.92 um | 11.29 um2 |
| FILL1  | closes a one-site gap                 | none              | 0.48 um | 2.82 um2    |
| C2     | Muller C-element, Y follows A when A = B | 8: stacks wn 0.6, wp 1.2 um; keeper 0.3/2 and 0.3/1 um | 6.72 um | 39.51 um2 |
| XOR2   | Y = A ^ B, static CMOS                | 12: wn 0.6, wp 1.2 um | 6.24 um | 36.69 um2 |
| LEDRLAT | LEDR identity-function latch, Q1 Q0 = D1 D0 while D1 ^ D0 ^ S = 1 | 38: three-device terms wn 0.6, wp 1.2 um; keepers as C2 | 24.00 um | 141.12 um2 |
| INV_X4 | Y = !A, output and long-wire driver | 8: four fingers of wn 0.6, wp 1.2 um | 3.84 um | 22.58 um2 |
| BUF_X2 | X = A | 6: INV_X1 stage, two-finger output stage | 3.36 um | 19.76 um2 |
| TIEHL  | HI = 1, LO = 0, gates driven through diode-connected devices | 4 | 2.40 um | 14.11 um2 |
| FILL4  | closes a four-site gap                | none              | 1.92 um | 11.29 um2   |
| LEDRENC | LEDR encoder: loads Z1 Z0 = D, D ^ P while P differs from Z1 ^ Z0; RN low gives 01 | 54: terms of up to five devices wn 0.6, wp 1.2 um; keepers 0.3/4 and 0.3/1 um | 35.52 um | 208.86 um2 |
| LEDRXOR | strict LEDR XOR: Z1 = A1 ^ B1 with the common phase once A and B agree in phase, held while they differ | 52: four-device terms wn 0.6, wp 0.8 um; keepers 0.3/3 and 0.3/1 um; two-finger outputs | 35.04 um | 206.04 um2 |
| LEDRLATR | LEDRLAT with RN: shows the token T1 T0 while RN is low | 60: four-device terms (RN cut at the node) wn 0.6, wp 0.8 um; keepers 0.3/3 and 0.3/1 um; two-finger outputs | 37.44 um | 220.15 um2 |

CI signs off INV_X1 at its default size only. It was also drawn at seven
other sizes (wn/wp of 0.3/0.3, 0.3/2.4, 0.45/0.9, 0.65/2.4, 0.85/1.75,
1.2/0.3 and 1.2/2.4 um) in a scratch copy, each with its schematic widths
changed to match, and passed
`signoff run signoff/cilt.toml --only drc,lvs,lef,abutment` at every one.

C2, XOR2, LEDRLAT, LEDRENC, LEDRXOR and LEDRLATR are drawn from gate-matrix runs with a
channel router (`doc/template.rst`, Section 4), which puts nets on Metal2
trunks where Metal1 cannot hold them (LEDRENC, LEDRXOR), and take `--size` for their
stacks, keepers and inverters (`cilt gen --cell LEDRLAT --size wn=0.6,wp=1.2`).

The block ledr_ser8 (`doc/ledr_ser8.rst`) is a scrambled LEDR serial
link: a LEDRENC encoder, a LEDRXOR scrambler fed by a PRBS7 ring of 13
LEDRLATR around a feedback LEDRXOR, and an eight-stage PTDR1 pipeline (a
LEDRLATR, then seven LEDRLAT) with XOR2 completion, C2 joins at the ring's
forks, and INV_X1, INV_X4 and BUF_X2 port drivers, placed and routed by
OpenROAD on fourteen `cilt_hv` rows of 144 um with every row cell.
`blocks/ledr_ser8/generate.py` writes its netlist and derives the ring's
length from the block's token graph. `make sta` times it at both corners.
Its Icarus testbench `tests/verilog/ledr_ser8_tb.v` runs in `make test`.
The first block, pipe4 (`doc/pipe4.rst`: two encoders, a scrambler and a
four-stage pipeline), keeps its testbench `tests/verilog/pipe4_tb.v` and
is routed by `make route BLOCK=pipe4`.

INV_X1, INV_X4, BUF_X2, TIEHL, XOR2, C2, LEDRLAT, LEDRENC, LEDRXOR and LEDRLATR have Liberty
at the typ (tt, 3.3 V, 25 C) and slow (ss, 3.0 V, 125 C) corners from
`cilt char`, and their Verilog models carry specify blocks from it.
LEDRENC's Liberty also holds the setup and hold of D against each edge
of P and against RN rising, and the recovery and removal of RN against
P rising; LEDRLATR's holds the recovery and removal of RN against each
edge of S, D1 and D0.

`cilt pipe` (`doc/pipe.rst`) writes and runs the PTDR1 benches pipe4 and
pipe8, which compare t_f + t_c + t_d with the measured cycle; both miss the
specification's 10 % by about a point and are listed in `signoff/pending`.
`make pipe` runs both at typ and slow and adds the predictions from the
Liberty tables (`blocks/ptdr1/liberty.py`) and from OpenSTA
(`blocks/ptdr1/sta.tcl`).
The sizer (`cilt size`), the runs on
the extracted ledr_ser8 and the studies are not built yet. Each has a row
in `signoff/pending`.

## 4. Commands

| Command | Does |
|---------|------|
| `cilt gen --cell INV_X1 --size wn=0.6,wp=1.2 -o build/gds/INV_X1.gds --lef INV_X1.lef` | draws one cell; a size that breaks a rule is refused with the rule and the amount |
| `cilt gen --all --gds-dir build/gds --lef-dir build/lef` | draws every cell and writes the site LEF |
| `cilt template` | prints the row template with the rule behind each value |
| `cilt char --cell LEDRLAT --corners typ,slow` | characterises cells on their extracted netlists and updates their entries in `lib/cilt_typ.lib` and `lib/cilt_slow.lib` (`--all`, `--jobs N`, `--lib-dir`, `--runs`; `--fixed-step 2e-12` makes a reference library with a fixed step) |
| `cilt specify --lib lib/cilt_typ.lib --models cells` | writes each model's specify block from the Liberty tables |
| `cilt pipe --stages 8 --structure ptdr1 --measure` | runs an open PTDR1 pipeline of extracted cells and its delay fixture at typ and slow and prints t_f, t_c, t_d, the prediction, the measured cycle and the error (`--bench FILE` writes the deck that signoff runs, `--ring K` a closed ring of K tokens against its bound, `--corners`, `--netlists`, `--runs`, `--jobs`) |
| `python3 blocks/ledr_ser8/generate.py verilog blocks/ledr_ser8/ledr_ser8.v` | writes ledr_ser8's netlist; `derive` prints the ring length against the bit time, `graph` the token graph |

`--pdk-root` overrides `PDK_ROOT`. A failed command writes no output file.

## 5. Files

| Path | Contents |
|------|----------|
| `src/` | the tool, one folder a component (geometry, tech, gds, lef, cells, spice, char, pipe, cli) |
| `cells/NAME/` | hand-written schematic `NAME.spice` and Verilog model `NAME.v` |
| `lef/` | LEF of every cell and of the site, generated by `cilt gen --all` |
| `lib/` | Liberty of the logic cells at the typ and slow corners, generated by `cilt char --all` (`doc/characterisation.rst`) |
| `blocks/` | block netlists (ledr_ser8's with its generator), SDC, STA scripts, the OpenROAD flow `flow.tcl` with each block's `floorplan.tcl`, the token-graph cycle ratio (`token_graph.py`), the DEF-to-GDS streamer and its layer map |
| `benches/` | SPICE benches that `signoff run` simulates on the extracted cells |
| `signoff/` | `cilt.toml`, the locked specification `cilt.limits.toml`, and `pending` |
| `tests/` | unit tests (`unit/`), script tests (`scripts/`, run side by side by `run_tests.py`, longest first by `durations.txt`), Icarus testbenches (`verilog/`), own inputs (`cases/`), planted faults (`faults/`) |
| `doc/` | template derivation and cell layout, characterisation and its Liberty comparison (`lib_compare.py`), the ledr_ser8 and pipe4 blocks, the PTDR1 cycle prediction, the design review table |
