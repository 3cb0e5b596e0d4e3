.PHONY: frontend-ac frontend-linearity frontend-eye frontend-return-loss frontend-eye-table frontend-eye-plot
.PHONY: slicer-resolution slicer-trim slicer-aperture slicer-supply

# design benches of the front end and the slicer, one corner, both wire loads unless WSCALE picks one
frontend_sim = signoff sim $(1) $(2) -j 1 --corner $(CORNER) $(if $(WSCALE),--at wscale=$(WSCALE)) --out build/sim/frontend-$(2)

frontend-ac:
	$(call frontend_sim,benches/ctle/benches.toml,frontend_ac)

frontend-linearity:
	$(call frontend_sim,benches/ctle/benches.toml,frontend_linearity)

frontend-eye:
	$(call frontend_sim,benches/ctle/benches.toml,frontend_eye)

# eye table from the datasheet and the eye runs named in EYE_RUNS, and its plot
frontend-eye-table:
	$(PYTHON) benches/ctle/eye_code_table.py $(EYE_RUNS)

frontend-eye-plot:
	$(PYTHON) benches/ctle/plot_eye_vs_code.py

frontend-return-loss: build/bin/return_loss
	$(call frontend_sim,signoff/edesel.toml,return_loss)

slicer-resolution:
	$(call frontend_sim,benches/slicer/benches.toml,slicer_resolution)

slicer-trim: build/bin/slicer_trim_summary
	$(call frontend_sim,benches/slicer/benches.toml,slicer_trim)

slicer-aperture:
	$(call frontend_sim,benches/slicer/benches.toml,slicer_aperture)

slicer-supply:
	$(call frontend_sim,benches/slicer/benches.toml,slicer_supply)
