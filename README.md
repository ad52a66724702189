# aon33 and perimetercheck

aon33 is a library of 3.3 V standard cells for always-on power-management logic on SKY130, drawn
with the thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`.
Every rule that allows it is drawn at a relaxed value above the kit minimum, and connections take a
second cut wherever there is room. perimetercheck is the QA kit that audits cell libraries for
placement and yield. Its `grid`, `lef` and `abutment` checks are built (`doc/qa_kit.rst`).

## Commands

On a fresh machine of the project's kind, these two commands do all set-up:

| command | what it does |
|---|---|
| `bash tools/setup.sh && make` | installs missing packages, builds the geometry core, writes every cell view to `build/`, characterises the cells into Liberty and Verilog, and audits aon33, hd and hdll with perimetercheck into `build/qa` |
| `bash tools/setup.sh && make test` | the same, then the Rust tests, the script tests and the whole `signoff run signoff/aon33.toml` |

Both work with an empty HOME, because the Makefile then takes the rustup toolchains that stand beside
the installed cargo. `make lef-update` copies rebuilt abstracts into `lef/` after a change that moves
them, and `make library-update` does the same for the Liberty in `lib/` and the Verilog models in
`verilog/`. CI runs `.ci/run`, which prints `signoff/pending`, runs the test command above with an empty
HOME and closes on one count of the Rust and script tests.

## Tools

The project needs the machine's `signoff` command, with Magic, Netgen, KLayout and ngspice, the
SKY130 kit under `PDK_ROOT`, and a Rust toolchain. `signoff` is the project's sign-off. Only its last
line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

## Layout

| path | contents |
|---|---|
| `tech/template.toml` | row, site, tracks, rails, well, implant and marker bands |
| `tech/rules.toml` | kit rules with their minimum, relaxed drawing value and source deck |
| `crates/geometry` | shapes, layers, GDS and LEF writers, one generator module a cell |
| `crates/characterise` | characteriser: ngspice sessions on the extracted cells, Liberty and Verilog writers |
| `crates/perimetercheck` | QA kit: GDS and LEF readers, the `grid`, `lef` and `abutment` checks, JSON, report database and summary |
| `tech/libraries/` | library descriptions of aon33, hd and hdll for perimetercheck |
| `tech/characterise.toml` | cell functions, table index and measurement settings of the characteriser |
| `cells/` | schematics, written apart from the layout |
| `verilog/` | functional models with `specify` delays from the typical Liberty, generated |
| `lef/` | committed abstracts, held to the rebuilt ones by `signoff` |
| `lib/` | committed Liberty at the three corners, generated and held to the rebuilt ones by `signoff` |
| `benches/` | ngspice benches that `signoff` runs, such as the tap cell's stand-in for logic |
| `signoff/` | sign-off configuration, limits and the pending list |
| `tests/` | script tests (`tests/scripts.sh`), the planted inputs of every test (`tests/cases/`) and the builds of the planted faults (`tests/faults/`) |
| `studies/` | ngspice decks of the design studies and their runner, the kit comparison, and the timing and report of the QA audit (`studies/qa/`) |
| `reports/` | short reports written from study runs |
| `tools/` | set-up script and the CI test count |
| `.ci/` | the CI script |
| `doc/` | design review table and measurements |

## Cells

| cell | function | size, um | NMOS / PMOS, um |
|---|---|---|---|
| `aon33__inv_1` | Y = !A | 1.92 x 4.07 | 0.75 / 1.5 |
| `aon33__buf_2` | X = A | 4.32 x 4.07 | 0.75 / 1.5, then 2 x 0.75 / 2 x 1.5 |
| `aon33__tap_1` | n-tap to VPWR, p-tap to VGND | 1.44 x 4.07 | |

All gates are 0.5 um long.
