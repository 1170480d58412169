PYTHON ?= python3
CONFIG ?= signoff/katydid_buck.toml
BENCH ?= regulation
CORNER ?= tt

.PHONY: setup sim signoff test pytest crossings pending

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# one bench at one corner while designing
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# sign-off of the converter
signoff: setup
	signoff run $(CONFIG)

pytest: setup
	$(PYTHON) -m pytest -q tests

# what is still open, then every configuration, so that the verdict is the last line
test: pytest
	$(MAKE) --no-print-directory pending
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# block benches at the crossings of the specification's ranges, outside CI
crossings: setup
	signoff run benches/crossings.toml
