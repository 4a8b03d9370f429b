# meeva build and sign-off

PYTHON ?= python3
CONFIG := signoff/meeva.toml
JOBS ?= 8

.PHONY: all packages harvest test signoff check design sensitivity crossings lock pending clean

all: check

# Install the Python packages that the tests, the post-processing and the design scripts import
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check 'pytest>=8' numpy matplotlib

# Run the harvester at 0 dBm, tt, 1.0 V battery
harvest: packages
	signoff sim $(CONFIG) harvest --corner tt --at pav_dbm=0 --at vdd=1.0

# Run the project's own tests
test: packages
	$(PYTHON) -m pytest -v tests

# Run the whole sign-off
signoff:
	signoff run $(CONFIG)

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
