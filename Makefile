PYTHON ?= python3
BENCH ?= decode
CORNER ?= tt
CONFIG := signoff/channel.toml

RECORDS := build/head/record_20k.sp build/head/record_11101_20k.sp
VVP := build/decode_cosim.vvp

.PHONY: all records vvp bench signoff test clean

all: records vvp

records: $(RECORDS)

build/head/record_20k.sp: scripts/head_record.py
	$(PYTHON) scripts/head_record.py --rate 20e3 --out $@

# Data 11101001 holds 1-1-1-0-1, whose last one is the first to fail when ripple moves edges.
build/head/record_11101_20k.sp: scripts/head_record.py
	$(PYTHON) scripts/head_record.py --rate 20e3 --bits 00001110100100 --out $@

vvp: $(VVP)

$(VVP): benches/decode_cosim.sv rtl/f2f_decoder.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/decode_cosim.sv rtl/f2f_decoder.sv

# One bench at one corner while designing: make bench BENCH=gain CORNER=ss_hot
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
