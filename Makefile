# meeva build and sign-off

PYTHON ?= python3
CONFIG := signoff/meeva.toml
JOBS ?= 8

.PHONY: all harvest test signoff check design lock pending clean

all: check

# Run the harvester at 0 dBm, tt, 1.0 V battery
harvest:
	signoff sim $(CONFIG) harvest --corner tt --at pav_dbm=0 --at vdd=1.0

# Run the project's own tests
test:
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
design:
	$(PYTHON) design/sweep.py --jobs $(JOBS)

# Copy the locked limits from ../shared
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build design/build
