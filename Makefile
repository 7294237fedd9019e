# the package is run from this tree, so that a patched copy builds with its own templates
ARUM = PYTHONPATH=$(CURDIR) python3 -m arum
SIZES = designs/sky130/sizes.csv
SIZES_SG13G2 = designs/sg13g2/sizes.csv
VENV = $(HOME)/.venvs/arum-ladder
ENCODER_TABLE ?= doc/encoder_delay_sky130.rst
ENCODER_PLOT ?= doc/encoder_delay_sky130.png
ENCODER_CSV ?= designs/sky130/encoder_delay.csv

.PHONY: all netlist layout sizing signoff status encoder-delay contact-routes crossings test venv clean

all: netlist layout

netlist:
	$(ARUM) netlist --kit sky130 --sizes $(SIZES)
	$(ARUM) netlist --kit ihp-sg13g2 --sizes $(SIZES_SG13G2)

layout: netlist
	$(ARUM) layout --kit sky130 --sizes $(SIZES)

sizing:
	$(ARUM) size --kit sky130 --trials 128

signoff: all
	signoff run signoff/tiq_sky130.toml
	signoff run signoff/tiq_sg13g2.toml

# the bench's post script writes the table and the plot from the waveform of this run
encoder-delay: all
	ENCODER_TABLE=$(ENCODER_TABLE) ENCODER_PLOT=$(ENCODER_PLOT) ENCODER_CSV=$(ENCODER_CSV) signoff sim benches/encoder_delay.toml encoder_delay --corner ss

# both extraction routes of the cells in benches/contact_routes.toml, beside the deck resistors
contact-routes: all
	PYTHONPATH=$(CURDIR) python3 -m arum.contact_routes --sizes $(SIZES)

# the supply and resistor crossings that the sign-off leaves out, on the layout of this tree
crossings: all
	PYTHONPATH=$(CURDIR) python3 -m arum.crossings

# the README's status table from the last whole sign-off run; RUN names that run
status:
	@test -n "$(RUN)" || { echo 'make status: RUN="..." must name the run of build/signoff/tiq_sky130/report.json'; exit 2; }
	PYTHONPATH=$(CURDIR) python3 -m arum.post.status --report build/signoff/tiq_sky130/report.json --run "$(RUN)" --output README.md

test:
	python3 -m pytest -q

venv:
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --upgrade pip
	$(VENV)/bin/python3 -m pip install -e .
	@echo "activate with: . $(VENV)/bin/activate"

clean:
	rm -rf build
