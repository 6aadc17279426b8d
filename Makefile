# Readout channel
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/channel.toml
CORNER ?= tt

.PHONY: all test hit bench layout pictures crossings signoff clean

all: layout test

# Run the measurement and tester tests
test:
	$(PYTHON) -m pytest

# Run the main job, one hit at the typical corner
hit:
	signoff sim $(CONFIG) hit --corner $(CORNER)

# Run any one bench, for example make bench BENCH=pulse CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Draw the discriminator and the trim DAC
layout:
	$(PYTHON_EXE) layout/core.py build/gds

# Write the layout pictures of the datasheet
pictures: layout
	$(PYTHON_EXE) layout/picture.py build/gds doc

# Run the block benches at the crossings of the ranges
crossings:
	$(PYTHON) -m readout.crossings

# Run the whole sign-off
signoff: layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
