.PHONY: model-agree-prbs15

# The model against the transistor lane on PRBS-15 at CORNER, single wires unless WSCALE names
# another load, outside the sign-off run. The lane bench sends PRBS-15 and compares the lane and the
# model on it over AGREE_BITS bits after its 2 ns of settling, with its last segment in the window's
# last 5.5 ns.
AGREE_BITS ?= 256
agree_wscale = $(or $(WSCALE),1.0)
agree_out = build/sim/model-agree-prbs15_$(CORNER)$(if $(WSCALE),_wscale_$(WSCALE))

# The lane bench prints no figures of the multiphase loop or the package channel yet, so signoff
# sim exits 1 on those rows. Its status is not used: the rows it printed are kept in the log beside
# the run folder, and the target fails only when a figure of the comparison is missing.
agree_figures = errors bits_compared edge_errors ctle_eye_height_mv sampling_margin_ps model_eye_height_mv \
    model_sampling_margin_ps eye_height_error_pct sampling_margin_error_pct char_cpu_s lane_cpu_s

model-agree-prbs15: all
	@case "$(AGREE_BITS)" in ''|*[!0-9]*) echo "model-agree-prbs15: AGREE_BITS must be a whole number" >&2; exit 2 ;; esac
	@mkdir -p build/sim
	LANE_PATTERN=prbs15 LANE_BITS=$$(( $(AGREE_BITS) + 160 )) \
	LANE_STOP=$$(awk 'BEGIN { printf "%.4ge-9", 2 + $(AGREE_BITS) * 0.0625 + 0.05 }') \
	    signoff sim signoff/edesel.toml lane -j 1 --corner $(CORNER) --at wscale=$(agree_wscale) --out $(agree_out) \
	    > $(agree_out).log 2>&1 || true
	@cat $(agree_out).log
	@set -- $(agree_out)/spec/lane/*/command.log; [ $$# -eq 1 ] && [ -s "$$1" ] \
	    || { echo "model-agree-prbs15: no single lane run under $(agree_out)/spec/lane" >&2; exit 1; }; \
	grep -q '^far_end_prbs_order = 15$$' "$$1" || { echo "model-agree-prbs15: the run did not send PRBS-15" >&2; exit 1; }; \
	for name in $(agree_figures); do \
	    grep -E "^$$name = " "$$1" || { echo "model-agree-prbs15: no $$name in $$1" >&2; exit 1; }; \
	done
