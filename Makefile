SHELL := bash
CARGO ?= cargo
GATIL := target/release/gatil
TILES := $(sort $(wildcard tiles/*.tile))
CELLS := $(notdir $(TILES:.tile=))
CONFIGS := tiles transconductor

.PHONY: all views test cargo-test lef-read signoff clean

all: views

$(GATIL): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	$(CARGO) build --release --locked

views: $(GATIL) $(TILES)
	$(GATIL) build --out build $(TILES)

test: cargo-test lef-read signoff

cargo-test:
	$(CARGO) test --release --locked

lef-read: views
	LEF_FILES="$(CELLS:%=build/lef/%.lef)" openroad -no_init -no_splash -exit tests/read_lef.tcl

# both configurations run, either verdict can fail the target, and both verdicts close the output
signoff: views
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml | tee build/signoff-$$config.txt; \
		[ $${PIPESTATUS[0]} = 0 ] || status=1; \
	done; \
	echo "verdicts:"; for config in $(CONFIGS); do tail -n 1 build/signoff-$$config.txt; done; \
	exit $$status

clean:
	rm -rf build target
