.PHONY: lane-seed

# the lane bench on another mismatch seed at CORNER, with both wire loads or the one WSCALE names;
# not part of the sign-off run, whose lane carries seed 1
lane_seed_out = build/sim/lane_seed$(SEED)_$(CORNER)

lane-seed: all
	@case "$(SEED)" in ''|*[!0-9]*) echo "lane-seed: give the mismatch seed as SEED=n" >&2; exit 2 ;; esac
	LANE_SEED=$(SEED) $(SIM) lane --out $(lane_seed_out)
	@for log in $(lane_seed_out)/spec/lane/*/command.log; do \
	    echo "$$log"; \
	    grep -E '^(mismatch_seed|errors|bits_compared|edge_errors|ctle_eye_height_mv|ctle_eye_width_ui|sampling_margin_ps|residual_mv(_[de][01])?|boost_code|data_code|edge_code|trim_(d0|d1|e0|e1)|cos_code|energy_pj_per_bit) = ' "$$log" \
	        || { echo "lane-seed: no figures in $$log" >&2; exit 1; }; \
	done
