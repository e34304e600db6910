WCTL_BUILD := build/wctl
STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: wctl-bench wctl-reset wctl-flow

wctl-bench:
	@mkdir -p $(WCTL_BUILD)
	@iverilog -g2012 -o $(WCTL_BUILD)/bench.vvp tb/wctl_bench.sv rtl/wctl.sv
	@set -o pipefail; vvp -n $(WCTL_BUILD)/bench.vvp | tee $(WCTL_BUILD)/bench.log
	@grep -q '^failures = [0-9][0-9]*$$' $(WCTL_BUILD)/bench.log || { echo "error: the bench ended without its summary"; exit 1; }

# The kit's cell models are compiled without their timing checks. Icarus cannot read
# some of their specify paths and says so, so its messages go to the log.
wctl-reset: build/rtl/wctl_mapped.v
	@mkdir -p $(WCTL_BUILD)
	@iverilog -g2012 -o $(WCTL_BUILD)/reset_rtl.vvp tb/wctl_reset.sv rtl/wctl.sv
	@iverilog -g2012 -o $(WCTL_BUILD)/reset_gate.vvp tb/wctl_reset.sv build/rtl/wctl_mapped.v \
		$(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> $(WCTL_BUILD)/reset_gate_compile.log \
		|| { cat $(WCTL_BUILD)/reset_gate_compile.log; exit 1; }
	@set -o pipefail; total=0; for part in rtl gate; do \
		vvp -n $(WCTL_BUILD)/reset_$$part.vvp > $(WCTL_BUILD)/reset_$$part.log || exit 1; \
		grep -v '^unknown_outputs = ' $(WCTL_BUILD)/reset_$$part.log | sed "s/^/$$part: /"; \
		count=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(WCTL_BUILD)/reset_$$part.log); \
		[ -n "$$count" ] || { echo "error: the $$part reset test ended without its summary"; exit 1; }; \
		echo "$${part}_unknown_outputs = $$count"; \
		total=$$((total + count)); \
	done; echo "unknown_outputs = $$total"

wctl-flow: build/rtl/wctl_mapped.v
	@$(PYTHON) flow/wctl_flow.py
