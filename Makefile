# Readout channel
PYTHON ?= python3
CONFIG := signoff/channel.toml
CORNER ?= tt

.PHONY: all test hit bench signoff clean

all: test

# Run the measurement and tester tests
test:
	$(PYTHON) -m pytest

# Run the main job, one hit at the typical corner
hit:
	signoff sim $(CONFIG) hit --corner $(CORNER)

# Run any one bench, for example make bench BENCH=pulse CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
