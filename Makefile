BENCH ?= decode
CORNER ?= tt
CONFIG := signoff/channel.toml

# PYTHON ENVIRONMENT
# The system Python is externally managed, so the packages go into a venv under build/, and its
# bin/ leads PATH for every recipe, for signoff's post scripts and command benches too.
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := pytest numpy scipy klayout matplotlib
STAMP := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RECORDS := build/head/record_20k.sp build/head/record_11101_20k.sp
VVP := build/decode_cosim.vvp

.PHONY: first all venv records vvp layout extracted bench signoff test clean

# Everything built, then the head record decoded on transistors at tt
first: all
	signoff sim $(CONFIG) decode --corner tt

all: venv records vvp layout extracted

venv: $(STAMP)

$(STAMP):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

records: $(RECORDS)

# The decode benches power the channel up first. Their rail reaches 95% at 10.5 us, so the first
# reversal falls 1 ms after it.
build/head/record_20k.sp: scripts/head_record.py | $(STAMP)
	$(PYTHON) scripts/head_record.py --rate 20e3 --start-us 1010.5 --out $@

# Data 11101001 holds 1-1-1-0-1, whose last one is the first to fail when ripple moves edges.
build/head/record_11101_20k.sp: scripts/head_record.py | $(STAMP)
	$(PYTHON) scripts/head_record.py --rate 20e3 --bits 00001110100100 --start-us 1010.5 --out $@

vvp: $(VVP)

$(VVP): benches/decode_cosim.sv rtl/f2f_decoder.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/decode_cosim.sv rtl/f2f_decoder.sv

# LAYOUT
# Magic draws each block from its script in build/gds/magic/CELL/, and gds_finish.py adds the layers
# that Magic leaves out, writes the GDS that signoff reads and draws the PNG in doc/.
LAYOUT_CELLS := preamp comparator
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl scripts/gds_finish.py | $(STAMP)
	rm -rf build/gds/magic/$*
	@mkdir -p build/gds/magic/$*
	cd build/gds/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../../layout/$*.tcl < /dev/null > $*.log 2>&1 || (tail -20 $*.log; exit 1)
	test -s build/gds/magic/$*/$*.gds
	$(PYTHON) scripts/gds_finish.py build/gds/magic/$*/$*.gds $@ --png doc/$*.png

# The channel simulates each drawn block from Magic's extraction (signoff extract, with the
# block's own configuration) once its parallel fingers and capacitor units are merged and its
# couplings under 0.1 fF are moved to ground.
extracted: $(LAYOUT_CELLS:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds signoff/%.toml circuits/%.spice scripts/merge_parallel.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_parallel.py --ground-below 0.1e-15 build/extracted/$*.spice $@

# One bench at one corner while designing: make bench BENCH=gain CORNER=ss_hot
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# Each block's shortest benches on the extracted core at the crossings of the ranges, eight runs at a
# time, outside CI. Writes doc/corner_crossings.md and fails if any row is not met or has no value.
.PHONY: crossings
crossings: all
	$(PYTHON) scripts/corner_crossings.py --jobs 8

# A card already passing the head at power-up, outside CI: 30 leading zeros from 5 us, the data
# and two zeros, then a quiet head.
POWERUP_CARD := build/head/record_powerup_card_20k.sp

$(POWERUP_CARD): scripts/head_record.py | $(STAMP)
	$(PYTHON) scripts/head_record.py --rate 20e3 --bits 0000000000000000000000000000001011001000 --start-us 5 --tail-us 500 --out $@

.PHONY: powerup-card
powerup-card: $(POWERUP_CARD)
	signoff sim sweeps/sweeps.toml powerup_card --corner tt --out build/sweeps/powerup_card

# The decoder through the kit's stock ORFS flow, about 10 minutes on 2 threads
.PHONY: flow
flow: venv
	$(PYTHON) flow/run_flow.py --out build/flow

# LONG RECORDS
# The model's figures are fitted at each corner (bench model_fit of sweeps/sweeps.toml), then 200-bit
# records run through the model and the decoder. Writes doc/long_records.md.
LONG_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: long-records
long-records: all
	for corner in $(LONG_CORNERS); do \
	  signoff sim sweeps/sweeps.toml model_fit --corner $$corner --out build/long/$$corner || exit 1; \
	done
	$(PYTHON) scripts/long_records.py $(foreach corner,$(LONG_CORNERS),build/long/$(corner)/spec/model_fit/$(corner)/model_parameters.txt)

# DATASHEET FIGURES
# Each figure is drawn from its own bench in sweeps/plots.toml, run once at tt outside CI. run.txt
# keeps the command and the commit beside the run for the figure's caption. make -j2 plots runs
# two benches at a time.
PLOTS := gain_phase comparator_transfer decoded_record powerup
PLOT_INPUTS := benches circuits layout rtl scripts signoff sweeps

.PHONY: plots $(PLOTS:%=plot-%)
plots: $(PLOTS:%=plot-%)

$(PLOTS:%=plot-%): plot-%: all
	@commit=$$(git rev-parse --short HEAD); \
	changed=$$(git status --porcelain -- $(PLOT_INPUTS) | wc -l); \
	command="signoff sim sweeps/plots.toml $* --corner tt --out build/plots/$*"; \
	echo "$$command"; \
	$$command && \
	printf 'command = %s\ncorner = tt\ncommit = %s\nchanged_files = %s\n' "$$command" "$$commit" "$$changed" > build/plots/$*/run.txt
	$(PYTHON) scripts/plots.py $* build/plots/$* doc/$*.png

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
