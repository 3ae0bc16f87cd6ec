# garprim: build every signed-off primitive, then test and sign off

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all layout netlist signoff test check clean

all: layout netlist

layout:
	$(PYTHON) -m garprim.build --layout

netlist:
	$(PYTHON) -m garprim.build --schematic

# The verdict is signoff's last line; only SIGNOFF PASS is signed off.
signoff: all
	signoff run signoff/garprim.toml -v

test:
	$(PYTHON) -m pytest -q tests

check: signoff test

clean:
	rm -rf build spec
