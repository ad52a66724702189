CARGO ?= cargo
CELLS := aon33__inv_1 aon33__buf_2 aon33__tap_1
GDS := $(CELLS:%=build/gds/%.gds)

# rustup looks for its toolchains under HOME, so a new user with an empty HOME takes the rustup home that
# stands beside the installed cargo proxies
ifeq ($(wildcard $(RUSTUP_HOME)/toolchains/* $(HOME)/.rustup/toolchains/*),)
export RUSTUP_HOME := $(abspath $(dir $(realpath $(shell command -v rustup)))../../.rustup)
endif

.PHONY: all views lef-update toolchain test unit scripts signoff pending clean

all: views

views: $(GDS)

$(GDS) &: tech/rules.toml tech/template.toml $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.lock
	$(CARGO) run --release --quiet --bin aon33-generate -- tech build

# the committed abstracts, after a change that moves them
lef-update: views
	cp build/lef/*.lef lef/

toolchain:
	@$(CARGO) --version

test: unit scripts signoff

unit:
	$(CARGO) test --release --workspace

scripts:
	bash tests/scripts.sh

signoff: views
	signoff run signoff/aon33.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build target
