SIGNOFF_RUNS ?= build/signoff
SIGNOFF_RUN_NAME ?= the signoff run in $(SIGNOFF_RUNS)
# reason for rows that an older run has no figure for, empty so that the CI run must hold every row
SIGNOFF_RUN_ABSENT ?=
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# run folders of the curves and the power table, by default those of the signoff run in SIGNOFF_RUNS
RUN_SPEC := $(SIGNOFF_RUNS)/gavel_strobe/spec
BW_RUNS ?= $(RUN_SPEC)/bw/tt $(RUN_SPEC)/bw/ss
NOISE_RUN ?= $(RUN_SPEC)/noise/tt_temp_125
DROOP_RUNS ?= $(SIGNOFF_RUNS)/sc_array/spec/array_hold/tt_temp_125 $(SIGNOFF_RUNS)/sc_array/spec/array_hold/ff_temp_125
STEP_RUNS ?= $(foreach corner,tt ss ff ss_cold fs_cold,$(RUN_SPEC)/dltune/$(corner))
POWER_RUN ?= $(RUN_SPEC)/func/tt
INL_TT ?= $(RUN_SPEC)/inl/tt

DATASHEET_PLOTS := doc/datasheet_blocks.png doc/datasheet_timing.png doc/datasheet_transfer.png \
	doc/datasheet_bandwidth.png doc/datasheet_noise.png doc/datasheet_droop.png doc/datasheet_step.png

.PHONY: datasheet datasheet-aperture

datasheet: setup $(DATASHEET_PLOTS) doc/characteristics.rst doc/plots/power.rst doc/plots/area.rst \
	doc/plots/aperture.rst

# The benches write their curve data into their own run folders, and nothing here runs them.
$(SIGNOFF_RUNS)/%.txt:
	@echo "$@ is missing: run make check, or point SIGNOFF_RUNS at a whole signoff run" >&2; exit 1

# plots
doc/datasheet_blocks.png: doc/plots/plot_blocks.py
	$(PYTHON) $< $@

doc/datasheet_timing.png: doc/plots/plot_timing.py
	$(PYTHON) $< $@

doc/datasheet_transfer.png: doc/plots/plot_transfer.py doc/plots/sheet_data.py $(INL_TT)/inl_points.txt
	$(PYTHON) $< $(INL_TT) $@

doc/datasheet_bandwidth.png: doc/plots/plot_bandwidth.py doc/plots/sheet_data.py $(addsuffix /bw_response.txt,$(BW_RUNS))
	$(PYTHON) $< $(BW_RUNS) $@

doc/datasheet_noise.png: doc/plots/plot_noise.py doc/plots/sheet_data.py $(NOISE_RUN)/noise_track.txt $(NOISE_RUN)/noise_hold.txt
	$(PYTHON) $< $(NOISE_RUN) $@

doc/datasheet_droop.png: doc/plots/plot_droop.py doc/plots/sheet_data.py $(addsuffix /array_hold_curve.txt,$(DROOP_RUNS))
	$(PYTHON) $< $(DROOP_RUNS) $@

doc/datasheet_step.png: doc/plots/plot_step.py doc/plots/sheet_data.py tables/delay_table.csv \
		$(addsuffix /dltune_tries.txt,$(STEP_RUNS))
	$(PYTHON) $< --table tables/delay_table.csv $(STEP_RUNS) $@

# tables
# The characteristics come from a whole signoff run of both configurations, which make check leaves
# in build/signoff. SIGNOFF_RUNS and SIGNOFF_RUN_NAME point at another run.
doc/characteristics.rst: doc/characteristics.py signoff/pending $(SIGNOFF_RUNS)/gavel_strobe/spec/values.csv \
		$(SIGNOFF_RUNS)/sc_array/spec/values.csv
	$(PYTHON) doc/characteristics.py --out $@ --run "$(SIGNOFF_RUN_NAME)" --pending signoff/pending \
		--absent "$(SIGNOFF_RUN_ABSENT)" \
		--pair signoff/gavel_strobe.toml $(SIGNOFF_RUNS)/gavel_strobe/spec/values.csv \
		--pair signoff/sc_array.toml $(SIGNOFF_RUNS)/sc_array/spec/values.csv

doc/plots/power.rst: doc/plots/table_power.py doc/plots/sheet_data.py $(POWER_RUN)/sheet_power.txt
	$(PYTHON) $< $(POWER_RUN) "func in $(SIGNOFF_RUN_NAME)" $@

doc/plots/area.rst: doc/plots/table_area.py build/layout/sc_array.gds rtl/wctl.sv $(wildcard circuits/*.spice)
	$(PYTHON) $< --gds build/layout/sc_array.gds --liberty $(LIBERTY) --rtl rtl/wctl.sv --circuits circuits --out $@

# The model bench leaves its fits in its run folders, one a corner.
APERTURE_RUNS ?= $(SIGNOFF_RUNS)/gavel_strobe/spec/model/{corner}

doc/plots/aperture.rst: doc/plots/table_aperture.py doc/plots/sheet_data.py signoff/gavel_strobe.limits.toml
	$(PYTHON) doc/plots/table_aperture.py signoff/gavel_strobe.limits.toml "$(APERTURE_RUNS)" $@

datasheet-aperture:
	$(PYTHON) doc/plots/table_aperture.py signoff/gavel_strobe.limits.toml "$(APERTURE_RUNS)" doc/plots/aperture.rst
