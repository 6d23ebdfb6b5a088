# SAPTX lane

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build spirals channels unit signoff test lane lane-short plots pending clean

all: build

# generated models
build: spirals channels

spirals:
	$(PYTHON) -m saptx.spiral build/spice/spirals.sp

channels:
	$(PYTHON) -m saptx.channel lane/
	git diff --exit-code -- lane/channel_long.sp lane/channel_short.sp

# unit tests
unit: build
	$(PYTHON) -m pytest -q tests

# whole sign-off on each configuration
signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# typical lane over the long channel
lane: build
	signoff sim signoff/saptx.toml lane --corner typ

plots: build
	$(PYTHON) -m saptx.channel --plot doc/channel_loss.png
	$(PYTHON) -m saptx.plots doc/

clean:
	rm -rf build spec
