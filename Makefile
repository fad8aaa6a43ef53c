PYTHON ?= python3
BENCH ?= decode
CORNER ?= tt
CONFIG := signoff/channel.toml

RECORDS := build/head/record_20k.sp build/head/record_11101_20k.sp
VVP := build/decode_cosim.vvp

.PHONY: all records vvp layout extracted bench signoff test clean

all: records vvp layout extracted

records: $(RECORDS)

# The decode benches power the channel up first. Their rail reaches 95% at 10.5 us, so the first
# reversal falls 1 ms after it.
build/head/record_20k.sp: scripts/head_record.py
	$(PYTHON) scripts/head_record.py --rate 20e3 --start-us 1010.5 --out $@

# Data 11101001 holds 1-1-1-0-1, whose last one is the first to fail when ripple moves edges.
build/head/record_11101_20k.sp: scripts/head_record.py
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

build/gds/%.gds: layout/%.tcl scripts/gds_finish.py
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

# Each block's shortest benches at the crossings of the ranges, four runs at a time, outside CI.
# Writes doc/corner_crossings.md and fails if any row is not met.
.PHONY: crossings
crossings:
	$(PYTHON) scripts/corner_crossings.py --jobs 4

# A card already passing the head at power-up, outside CI: 30 leading zeros from 5 us, the data
# and two zeros, then a quiet head.
POWERUP_CARD := build/head/record_powerup_card_20k.sp

$(POWERUP_CARD): scripts/head_record.py
	$(PYTHON) scripts/head_record.py --rate 20e3 --bits 0000000000000000000000000000001011001000 --start-us 5 --tail-us 500 --out $@

.PHONY: powerup-card
powerup-card: $(POWERUP_CARD)
	signoff sim sweeps/sweeps.toml powerup_card --corner tt --out build/sweeps/powerup_card

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
