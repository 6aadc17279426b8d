# Readout channel
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/channel.toml
CORNER ?= tt

.PHONY: all test hit bench model layout pictures crossings signoff clean

all: model layout test

# Run the measurement and tester tests
test:
	$(PYTHON) -m pytest

# Run the main job, one hit at the typical corner
hit:
	signoff sim $(CONFIG) hit --corner $(CORNER)

# Run any one bench, for example make bench BENCH=pulse CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Compile the channel model
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	mkdir -p build/model
	openvaf model/channel.va -o $@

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
signoff: model layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
