# Readout channel
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/channel.toml
CORNER ?= tt
TRIM ?= build/signoff/channel/spec/trim
SIGNOFF_OUT ?= build/signoff

.PHONY: all test hit bench model layout pictures crossings enccurve plots scurves ratescan datasheet signoff clean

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

# Plot the ENC against detector capacitance at three corners
enccurve:
	$(PYTHON) -m readout.enc_curve

# Draw the pulse and trim plots of the datasheet, for example make plots TRIM=/path/to/spec/trim
plots: model
	$(PYTHON) -m readout.plots --trim $(TRIM)

# Scan the threshold on the channel model at three corners, too long for CI
scurves: model
	$(PYTHON) -m readout.scurves

# Write the datasheet's tables from a whole sign-off run, for example make datasheet RUN="CI abc1234"
datasheet:
	$(PYTHON) -m readout.datasheet --signoff $(SIGNOFF_OUT) --run "$(RUN)"

# Scan the hit rate on the channel model at three corners, too long for CI
ratescan: model
	$(PYTHON) -m readout.ratescan

# Run the whole sign-off
signoff: model layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
