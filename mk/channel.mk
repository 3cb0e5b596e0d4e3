.PHONY: channel-plot channel-far-end

channel-plot:
	$(PYTHON) benches/channel/plot_loss.py

channel-far-end: build/bin/prbs_pwl
	build/bin/prbs_pwl --idle 32 --bits 127 --output benches/far_end_prbs7.sp
	build/bin/prbs_pwl --pulse --idle 32 --bits 32 --output benches/far_end_pulse.sp
