# meeva build and sign-off

PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/meeva.toml
BLOCKS := rectifier comparator reference divider limiter loadswitch
JOBS ?= 8

.PHONY: all packages harvest test layout layout-plot signoff check design sensitivity crossings lock pending clean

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

# Draw the six blocks into build/gds with the klayout module of $$PYTHON_EXE
layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "make layout: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	$(LAYOUT_PYTHON) layout/meeva_layout.py --out build/gds

# Redraw the picture of the blocks in doc/
layout-plot: layout packages
	$(PYTHON) layout/plot_layout.py --gds build/gds --out doc/layout.png

# Run the whole sign-off: the drawn blocks' own configurations side by side, then the core
signoff: layout
	@mkdir -p build/blocks
	@for block in $(BLOCKS); do \
		( signoff run signoff/$$block.toml > build/blocks/$$block.log 2>&1; echo $$? > build/blocks/$$block.status ) & \
	done; \
	echo "make signoff: the blocks' configurations, side by side"; \
	wait; \
	status=0; \
	for block in $(BLOCKS); do \
		echo "make signoff: signoff/$$block.toml"; \
		cat build/blocks/$$block.log; \
		test "$$(cat build/blocks/$$block.status)" = 0 || status=1; \
	done; \
	echo "make signoff: $(CONFIG)"; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# Print what is still open
pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# Run the tests, then the sign-off, then print the open items
check: test
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# Size the rectifier and the L-section (outside CI)
design: packages
	$(PYTHON) design/sweep.py --jobs $(JOBS)

# Size the network for higher transformations and run the -10 dBm attempts (outside CI)
sensitivity: packages
	$(PYTHON) design/sensitivity.py --jobs $(JOBS)

# Run each block's shortest bench at the crossings of the ranges (outside CI)
crossings:
	$(PYTHON) design/crossings.py --jobs $(JOBS)

# Copy the locked limits from ../shared
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build design/build
