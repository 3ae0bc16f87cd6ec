# garprim: build every signed-off primitive, then test and sign off

BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv views example signoff ringcheck sizing sizing-check test check clean

all: views example

# Debian's python3 refuses pip outside a virtual environment (PEP 668), so the
# project and its test tools go into one under build/.
venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# Every view of the signed-off cells: layouts and netlists in build/, symbols and schematics in xschem/
views: venv
	$(PYTHON) -m garprim.build

# The README's example of a chip project's own cells, signed off with the library's
example: venv
	$(VENV)/bin/garprim build doc/example_cells.toml -o build/example

# The verdict is signoff's last line; only SIGNOFF PASS is signed off.
signoff: all
	signoff run signoff/garprim.toml -v

# Guard rings, ring contacts and end dummies, which extraction can't see, on what `make` built
ringcheck: venv
	$(PYTHON) -m garprim.ringcheck --signed-off
	$(VENV)/bin/garprim ringcheck build/example

# The regulator's sizing study rewrites its committed figures and design note
sizing: venv
	$(PYTHON) -m design.ldo.sizing

# The same study into build/, failing on any check; a test compares it with the committed figures
sizing-check: venv
	$(PYTHON) -m design.ldo.sizing --json build/ldo/sizing.json --note build/ldo/ldo_sizing.rst

test: venv sizing-check
	$(PYTHON) -m pytest -q tests

check: signoff ringcheck test

clean:
	rm -rf build spec
