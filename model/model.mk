.PHONY: pulse model

CORNER ?= tt
PULSE_RUN = build/signoff/model_pulse_$(CORNER)
PARAMETERS = model/parameters/$(CORNER).json

# The parameters and the plot are written even when the row is missed, and make still
# returns the verdict.
pulse: setup all
	signoff sim signoff/gavel_strobe.toml model --corner $(CORNER) --out $(PULSE_RUN); status=$$?; \
	$(PYTHON) model/publish.py $(PULSE_RUN)/spec/model/$(CORNER) "make pulse CORNER=$(CORNER)" $(PARAMETERS) && \
	$(PYTHON) model/plot_pulse.py $(PULSE_RUN)/spec/model/$(CORNER) $(PULSE_RUN)/model_pulse_$(CORNER).png && \
	if [ "$(CORNER)" = tt ]; then cp $(PULSE_RUN)/model_pulse_tt.png doc/model_pulse_tt.png; fi && exit $$status

model:
	$(PYTHON) model/long_run.py $(PARAMETERS)
