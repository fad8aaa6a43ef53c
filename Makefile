PYTHON ?= python3
BENCH ?= decode
CORNER ?= tt
CONFIG := signoff/channel.toml

RECORDS := build/head/record_20k.sp build/head/record_11101_20k.sp
VVP := build/decode_cosim.vvp

.PHONY: all records vvp bench signoff test clean

all: records vvp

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
