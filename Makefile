CARGO ?= cargo
KILODAYDRIFT = $(CARGO) run --release --locked --quiet --

.PHONY: run test build

build:
	$(CARGO) build --release --locked

run: build
	$(KILODAYDRIFT) run

test: build
	$(CARGO) test --release --locked
	$(KILODAYDRIFT) characterise --family kdd_hvt --corners fresh_nominal,fresh_safe,aged_hold_nominal,aged_hold_nominal_min --config ci
	signoff run signoff/ci.toml
	signoff run signoff/ci_static.toml
