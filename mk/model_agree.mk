.PHONY: model-agree-prbs15

# The model against the transistor lane on PRBS-15 at CORNER, single wires unless WSCALE names
# another load, outside the sign-off run. The lane bench runs with a PRBS-15 far end over
# AGREE_BITS compared bits after its 2 ns of settling, so its own PRBS-7 rows do not apply, and
# lane_agreement.sh compares and measures the run again on the pattern it was sent.
AGREE_BITS ?= 256
agree_wscale = $(or $(WSCALE),1.0)
agree_out = build/sim/model-agree-prbs15_$(CORNER)$(if $(WSCALE),_wscale_$(WSCALE))

model-agree-prbs15: all
	@case "$(AGREE_BITS)" in ''|*[!0-9]*) echo "model-agree-prbs15: AGREE_BITS must be a whole number" >&2; exit 2 ;; esac
	LANE_PATTERN=prbs15 LANE_BITS=$$(( $(AGREE_BITS) + 32 )) \
	LANE_STOP=$$(awk 'BEGIN { printf "%.4ge-9", 2 + $(AGREE_BITS) * 0.0625 + 0.05 }') \
	    signoff sim signoff/edesel.toml lane -j 1 --corner $(CORNER) --at wscale=$(agree_wscale) --out $(agree_out) \
	    || echo "model-agree-prbs15: the lane bench's verdict above holds PRBS-7 rows and is not used here"
	@set -- $(agree_out)/spec/lane/*/; [ $$# -eq 1 ] && [ -d "$$1" ] \
	    || { echo "model-agree-prbs15: no single run folder under $(agree_out)/spec/lane" >&2; exit 1; }; \
	status=0; bash model/lane_agreement.sh "$$1" prbs15 > "$$1/agreement_prbs15.txt" || status=$$?; \
	cat "$$1/agreement_prbs15.txt"; exit $$status
