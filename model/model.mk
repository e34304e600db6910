.PHONY: pulse model

PULSE_RUN := build/signoff/model_pulse_tt
MODEL_RUN ?= $(PULSE_RUN)/spec/model/tt

# The plot is drawn even when a row is missed, and make still returns the verdict.
pulse: setup all
	signoff sim signoff/gavel_strobe.toml model --corner tt --out $(PULSE_RUN); status=$$?; \
	$(PYTHON) model/plot_pulse.py $(PULSE_RUN)/spec/model/tt doc/model_pulse_tt.png && exit $$status

model:
	$(PYTHON) model/long_run.py $(MODEL_RUN)
