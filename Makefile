# ============================================================================
# Makefile  builds every cell and runs the tests and sign-off
# ============================================================================

PYTHON  ?= python3
BUILD   ?= build
SIGNOFF ?= signoff

export PYTHONPATH := $(CURDIR)

SOURCES := $(shell find gavbias -name '*.py' -o -name '*.toml')
CELLS   := npn_array_driver npn_array_detector npn_array_reference guard_ring_driver \
           guard_ring_detector guard_ring_reference mos_mirror_pmos_k4 mos_mirror_nmos_k1 \
           mos_mirror_pmos_k1 mos_mirror_pmos_follower_pair mos_mirror_pmos_follower_output \
           mos_mirror_nmos_clamp mos_mirror_nmos_reference_pair cmim_array_cin cmim_array_cout \
           cmim_array_cb cmim_array_cdet cmim_array_cs rppd_array_load rppd_array_detector \
           rppd_array_feed rppd_array_termination mos_mirror_pmos_reference_core \
           mos_mirror_pmos_reference_twin mos_mirror_pmos_reference_tail \
           mos_mirror_pmos_reference_feed mos_mirror_pmos_reference_unit \
           mos_mirror_pmos_reference_floor mos_mirror_pmos_reference_correction \
           mos_mirror_pmos_reference_kick mos_mirror_pmos_reference_shield \
           mos_mirror_nmos_reference_input mos_mirror_nmos_reference_tail \
           mos_mirror_nmos_reference_output mos_mirror_nmos_reference_sink_input \
           mos_mirror_nmos_reference_sink_output mos_mirror_nmos_reference_weak \
           rppd_array_reference_core rppd_array_reference_flat \
           rppd_array_follower_divider rppd_array_follower_zero rppd_array_follower_floor \
           cmim_array_follower_divider cmim_array_follower_gate cmim_array_follower_miller \
           mos_mirror_pmos_follower_input mos_mirror_nmos_follower_load \
           mos_mirror_nmos_follower_copy mos_mirror_pmos_follower_k1 \
           mos_mirror_nmos_follower_cascode mos_mirror_pmos_follower_drive \
           mos_mirror_nmos_follower_replica mos_mirror_pmos_follower_boost_in \
           mos_mirror_pmos_follower_boost mos_mirror_pmos_follower_limit_ref \
           mos_mirror_pmos_follower_limit mos_mirror_pmos_detector_load \
           mos_mirror_pmos_detector_output mos_mirror_pmos_detector_cascode_load \
           mos_mirror_pmos_detector_cascode_output mos_mirror_pmos_detector_bias \
           mos_mirror_nmos_detector_bias mos_mirror_nmos_detector_pair \
           mos_mirror_nmos_detector_cascode_input mos_mirror_nmos_detector_cascode_output \
           mos_mirror_nmos_detector_cascode_bias mos_mirror_pmos_detector_copy
BLOCKS  := gavbias_reference gavbias_follower gavbias_detector
SIZES   := $(BUILD)/sizing/gavbias_core.sizes.toml

# cells that hold others are drawn after them
guard_ring_driver_HOLDS    := npn_array_driver
guard_ring_detector_HOLDS  := npn_array_detector
guard_ring_reference_HOLDS := npn_array_reference

.PHONY: all deps sizing blocks test pytest typecheck signoff views clean $(CELLS) $(BLOCKS)

all: deps $(CELLS) sizing $(BLOCKS)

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
views: $(CELLS) $(BLOCKS)
	for cell in $(CELLS); do cp $(BUILD)/$$cell/$$cell.spice $(BUILD)/$$cell/$$cell.lef views/; done
	for cell in $(BLOCKS); do cp $(BUILD)/$$cell/$$cell.spice views/; done

# ----------------------------------------------------------------------------
# Hand sizing, read by the core generator
# ----------------------------------------------------------------------------

sizing: deps $(SIZES)
	cat $(BUILD)/sizing/gavbias_core.sizing.txt

$(SIZES): $(SOURCES) signoff/gavbias_core.limits.toml $(wildcard views/*.lef)
	$(PYTHON) -m gavbias.sizing --limits signoff/gavbias_core.limits.toml --views views --out $(BUILD)/sizing > /dev/null

# ----------------------------------------------------------------------------
# Cells of the core, SPICE only until the core's layout, from the sizes
# ----------------------------------------------------------------------------

define BLOCK_RULE
$(1): $(BUILD)/$(1)/$(1).spice

$(BUILD)/$(1)/$(1).spice: $(SOURCES) $(SIZES)
	$(PYTHON) -m gavbias block --sizes $(SIZES) --out $(BUILD) $(1)
endef

$(foreach block,$(BLOCKS),$(eval $(call BLOCK_RULE,$(block))))

# each bench of the cells at five corners and 30 seeds, tabulated in doc/blocks_tables.rst
blocks: $(BLOCKS)
	$(PYTHON) -m gavbias.blocks --sizes $(SIZES) --out $(BUILD)/blocks --doc doc/blocks_tables.rst

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all pytest typecheck signoff

pytest:
	$(PYTHON) -m pytest -q

typecheck:
	$(PYTHON) -m mypy --strict gavbias

signoff: $(CELLS) $(BLOCKS)
	$(SIGNOFF) run signoff/primitives.toml

clean:
	rm -rf $(BUILD)
