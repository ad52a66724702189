# aon33 and perimetercheck

aon33 is a library of 3.3 V standard cells for always-on power-management logic on SKY130, drawn
with the thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`.
Every rule that allows it is drawn at a relaxed value above the kit minimum, and connections take a
second cut wherever there is room. perimetercheck is the QA kit that audits cell libraries for
placement and yield. Its `grid`, `lef`, `abutment`, `contacts` and `minimum_edges` checks are built
(`doc/qa_kit.rst`).

## Commands

On a fresh machine of the project's kind, these two commands do all set-up:

| command | what it does |
|---|---|
| `bash tools/setup.sh && make` | installs missing packages, builds the geometry core, writes every cell view to `build/`, characterises the cells into Liberty and Verilog, and audits aon33, hd and hdll with perimetercheck into `build/qa` |
| `bash tools/setup.sh && make test` | builds the views and the library as `make` does, runs the Rust tests and the script tests, then the three audits, the header's wake study at the kit's `sf` and `fs` sections with its hand cross-checks (`make wake-study`), and the whole `signoff run signoff/aon33.toml` |

Both work with an empty HOME, because the Makefile then takes the rustup toolchains that stand beside
the installed cargo. `make lef-update` copies rebuilt abstracts into `lef/` after a change that moves
them, and `make library-update` does the same for the Liberty in `lib/` and the Verilog models in
`verilog/`. CI runs `.ci/run`, which prints `signoff/pending` and runs the test command above with an
empty HOME, which it removes afterwards.

The first `make` downloads and compiles the Rust crates, and cargo runs with `--quiet`, so nothing
follows the first `cargo run` line for a minute or more. cargo compiles again, with nothing printed, at the
first `cargo run` of the characteriser and of perimetercheck. The characteriser first prints how many sessions it
runs on how many workers, then a line as each session ends (`aon33__inv_1 tt_025C_3v30 8.9 s`). Only the aon33 audit
must be clean, and it exits 1 on a finding, which stops `make`. The hd and hdll audits run with
`--report-only`, so they end in `FINDINGS` and still exit 0. `make test` keeps its output in
`build/test.log` and closes on one line `tests: N passed, M failed` that adds up the Rust and script tests.

## Tools

The project needs the machine's `signoff` command, with Magic, Netgen, KLayout, ngspice, Icarus Verilog, OpenSTA and
Yosys, the SKY130 kit under `PDK_ROOT`, and a Rust toolchain. `signoff` is the project's sign-off. Only its last
line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

## Layout

| path | contents |
|---|---|
| `tech/template.toml` | row, site, tracks, rails, well, implant and marker bands |
| `tech/rules.toml` | kit rules with their minimum, relaxed drawing value and source deck, and the part of each layer that a rule judges |
| `crates/geometry` | shapes, layers, GDS and LEF writers, one generator module a cell |
| `crates/characterise` | characteriser: ngspice sessions on the extracted cells, Liberty and Verilog writers |
| `crates/perimetercheck` | QA kit: GDS and LEF readers, the `grid`, `lef`, `abutment`, `contacts` and `minimum_edges` checks, JSON, report database and summary |
| `tech/libraries/` | library descriptions of aon33, hd and hdll for perimetercheck |
| `tech/characterise.toml` | cell functions, table index and measurement settings of the characteriser |
| `cells/` | schematics, written apart from the layout |
| `verilog/` | functional models with `specify` delays from the typical Liberty, generated |
| `lef/` | committed abstracts, held to the rebuilt ones by `signoff` |
| `lib/` | committed Liberty at the three corners, generated and held to the rebuilt ones by `signoff` |
| `benches/` | ngspice benches that `signoff` runs, such as the tap cell's stand-in for logic and the header's wake bench |
| `signoff/` | sign-off configuration, limits and the pending list |
| `tests/` | script tests (`tests/scripts.sh`), the planted inputs of every test (`tests/cases/`) and the builds of the planted faults (`tests/faults/`) |
| `studies/` | ngspice decks of the design studies and their runner, the header pre-study, switch leakage, sizing, and the wake study at the skewed sections with its hand cross-checks (`studies/header/`), the kit comparison and session trials of the characteriser (`studies/characterise/`), and the timing and report of the QA audit (`studies/qa/`) |
| `reports/` | short reports written from study runs |
| `tools/` | set-up script and the CI test count |
| `.ci/` | the CI script |
| `doc/` | design review table and measurements |

## Cells

| cell | function | size, um | NMOS / PMOS, um |
|---|---|---|---|
| `aon33__inv_1` | Y = !A | 1.92 x 4.07 | 0.75 / 1.5 |
| `aon33__inv_4` | Y = !A | 4.32 x 4.07 | 4 x 0.75 / 4 x 1.5 |
| `aon33__buf_2` | X = A | 4.32 x 4.07 | 0.75 / 1.5, then 2 x 0.75 / 2 x 1.5 |
| `aon33__conb_1` | HI = 1, LO = 0 | 2.40 x 4.07 | 0.75 / 1.5 for each output and for each bias diode |
| `aon33__tap_1` | n-tap to VPWR, p-tap to VGND | 1.92 x 4.07 | |
| `aon33__header_single` | VVPWR = VPWR while SLEEP is low | 17.76 x 4.07 | / 21 x 1.53 |

All gates are 0.5 um long. The header is a coarse-grain power switch. Its VVPWR is a LEF power pin of eleven met2
straps on met2 tracks, one over each drain, which a block joins with a strap on met3. SLEEP high turns it off.

## Using the views

OpenROAD must read the technology LEF first, then the site LEF `lef/aon33_site.lef`, then the cell LEF.
A cell read before the site is left without one, with `[WARNING ODB-0186] macro aon33__inv_1 references
unknown site aon33_site`. A site LEF read before the technology LEF makes OpenROAD discard the
technology LEF (`ODB-0292`).

The technology LEF is the kit's hd one,
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`. Its met1 and met2
tracks are not aon33's, and `initialize_floorplan -site aon33_site` makes no tracks, so met1 and met2
must be given aon33's own with `make_tracks`. The other layers take the technology LEF's pitch with
`make_tracks li1`, `make_tracks met3` and so on. A bare `make_tracks` adds the hd tracks to met1 and met2.

| layer | direction | aon33 pitch / offset, um | technology LEF pitch / offset, um |
|---|---|---|---|
| met1 | horizontal | 0.37 / 0.185 | 0.34 / 0.17 |
| met2 | vertical | 0.48 / 0.24 | 0.46 / 0.23 |

```tcl
make_tracks met1 -x_offset 0.185 -x_pitch 0.37 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
```

Yosys cannot map logic to aon33 yet. ABC's `read_lib` reads the typical Liberty as three cell classes (the
cells of one logic function form a class): the constant of `conb_1`, the buffer, and the inverters `inv_1` and
`inv_4`. No cell has two inputs, so `abc -liberty` maps a netlist of inverters and buffers alone, but stops on any
two-input function with `Assertion 'pDp->D < SCL_INFINITY || pDn->D < SCL_INFINITY' failed` in `giaNf.c` and
`ERROR: ABC failed with status 6` (Yosys 0.69). `hilomap -hicell aon33__conb_1 HI -locell aon33__conb_1 LO` ties
constants to `conb_1`, and `dfflibmap` has no flip-flop to map to. The `mapping_*` cases of `tests/scripts.sh` run `abc
-liberty` and `hilomap` as above. Netlists are written structurally from aon33
instances for now, and Yosys, OpenSTA and OpenROAD read them with the Liberty.

The Verilog models carry `` `timescale 1ns / 1ps `` and the typical corner's delays in `specify` blocks, read
from the tables at one point (0.3 ns input transition and 0.01 pF load, 0.208 ns from A to Y rising in
`verilog/aon33__inv_1.v`). Icarus Verilog applies them only when compiled with `-gspecify`, and without the flag
outputs follow their inputs with no delay. Delays for the real transitions and loads come from an SDF file that
OpenSTA writes for the netlist and the testbench annotates with `$sdf_annotate`. For the chain of
`tests/cases/sdf` (`inv_1`, `buf_2`, `inv_1`), OpenSTA is given

```tcl
read_liberty lib/aon33__tt_025C_3v30.lib
read_verilog tests/cases/sdf/chain.v
link_design chain
set_input_transition 0.3 [get_ports a]
set_load 0.01 [get_ports y]
report_checks -unconstrained -rise_to y
write_sdf -divider . -no_timestamp build/chain.sdf
```

and Icarus is run with

```sh
iverilog -gspecify -ginterconnect -Tmax -o build/chain.vvp tests/cases/sdf/chain_bench.v tests/cases/sdf/chain.v \
    verilog/aon33__inv_1.v verilog/aon33__buf_2.v
vvp -n build/chain.vvp -sdf-warn +sdf=build/chain.sdf
```

OpenSTA leaves the typical value of each SDF triple empty, and Icarus takes the typical value unless `-Tmax` or
`-Tmin` is given. An empty value leaves the model's own delay in place without a message. Icarus also ignores the
file's TIMESCALE and reads every value in the unit of the cell's module (1 ns), rounds each cell's delay to the
models' 1 ps precision, and drops COND paths with a warning that only `-sdf-warn` prints. `-ginterconnect` lets it
place the INTERCONNECT entries, which are zero without parasitics. `tests/sdf_delay.py` runs both tools and
requires the annotated delay of each output edge to be within 2 ps of OpenSTA's path delay. With OpenSTA 3.1.0 and
Icarus Verilog 13.0, `python3 tests/sdf_delay.py build/sdf` gave these delays at tt:

| output edge | OpenSTA path, ps | Icarus with SDF, ps | Icarus with `specify` delays, ps |
|---|---|---|---|
| rise | 434.2 | 434.0 | 654.0 |
| fall | 447.0 | 447.0 | 618.0 |
