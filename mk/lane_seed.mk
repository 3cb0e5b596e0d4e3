.PHONY: lane-seed

# the lane bench on another mismatch seed at CORNER, with both wire loads or the one WSCALE names;
# not part of the sign-off run, whose lane carries seed 1; signoff sim's status is not used, because
# the lane prints no figures of the multiphase loop or the package channel yet and it exits 1 on
# those rows, so the rows it printed are kept in the log beside the run folder
lane_seed_out = build/sim/lane_seed$(SEED)_$(CORNER)

lane-seed: all
	@case "$(SEED)" in ''|*[!0-9]*) echo "lane-seed: give the mismatch seed as SEED=n" >&2; exit 2 ;; esac
	@mkdir -p build/sim
	LANE_SEED=$(SEED) $(SIM) lane --out $(lane_seed_out) > $(lane_seed_out).log 2>&1 || true
	@cat $(lane_seed_out).log
	@for log in $(lane_seed_out)/spec/lane/*/command.log; do \
	    echo "$$log"; \
	    grep -E '^(mismatch_seed|errors|bits_compared|edge_errors|ctle_eye_height_mv|ctle_eye_width_ui|sampling_margin_ps|residual_mv(_[de][01])?|boost_code|data_code|edge_code|trim_(d0|d1|e0|e1)|cos_code|energy_pj_per_bit) = ' "$$log" \
	        || { echo "lane-seed: no figures in $$log" >&2; exit 1; }; \
	done
