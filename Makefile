# the package is run from this tree, so that a patched copy builds with its own templates
ARUM = PYTHONPATH=$(CURDIR) python3 -m arum
KIT = sky130
SIZES = designs/sky130/sizes.csv

.PHONY: all netlist layout signoff test clean

all: netlist layout

netlist:
	$(ARUM) netlist --kit $(KIT) --sizes $(SIZES)

layout: netlist
	$(ARUM) layout --kit $(KIT) --sizes $(SIZES)

signoff: all
	signoff run signoff/tiq_sky130.toml
	signoff run signoff/tiq_sg13g2.toml

test:
	python3 -m pytest -q

clean:
	rm -rf build
