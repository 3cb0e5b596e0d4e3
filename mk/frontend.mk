.PHONY: frontend-ac frontend-linearity frontend-eye frontend-return-loss

frontend-ac:
	benches/ctle/run_deck.sh benches/ctle/frontend_ac.sp $(CORNER) $(WSCALE)

frontend-linearity:
	benches/ctle/run_deck.sh benches/ctle/frontend_linearity.sp $(CORNER) $(WSCALE)

frontend-eye:
	benches/ctle/frontend_eye.sh $(CORNER) $(WSCALE)

frontend-return-loss: build/bin/return_loss
	$(SIM) return_loss --out build/sim/return_loss
