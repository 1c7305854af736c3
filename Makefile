SIGNOFF ?= signoff
CONFIG := signoff/keedac.toml
PYTHON ?= python3

.PHONY: all deps cosim gmid sine sine-5m corner-sines crossed powerup model-box model-sine test signoff pending plots datasheet-plots datasheet-tables layout layout-png clean

all: cosim

cosim: build/cosim/keedac_cosim.so build/cosim/keedac_cosim_short.so build/cosim/keedac_cosim_cal.so

build/cosim/keedac_cosim.so build/cosim/keedac_cosim_short.so build/cosim/keedac_cosim_cal.so: $(wildcard rtl/*.sv) tools/build_cosim.sh
	bash tools/build_cosim.sh build/cosim

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest gdstk

gmid:
	$(PYTHON) tools/gmid_sweep.py --out tables/gmid

sine: deps cosim layout
	$(SIGNOFF) sim $(CONFIG) sine --corner tt

RECORDS := signoff/records/records.toml
CROSSED_BENCHES := int1_loop int2_loop summer_step comparator retime noise dac_weights

sine-5m: deps cosim layout
	$(SIGNOFF) sim $(RECORDS) sine_5m --corner tt --out build/records/sine_5m

corner-sines: deps cosim layout
	bash tools/corner_sines.sh build/records/corner_sines slow_hot slow_hot_hv fast_cold_lv

crossed: deps cosim layout
	bash tools/crossed.sh build/records/crossed $(CROSSED_BENCHES)

# The bias block and the DAC core powered up from 0 V at the five corners, VDD and IREF ramped in
# 1 us and in 20 us: the datasheet's wait before CAL_START is the longest settle_us, rounded up
powerup: deps layout
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) powerup --corner tt,slow_cold,slow_hot,slow_hot_hv,fast_cold_lv --at ramp=1u,20u -j 2 --out build/records/powerup >build/records/powerup.log 2>&1; \
	status=$$?; cat build/records/powerup.log; exit $$status

# Model over the R, C, VDD and temperature box, outside CI: the model bench at the five corners,
# then the sweep, about 16 CPU minutes on two cores
model-box: deps layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,slow_hot,slow_hot_hv,fast_cold_lv -j 2 --out build/model_box/corners
	$(PYTHON) tools/model_box.py --anchors build/model_box/corners/spec/model --out build/model_box/sweep --doc doc/model_box.rst --jobs 2

# The model on the transistor sine's own record (raw code, no noise) beside the transistor's figure
# from SINE_RUN, the folder of a sine run at the same corner and trim code
CORNER ?= tt
TRIM ?= 3
SINE_RUN ?= build/signoff/keedac/spec/sine/tt
model-sine: deps layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model_sine/$(CORNER)
	$(PYTHON) -m model.report build/model_sine/$(CORNER)/spec/model/$(CORNER)/params.json --raw-record --trim $(TRIM) --settlings 8
	@grep -H '^sndr_db' $(SINE_RUN)/post.log || { echo "no transistor sine record in $(SINE_RUN)" >&2; exit 1; }

test: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	$(SIGNOFF) run $(CONFIG)

plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_spectrum.py build/signoff/keedac.sim.sine/spec/sine/tt/codes.txt --title "Extracted DAC core, tt, -6 dBFS, 1024 points:"
	$(PYTHON) tools/plot_yield.py build/signoff/keedac/spec --out doc/yield_histogram.png --title "Schematic model after tuning and calibration, 200 mismatch draws a corner"

datasheet-plots: deps layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/datasheet/model_tt
	$(PYTHON) tools/plot_model_spectrum.py build/datasheet/model_tt/spec/model/tt/params.json --out doc/model_spectrum.png
	$(PYTHON) tools/plot_sndr_amplitude.py build/datasheet/model_tt/spec/model/tt/params.json --out doc/sndr_amplitude.png

# The table goes to a scratch file first, so that a failing run cannot empty the committed one.
datasheet-tables:
	mkdir -p build
	$(PYTHON) tools/datasheet_tables.py build/signoff/keedac/spec/values.csv > build/datasheet_characteristics.rst
	mv build/datasheet_characteristics.rst doc/datasheet_characteristics.rst

pending:
	@cat signoff/pending

layout: deps
	$(PYTHON) layout/keedac_dac_core.py build/gds/keedac_dac_core.gds

layout-png: layout
	$(PYTHON) tools/plot_layout.py build/gds/keedac_dac_core.gds --out doc/dac_layout.png

clean:
	rm -rf build
