# SAPTX lane

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps build spirals channels unit signoff test lane model plots pending clean

all: build

# Python packages, installed once per change of requirements.txt
deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt
	@mkdir -p build && touch $@

# generated models
build: spirals channels

spirals: deps
	$(PYTHON) -m saptx.spiral build/spice/spirals.sp

channels: deps
	$(PYTHON) -m saptx.channel --check lane/

# unit tests
unit: build
	$(PYTHON) -m pytest -q tests

# whole sign-off on each configuration
signoff: build layout-extract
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
# A missed row is printed, not raised: signoff sim exits non-zero for it. Only a
# run that gave no figure fails here.
lane: build
	@signoff sim signoff/saptx.toml lane --corner typ --out build/lane-typ > build/lane-typ.log 2>&1; \
	cat build/lane-typ.log; \
	if grep -q "not measured" build/lane-typ.log || ! grep -q "^row " build/lane-typ.log; then \
	  echo "lane: the run gave no figures; see build/lane-typ"; exit 1; fi; \
	echo "== rows missed at typ"; grep "missed" build/lane-typ.log || echo "none"

# typical model bench, both channels, for the bathtub plot
model: build
	@signoff sim signoff/saptx.toml model --corner typ --out build/model-typ > build/model-typ.log 2>&1; \
	cat build/model-typ.log; \
	if ! grep -q "^row " build/model-typ.log; then echo "model: the run gave no figures; see build/model-typ"; exit 1; fi

plots: build
	$(PYTHON) -m saptx.channel --plot doc/channel_loss.png
	$(PYTHON) -m saptx.plots doc/
	$(PYTHON) -m saptx.plots doc/ --bathtub

# predriver layout, its own extraction and its picture
# The scripts need the klayout module, which $(PYTHON_EXE) has.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-extract layout-png

layout:
	$(LAYOUT_PYTHON) layout/predriver.py

layout-extract: layout
	$(LAYOUT_PYTHON) layout/extract.py

layout-png: layout
	$(LAYOUT_PYTHON) layout/predriver.py --png doc/predriver_layout.png

clean:
	rm -rf build spec
