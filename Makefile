# ============================================================================
# Makefile  builds every cell and runs the tests and sign-off
# ============================================================================

PYTHON  ?= python3
BUILD   ?= build
SIGNOFF ?= signoff

export PYTHONPATH := $(CURDIR)

SOURCES := $(shell find gavbias -name '*.py' -o -name '*.toml')
CELLS   := npn_array_driver npn_array_detector npn_array_reference \
           guard_ring_driver guard_ring_detector guard_ring_reference \
           mos_mirror_pmos_k4 mos_mirror_nmos_k1 mos_mirror_pmos_k1 \
           mos_mirror_pmos_follower_pair mos_mirror_pmos_follower_output \
           mos_mirror_nmos_clamp mos_mirror_nmos_reference_pair \
           cmim_array_cin cmim_array_cout cmim_array_cb cmim_array_cdet cmim_array_cs \
           rppd_array_load rppd_array_detector rppd_array_feed rppd_array_termination

# cells that hold others are drawn after them
guard_ring_driver_HOLDS    := npn_array_driver
guard_ring_detector_HOLDS  := npn_array_detector
guard_ring_reference_HOLDS := npn_array_reference

.PHONY: all deps sizing test pytest typecheck signoff views clean $(CELLS)

all: deps $(CELLS) sizing

# ----------------------------------------------------------------------------
# Packages the generator and its tests import
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

# ----------------------------------------------------------------------------
# Cells, each in its own folder
# ----------------------------------------------------------------------------

define CELL_RULE
$(1): $(BUILD)/$(1)/$(1).gds

$(BUILD)/$(1)/$(1).gds $(BUILD)/$(1)/$(1).spice $(BUILD)/$(1)/$(1).lef &: $(SOURCES) $(foreach held,$($(1)_HOLDS),$(BUILD)/$(held)/$(held).gds)
	$(PYTHON) -m gavbias build --out $(BUILD) $(1)
endef

$(foreach cell,$(CELLS),$(eval $(call CELL_RULE,$(cell))))

# committed SPICE and LEF views, refreshed from the build
views: $(CELLS)
	for cell in $(CELLS); do cp $(BUILD)/$$cell/$$cell.spice $(BUILD)/$$cell/$$cell.lef views/; done

# ----------------------------------------------------------------------------
# Hand sizing, read by the core generator
# ----------------------------------------------------------------------------

sizing: deps
	$(PYTHON) -m gavbias.sizing --limits signoff/gavbias_core.limits.toml --views views --out $(BUILD)/sizing

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all pytest typecheck signoff

pytest:
	$(PYTHON) -m pytest -q

typecheck:
	$(PYTHON) -m mypy --strict gavbias

signoff: $(CELLS)
	$(SIGNOFF) run signoff/primitives.toml

clean:
	rm -rf $(BUILD)
