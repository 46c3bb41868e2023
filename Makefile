# ==============================================================================
# Makefile  MAHIX build, simulation, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/mahix.toml
VIN_FS  ?= 0.8

GMID      := build/gmid/nfet_01v8_tt.npz
COSIM     := build/seq/mahix_seq_cosim.vvp
COSIM_CUT := build/seq/mahix_seq_cut_cosim.vvp
RTL       := rtl/mahix_seq.sv tb/mahix_seq_cosim.sv

.PHONY: all build gmid rtl layout layout-plot sim test signoff datasheet clean

all: build

build: gmid rtl layout

# ------------------------------------------------------------------------------
# Generated views
# ------------------------------------------------------------------------------

gmid: $(GMID)

$(GMID): mahix/gmid.py
	$(PYTHON) -m mahix.gmid --corner tt --corner ss --corner ff

rtl: $(COSIM) $(COSIM_CUT)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s mahix_seq_cosim -o $@ $(RTL)

# the DC bench's wrapper, which can end its first conversion early
$(COSIM_CUT): $(RTL) tb/mahix_seq_cut_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s mahix_seq_cut_cosim -o $@ $(RTL) tb/mahix_seq_cut_cosim.sv

layout:
	$(PYTHON) layout/mahix_quantizer.py build/gds/mahix_quantizer.gds

layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/gds/mahix_quantizer.gds doc/mahix_quantizer.png

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

sim: build
	$(SIGNOFF) sim $(CONFIG) adc_dc --corner tt --at vin_fs=$(VIN_FS)
	cat build/signoff/mahix.sim.adc_dc/spec/adc_dc/tt_vin_fs_$(VIN_FS)/post.log

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Crossings outside CI
# ------------------------------------------------------------------------------
# Each crossing is a separate signoff sim, so that its table holds the verdict
# of that crossing alone. A miss still writes the table, and then fails. The
# sources are stamped first, because a circuit edited during the run would
# leave the crossings on different circuits.
CROSSINGS         := benches/mahix_crossings.toml
CROSSINGS_CORNERS ?= ff_hot_lowv ss_hot_lowpass ff_cold_highpass
CROSSINGS_BENCHES ?= adc_dc startup ota_int_loop ota_add_loop quantizer_residue
CROSSINGS_OUT     ?= build/crossings
CROSSINGS_DOC     ?= doc/crossings.rst
CROSSINGS_J       ?= 2

.PHONY: crossings

crossings: build
	$(PYTHON) -m mahix.crossings check $(CONFIG) $(CROSSINGS)
	rm -rf $(CROSSINGS_OUT)
	$(PYTHON) -m mahix.crossings stamp $(CROSSINGS_OUT)
	status=0; \
	for corner in $(CROSSINGS_CORNERS); do \
	    $(SIGNOFF) sim $(CROSSINGS) $(CROSSINGS_BENCHES) --corner $$corner \
	        -j $(CROSSINGS_J) --out $(CROSSINGS_OUT)/$$corner || status=1; \
	done; \
	$(PYTHON) -m mahix.crossings table $(CROSSINGS) $(CROSSINGS_OUT) $(CROSSINGS_DOC) || status=1; \
	sed -n '/begin generated crossings/,/end generated crossings/p' $(CROSSINGS_DOC); \
	exit $$status

# ------------------------------------------------------------------------------
# Long records outside CI
# ------------------------------------------------------------------------------
# Each record is one signoff sim at one corner on its own configuration. A miss
# still writes the table, and then fails. The files that the runs read are
# stamped first, because a circuit edited during a run of several hours would
# leave the runs on different circuits.
RECORDS              := benches/mahix_records.toml
RECORDS_OUT          ?= build/records
RECORDS_DOC          ?= doc/records.rst
RECORDS_J            ?= 4
RECORDS_MODEL        ?=
RECORDS_MODEL_SOURCE ?=

.PHONY: records-osr128 records-offset-gain records-sine128 records-sine32

records-osr128: build
	$(PYTHON) -m mahix.records check $(CONFIG) $(RECORDS)
	rm -rf $(RECORDS_OUT)/osr128
	$(PYTHON) -m mahix.records stamp $(RECORDS_OUT)/osr128
	status=0; \
	$(SIGNOFF) sim $(RECORDS) adc_osr128 --corner tt -j $(RECORDS_J) \
	    --out $(RECORDS_OUT)/osr128/sim || status=1; \
	$(PYTHON) -m mahix.records osr128 $(RECORDS_OUT)/osr128 $(RECORDS_DOC) \
	    $(if $(RECORDS_MODEL),--model $(RECORDS_MODEL)) || status=1; \
	sed -n '/begin generated osr128/,/end generated osr128/p' $(RECORDS_DOC); \
	exit $$status

records-offset-gain: build
	$(PYTHON) -m mahix.records check $(CONFIG) $(RECORDS)
	rm -rf $(RECORDS_OUT)/offset_gain
	$(PYTHON) -m mahix.records stamp $(RECORDS_OUT)/offset_gain
	status=0; \
	$(SIGNOFF) sim $(RECORDS) adc_dc --corner tt --samples 20 --at vin_fs=0.8 --at first_decisions=32 -j $(RECORDS_J) \
	    --out $(RECORDS_OUT)/offset_gain/sim || status=1; \
	$(PYTHON) -m mahix.records offset-gain $(RECORDS_OUT)/offset_gain $(RECORDS_DOC) --samples 20 || status=1; \
	sed -n '/begin generated offset_gain/,/end generated offset_gain/p' $(RECORDS_DOC); \
	exit $$status

# Every conversion of a sine record is its own run from reset, so all of them
# run at once, one core each. Each corner is a record of its own, in its own
# folder and table.
SINE_J      ?= 8
SINE_CORNER ?= tt

records-sine128 records-sine32: records-sine%: build
	$(PYTHON) -m mahix.records check $(CONFIG) $(RECORDS)
	rm -rf $(RECORDS_OUT)/sine$*_$(SINE_CORNER)
	$(PYTHON) -m mahix.records stamp $(RECORDS_OUT)/sine$*_$(SINE_CORNER)
	status=0; \
	$(SIGNOFF) sim $(RECORDS) adc_sine$* --corner $(SINE_CORNER) -j $(SINE_J) \
	    --out $(RECORDS_OUT)/sine$*_$(SINE_CORNER)/sim || status=1; \
	$(PYTHON) -m mahix.records sine $(RECORDS_OUT)/sine$*_$(SINE_CORNER) $(RECORDS_DOC) --osr $* \
	    --corner $(SINE_CORNER) $(if $(RECORDS_MODEL),--model $(RECORDS_MODEL)) \
	    $(if $(RECORDS_MODEL_SOURCE),--model-source "$(RECORDS_MODEL_SOURCE)") || status=1; \
	sed -n '/begin generated sine$*_$(SINE_CORNER) /,/end generated sine$*_$(SINE_CORNER) /p' $(RECORDS_DOC); \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet plots and characteristics table, from a sign-off run
# ------------------------------------------------------------------------------
DATASHEET_RUN     ?= build/signoff/mahix
DATASHEET_RECORDS ?= build/records

datasheet:
	$(PYTHON) -m mahix.datasheet --run $(DATASHEET_RUN) --records $(DATASHEET_RECORDS)

clean:
	rm -rf build
