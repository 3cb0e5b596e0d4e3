.PHONY: characterise

# the characterisation tests compile their tool's source into themselves
build/tests/test_mismatch: measure/mismatch.cpp
build/tests/test_char_pulse: measure/char_pulse.cpp
build/tests/test_char_clock: measure/char_clock.cpp
build/tests/test_char_threshold: measure/char_threshold.cpp
build/tests/test_char_aperture: measure/char_aperture.cpp
build/tests/test_char_residual: measure/char_residual.cpp

# block characterisations for the model at CORNER, with WSCALE picking the wire load
characterise: all
	signoff sim benches/characterise/benches.toml -j 1 --corner $(CORNER) $(if $(WSCALE),--at wscale=$(WSCALE)) characterise --out build/sim/characterise
