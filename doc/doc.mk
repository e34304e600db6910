SIGNOFF_RUNS ?= build/signoff
SIGNOFF_RUN_NAME ?= the signoff run in $(SIGNOFF_RUNS)
# reason for rows that an older run has no figure for, empty so that the CI run must hold every row
SIGNOFF_RUN_ABSENT ?=
SHEET_RUN := build/signoff/ds
SHEET_SIM := signoff sim signoff/gavel_strobe.toml
SHEET_CIRCUITS := $(wildcard circuits/*.spice) benches/centre_level.sp benches/vctrl_search.sp
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

SHEET_BW_TT := $(SHEET_RUN)_sheet_bw_tt/spec/sheet_bw/tt
SHEET_BW_SS := $(SHEET_RUN)_sheet_bw_ss/spec/sheet_bw/ss
SHEET_NOISE := $(SHEET_RUN)_sheet_noise_tt/spec/sheet_noise/tt_temp_125.0
SHEET_DROOP_TT := $(SHEET_RUN)_sheet_droop_tt/spec/sheet_droop/tt_temp_125.0
SHEET_DROOP_FF := $(SHEET_RUN)_sheet_droop_ff/spec/sheet_droop/ff_temp_125.0
SHEET_STEP_TT := $(SHEET_RUN)_sheet_step_tt/spec/sheet_step/tt
SHEET_STEP_SS := $(SHEET_RUN)_sheet_step_ss/spec/sheet_step/ss
SHEET_STEP_FF := $(SHEET_RUN)_sheet_step_ff/spec/sheet_step/ff
SHEET_POWER := $(SHEET_RUN)_sheet_power_tt/spec/sheet_power/tt
INL_TT := $(SIGNOFF_RUNS)/gavel_strobe/spec/inl/tt

DATASHEET_PLOTS := doc/datasheet_blocks.png doc/datasheet_timing.png doc/datasheet_transfer.png \
	doc/datasheet_bandwidth.png doc/datasheet_noise.png doc/datasheet_droop.png doc/datasheet_step.png

.PHONY: datasheet datasheet-aperture

datasheet: setup $(DATASHEET_PLOTS) doc/characteristics.rst doc/plots/power.rst doc/plots/area.rst \
	doc/plots/aperture.rst

# runs for the curves and the power table
$(SHEET_BW_TT)/sheet_bw.txt: benches/sheet_bw.sp $(SHEET_CIRCUITS)
	rm -rf $(SHEET_RUN)_sheet_bw_tt
	$(SHEET_SIM) sheet_bw --corner tt --out $(SHEET_RUN)_sheet_bw_tt || { rm -f $@; exit 1; }

$(SHEET_BW_SS)/sheet_bw.txt: benches/sheet_bw.sp $(SHEET_CIRCUITS)
	rm -rf $(SHEET_RUN)_sheet_bw_ss
	$(SHEET_SIM) sheet_bw --corner ss --out $(SHEET_RUN)_sheet_bw_ss || { rm -f $@; exit 1; }

$(SHEET_NOISE)/sheet_noise_hold.txt: benches/sheet_noise.sp $(SHEET_CIRCUITS)
	rm -rf $(SHEET_RUN)_sheet_noise_tt
	$(SHEET_SIM) sheet_noise --corner tt --at temp=125 --out $(SHEET_RUN)_sheet_noise_tt || { rm -f $@; exit 1; }

$(SHEET_DROOP_TT)/sheet_droop.txt: build/layout/sc_array.gds benches/sheet_droop.sp $(SHEET_CIRCUITS)
	rm -rf $(SHEET_RUN)_sheet_droop_tt
	$(SHEET_SIM) sheet_droop --corner tt --at temp=125 --out $(SHEET_RUN)_sheet_droop_tt || { rm -f $@; exit 1; }

$(SHEET_DROOP_FF)/sheet_droop.txt: build/layout/sc_array.gds benches/sheet_droop.sp $(SHEET_CIRCUITS)
	rm -rf $(SHEET_RUN)_sheet_droop_ff
	$(SHEET_SIM) sheet_droop --corner ff --at temp=125 --out $(SHEET_RUN)_sheet_droop_ff || { rm -f $@; exit 1; }

$(SHEET_STEP_TT)/sheet_step.txt: build/layout/sc_array.gds benches/sheet_step.sp $(SHEET_CIRCUITS)
	rm -rf $(SHEET_RUN)_sheet_step_tt
	$(SHEET_SIM) sheet_step --corner tt --out $(SHEET_RUN)_sheet_step_tt || { rm -f $@; exit 1; }

$(SHEET_STEP_SS)/sheet_step.txt: build/layout/sc_array.gds benches/sheet_step.sp $(SHEET_CIRCUITS)
	rm -rf $(SHEET_RUN)_sheet_step_ss
	$(SHEET_SIM) sheet_step --corner ss --out $(SHEET_RUN)_sheet_step_ss || { rm -f $@; exit 1; }

$(SHEET_STEP_FF)/sheet_step.txt: build/layout/sc_array.gds benches/sheet_step.sp $(SHEET_CIRCUITS)
	rm -rf $(SHEET_RUN)_sheet_step_ff
	$(SHEET_SIM) sheet_step --corner ff --out $(SHEET_RUN)_sheet_step_ff || { rm -f $@; exit 1; }

$(SHEET_POWER)/sheet_power.txt: build/layout/sc_array.gds build/rtl/wctl.spice benches/sheet_power.sp $(SHEET_CIRCUITS)
	rm -rf $(SHEET_RUN)_sheet_power_tt
	$(SHEET_SIM) sheet_power --corner tt --out $(SHEET_RUN)_sheet_power_tt || { rm -f $@; exit 1; }

# plots
doc/datasheet_blocks.png: doc/plots/plot_blocks.py
	$(PYTHON) $< $@

doc/datasheet_timing.png: doc/plots/plot_timing.py
	$(PYTHON) $< $@

doc/datasheet_transfer.png: doc/plots/plot_transfer.py doc/plots/sheet_data.py $(INL_TT)/inl_points.txt
	$(PYTHON) $< $(INL_TT) $@

doc/datasheet_bandwidth.png: doc/plots/plot_bandwidth.py doc/plots/sheet_data.py $(SHEET_BW_TT)/sheet_bw.txt $(SHEET_BW_SS)/sheet_bw.txt
	$(PYTHON) $< $(SHEET_BW_TT) $(SHEET_BW_SS) $@

doc/datasheet_noise.png: doc/plots/plot_noise.py doc/plots/sheet_data.py $(SHEET_NOISE)/sheet_noise_hold.txt
	$(PYTHON) $< $(SHEET_NOISE) $@

doc/datasheet_droop.png: doc/plots/plot_droop.py doc/plots/sheet_data.py $(SHEET_DROOP_TT)/sheet_droop.txt $(SHEET_DROOP_FF)/sheet_droop.txt
	$(PYTHON) $< $(SHEET_DROOP_TT) $(SHEET_DROOP_FF) $@

doc/datasheet_step.png: doc/plots/plot_step.py doc/plots/sheet_data.py $(SHEET_STEP_TT)/sheet_step.txt $(SHEET_STEP_SS)/sheet_step.txt \
		$(SHEET_STEP_FF)/sheet_step.txt
	$(PYTHON) $< $(SHEET_STEP_TT) $(SHEET_STEP_SS) $(SHEET_STEP_FF) $@

# tables
# The characteristics come from a whole signoff run of both configurations, which make check leaves
# in build/signoff. SIGNOFF_RUNS and SIGNOFF_RUN_NAME point at another run.
doc/characteristics.rst: doc/characteristics.py signoff/pending $(SIGNOFF_RUNS)/gavel_strobe/spec/values.csv \
		$(SIGNOFF_RUNS)/sc_array/spec/values.csv
	$(PYTHON) doc/characteristics.py --out $@ --run "$(SIGNOFF_RUN_NAME)" --pending signoff/pending \
		--absent "$(SIGNOFF_RUN_ABSENT)" \
		--pair signoff/gavel_strobe.toml $(SIGNOFF_RUNS)/gavel_strobe/spec/values.csv \
		--pair signoff/sc_array.toml $(SIGNOFF_RUNS)/sc_array/spec/values.csv

doc/plots/power.rst: doc/plots/table_power.py doc/plots/sheet_data.py $(SHEET_POWER)/sheet_power.txt
	$(PYTHON) $< $(SHEET_POWER) "sheet_power in $(SHEET_RUN)_sheet_power_tt" $@

doc/plots/area.rst: doc/plots/table_area.py build/layout/sc_array.gds rtl/wctl.sv $(wildcard circuits/*.spice)
	$(PYTHON) $< --gds build/layout/sc_array.gds --liberty $(LIBERTY) --rtl rtl/wctl.sv --circuits circuits --out $@

# The model bench leaves its fits in its run folders, one a corner.
APERTURE_RUNS ?= $(SIGNOFF_RUNS)/gavel_strobe/spec/model/{corner}

doc/plots/aperture.rst: doc/plots/table_aperture.py doc/plots/sheet_data.py signoff/gavel_strobe.limits.toml
	$(PYTHON) doc/plots/table_aperture.py signoff/gavel_strobe.limits.toml "$(APERTURE_RUNS)" $@

datasheet-aperture:
	$(PYTHON) doc/plots/table_aperture.py signoff/gavel_strobe.limits.toml "$(APERTURE_RUNS)" doc/plots/aperture.rst
