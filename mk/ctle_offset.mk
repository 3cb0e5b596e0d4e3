.PHONY: ctle-offset

ctle_offset_wscale = $(if $(WSCALE),$(WSCALE),1$(comma)2)
comma := ,

# the common offset trim in the front end at CORNER, both wire loads unless WSCALE picks one
ctle-offset:
	signoff sim benches/ctle/benches.toml offset_trim -j 1 --corner $(CORNER) --at wscale=$(ctle_offset_wscale) --out build/sim/ctle-offset-$(CORNER)
