PYTHON ?= python3
CONFIG ?= signoff/katydid_buck.toml
BENCH ?= regulation
CORNER ?= tt

.PHONY: setup sim signoff test pytest crossings pending robustness startup-cases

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

# converter start-up cases too long for CI, outside CI
startup-cases: setup
	signoff run benches/startup_cases.toml

# every converter deck again with another first step, outside CI; BASE and
# START_BASE may name the values.csv of a sign-off run and of startup-cases of the
# same commit, which are then not repeated
FIRST_STEP := $(shell sed -n 's/^first_step = "\(.*\)"/\1/p' $(CONFIG))
STARTUP_CONFIG = benches/startup_cases.toml
CHANGED_STEP ?= 15n
BASE ?= build/robustness/base/spec/values.csv
START_BASE ?= build/robustness/startup_base/spec/values.csv
robustness: setup
	test -n "$(FIRST_STEP)"
	test -f $(BASE) || signoff run $(CONFIG) --only spec --out build/robustness/base
	test -f $(START_BASE) || signoff run $(STARTUP_CONFIG) --out build/robustness/startup_base
	-signoff run $(CONFIG) --only spec -D first_step=$(CHANGED_STEP) --out build/robustness/changed
	-signoff run $(STARTUP_CONFIG) -D first_step=$(CHANGED_STEP) --out build/robustness/startup_changed
	$(PYTHON) -m katydid.robustness \
	  $(CONFIG) $(BASE) build/robustness/changed/spec/values.csv \
	  $(STARTUP_CONFIG) $(START_BASE) build/robustness/startup_changed/spec/values.csv \
	  --base-step $(FIRST_STEP) --changed-step $(CHANGED_STEP) --commit $$(git rev-parse --short HEAD) > build/robustness/robustness.md
	mv build/robustness/robustness.md doc/robustness.md
