CARGO ?= cargo
TARGET_DIR = $(or $(CARGO_TARGET_DIR),target)
# The signoff benches run this copy of the binary, so a fault's copy of the project runs its own.
KILODAYDRIFT = build/bin/kilodaydrift

.PHONY: run signoff test build fault-build fault-build-tables tables

build:
	$(CARGO) build --release --locked
	install -D $(TARGET_DIR)/release/kilodaydrift $(KILODAYDRIFT)

# signoff's faults check builds each planted fault's copy of the project with this. The copy builds
# into a target folder of its own, started from a copy of the shared one so that only our crate is
# compiled again: cargo keys our crate's build by its name and not by its folder, so building the
# faulty copy into the shared folder would hand its binary to every other tree that uses that folder.
# Our crate is cleaned first, so a copy whose times were not kept is still rebuilt. The fresh
# netlists are written again because the golden rows simulate them; aged ones are not, since a
# fault may take their shifts past what the netlist writer accepts.
fault-build:
	rm -rf build/target
	mkdir -p build
	if [ -d "$(TARGET_DIR)" ]; then cp -a "$(TARGET_DIR)" build/target; fi
	CARGO_TARGET_DIR=build/target $(CARGO) clean --release --package kilodaydrift
	CARGO_TARGET_DIR=build/target $(CARGO) build --release --locked
	install -D build/target/release/kilodaydrift $(KILODAYDRIFT)
	$(KILODAYDRIFT) netlists --family kdd_hvt --corners fresh_nominal,fresh_safe

# a planted fault of the device tables also sweeps the CI pair again with its own binary
fault-build-tables: fault-build
	$(KILODAYDRIFT) tables --flavours nfet_01v8,pfet_01v8_hvt

run: build
	$(KILODAYDRIFT) run
	$(KILODAYDRIFT) tables

# the device tables of every flavour at each mode temperature
tables: build
	$(KILODAYDRIFT) tables

# the family's libraries from make run, each against its family configurations
signoff:
	signoff run signoff/kdd_hvt.toml
	signoff run signoff/kdd_hvt_held.toml
	signoff run signoff/kdd_hvt_static_nominal.toml
	signoff run signoff/kdd_hvt_static_safe.toml

test: build
	$(CARGO) test --release --locked
	$(KILODAYDRIFT) characterise --family kdd_hvt --corners fresh_nominal,fresh_safe,aged_orbit_nominal,aged_orbit_safe,aged_hold_nominal_held,aged_hold_nominal,aged_hold_nominal_min --sample ci
	$(KILODAYDRIFT) tables --flavours nfet_01v8,pfet_01v8_hvt
	signoff run signoff/ci.toml
	signoff run signoff/ci_held.toml
	signoff run signoff/ci_static.toml
