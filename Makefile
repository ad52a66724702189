SHELL := /bin/bash
CARGO ?= cargo
CELLS := aon33__inv_1 aon33__inv_4 aon33__buf_2 aon33__conb_1 aon33__tap_1 aon33__header_single
CORNERS := tt_025C_3v30 ss_100C_3v00 ff_n40C_3v60
GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/aon33__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
RUST := $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.lock

# rustup looks for its toolchains under HOME, so a new user with an empty HOME takes the rustup home that
# stands beside the installed cargo proxies
ifeq ($(wildcard $(RUSTUP_HOME)/toolchains/* $(HOME)/.rustup/toolchains/*),)
export RUSTUP_HOME := $(abspath $(dir $(realpath $(shell command -v rustup)))../../.rustup)
endif

.PHONY: all views library audit lef-update library-update toolchain test checks unit scripts wake-study signoff pending clean

all: views library audit

views: $(GDS)

$(GDS) &: tech/rules.toml tech/template.toml $(RUST)
	$(CARGO) run --release --quiet --bin aon33-generate -- tech build

$(EXTRACTED) &: $(GDS) $(CELLS:%=cells/%.spice)
	signoff extract signoff/aon33.toml --out build/extract

library: $(LIBERTY) $(VERILOG)

$(LIBERTY) $(VERILOG) &: $(EXTRACTED) tech/characterise.toml signoff/aon33.limits.toml $(RUST)
	$(CARGO) run --release --quiet --bin aon33-characterise -- tech/characterise.toml build

# aon33 must have no finding, and the kit libraries are reported
audit: views
	$(CARGO) run --release --quiet --bin perimetercheck -- audit tech/libraries/aon33.toml --out build/qa
	$(CARGO) run --release --quiet --bin perimetercheck -- audit tech/libraries/hd.toml --out build/qa --report-only
	$(CARGO) run --release --quiet --bin perimetercheck -- audit tech/libraries/hdll.toml --out build/qa --report-only

# the committed abstracts, after a change that moves them
lef-update: views
	cp build/lef/*.lef lef/

# the committed Liberty and Verilog models, after a change that moves them
library-update: library
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

toolchain:
	@$(CARGO) --version

# one closing line for the Rust and script tests, after the sign-off verdict
test:
	@mkdir -p build
	@set -o pipefail; $(MAKE) --no-print-directory checks 2>&1 | tee build/test.log; status=$$?; \
	bash tools/count_tests.sh build/test.log || status=1; exit $$status

checks: unit scripts audit wake-study signoff

# the cross-checks of the characterisation read the extracted cells
unit: library
	$(CARGO) test --release --workspace

scripts:
	bash tests/scripts.sh

# the header's wake bench at the kit's skewed sections, and its hand cross-checks, on the extracted cell
wake-study: $(EXTRACTED)
	python3 studies/header/wake_skewed.py build/wake_skewed
	python3 studies/header/cross_check.py build/cross_check

signoff: views library
	signoff run signoff/aon33.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build target
