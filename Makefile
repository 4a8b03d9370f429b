# meeva build and sign-off

PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/meeva.toml
BLOCKS := rectifier comparator reference divider limiter loadswitch
BESIDE := $(BLOCKS) top limiter_temperature
JOBS ?= 8

.PHONY: all packages harvest test model model-speed model-clamp model-tables layout layout-plot wiring-cap limiter-temperature signoff check design sensitivity crossings pg-temperature pg-ramp-rate datasheet lock pending clean

all: check

# Install the Python packages that the tests, the post-processing and the design scripts import
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check 'pytest>=8' numpy matplotlib

# Run the harvester at 0 dBm, tt, 1.0 V battery
harvest: packages layout
	signoff sim $(CONFIG) harvest --corner tt --at pav_dbm=0 --at vdd=1.0

# Run the project's own tests
test: packages
	$(PYTHON) -m pytest -v tests

# Run the model's self-checking testbench and a tag's own testbench in Icarus on the committed tables of tt
model:
	@mkdir -p build/model
	iverilog -g2012 -grelative-include -o build/model/meeva_tb.vvp model/meeva.sv model/meeva_tb.sv
	vvp -n build/model/meeva_tb.vvp +meeva_tables=model/tables/tt | tee build/model/meeva_tb.log
	@grep -q '^meeva_tb: PASS' build/model/meeva_tb.log
	iverilog -g2012 -grelative-include -o build/model/meeva_tag_tb.vvp model/meeva.sv model/meeva_tag_tb.sv
	vvp -n build/model/meeva_tag_tb.vvp +meeva_tables=model/tables/tt | tee build/model/meeva_tag_tb.log
	@grep -q '^meeva_tag_tb: PASS' build/model/meeva_tag_tb.log

# Operating points that the model solves a second in Icarus, on a fixed sweep with the tables of tt (outside CI)
model-speed:
	$(PYTHON) -m meeva.modelspeed

# The model's clamp against the transistors' at each corner, each on its own corner's tables (outside CI)
model-clamp: layout
	rm -rf build/model-clamp
	$(PYTHON) -m meeva.modelclamp --out build/model-clamp

# Remake the committed tables of tt with the model bench on the extracted blocks (about 9 minutes)
model-tables: layout
	rm -rf build/model-tables
	signoff sim $(CONFIG) model --corner tt --out build/model-tables
	@mkdir -p model/tables/tt
	cp build/model-tables/spec/model/tt_*/tables/*.tab model/tables/tt/

# Draw the six blocks and the whole core (meeva) into build/gds with the klayout module of $$PYTHON_EXE
layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "make layout: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	$(LAYOUT_PYTHON) layout/meeva_layout.py --out build/gds

# Redraw the picture of the core as drawn in doc/
layout-plot: layout packages
	$(PYTHON) layout/plot_layout.py --gds build/gds --out doc/layout.png

# Write the limiter's netlists with the pull-down's temperature coefficient, one a corner
limiter-temperature:
	$(PYTHON) -m meeva.resistor_tc --out build/limiter_temperature

# Run the whole sign-off: the drawn blocks' configurations, the whole drawn core's and the limiter's temperature rows side by side, then the core's rows
signoff: layout limiter-temperature
	@mkdir -p build/blocks
	@for block in $(BESIDE); do \
		( signoff run signoff/$$block.toml > build/blocks/$$block.log 2>&1; echo $$? > build/blocks/$$block.status ) & \
	done; \
	echo "make signoff: the blocks' configurations, side by side"; \
	wait; \
	status=0; \
	for block in $(BESIDE); do \
		echo "make signoff: signoff/$$block.toml"; \
		cat build/blocks/$$block.log; \
		test "$$(cat build/blocks/$$block.status)" = 0 || status=1; \
	done; \
	echo "make signoff: $(CONFIG)"; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# Print the drawn wiring's capacitance on vref, vdiv and pg: the whole core's extraction less each block's own
wiring-cap: packages layout
	signoff extract signoff/top.toml meeva
	@for block in reference comparator divider loadswitch; do \
		signoff extract signoff/$$block.toml $$block || exit 1; \
	done
	$(PYTHON) -m meeva.wiring

# Print what is still open
pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# Run the tests and the model's testbench, then the sign-off, then print the open items
check: test model
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory wiring-cap || status=1; $(MAKE) --no-print-directory pending; exit $$status

# Size the rectifier and the L-section (outside CI)
design: packages
	$(PYTHON) design/sweep.py --jobs $(JOBS)

# Size the network for higher transformations and run the -10 dBm attempts (outside CI)
sensitivity: packages
	$(PYTHON) design/sensitivity.py --jobs $(JOBS)

# Run each block's shortest bench at the crossings of the ranges (outside CI)
crossings:
	$(PYTHON) design/crossings.py --jobs $(JOBS)

# Power-good trips against temperature at each process corner, for the datasheet (outside CI)
pg-temperature: layout
	rm -rf build/pg-temperature
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(CONFIG) pg --corner $$corner --samples 0 --at temp=0,14,27,41,55,70 --out build/pg-temperature/$$corner || exit 1; \
	done

# Rising trip against the ramp rate at ss_cold, 5 to 500 V/s, outside CI: a table on stdout and one PNG
pg-ramp-rate: packages layout
	rm -rf build/pg-ramp-rate
	signoff sim $(CONFIG) pgrate --corner ss_cold --samples 0 --at rate=5,10,20,50,100,200,500 -j $(JOBS) --out build/pg-ramp-rate
	$(PYTHON) -m meeva.ramprate --runs build/pg-ramp-rate --corner ss_cold --png doc/datasheet/pg_ramp_rate.png

# Curves and the rows' table of doc/datasheet.md from the last sign-off and pg-temperature
datasheet: packages
	$(PYTHON) -m meeva.datasheet --signoff build/signoff --pg build/pg-temperature --doc doc

# Copy the locked limits from ../shared
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build design/build
