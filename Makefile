# garprim: build every signed-off primitive, then test and sign off

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all layout netlist signoff ringcheck test check clean

all: layout netlist

layout:
	$(PYTHON) -m garprim.build --layout

netlist:
	$(PYTHON) -m garprim.build --schematic

# The verdict is signoff's last line; only SIGNOFF PASS is signed off.
signoff: all
	signoff run signoff/garprim.toml -v

# Guard rings, ring contacts and end dummies, which extraction can't see, on what `make` built
ringcheck:
	$(PYTHON) -m garprim.ringcheck --signed-off

test:
	$(PYTHON) -m pytest -q tests

check: signoff ringcheck test

clean:
	rm -rf build spec
