# akaspike build and runs

HOST_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/akaspike.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC := build/logic/select_ctrl.sp

.PHONY: all setup logic typ corners test layout model datasheet clean

all: logic

# Python packages that the measurements import, in a private environment
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# select_ctrl into sg13g2 standard cells, then into SPICE for the whole-circuit benches
logic: $(LOGIC)

$(LOGIC): rtl/select_ctrl.sv scripts/synth_select_ctrl.ys scripts/logic_spice.py $(VENV)/.done
	@test -f "$(STDCELL_LIB)" || { echo "standard-cell Liberty not found: $(STDCELL_LIB)"; exit 1; }
	mkdir -p build/logic
	cp "$(STDCELL_LIB)" build/logic/stdcell.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_select_ctrl.ys
	$(PYTHON) scripts/logic_spice.py build/logic/select_ctrl.json select_ctrl $@

# whole circuit at typical
typ: setup logic
	signoff sim $(CONFIG) whole_typ --corner tt

# every bench at every corner, with the mismatch rows
corners: setup logic
	signoff run $(CONFIG)

test: setup
	$(PYTHON) -m pytest -q tests

layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending"
	@exit 1

clean:
	rm -rf build
