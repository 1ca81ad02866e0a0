# ----------------------------------------------------------------------------
# pin_access.mk: OpenROAD pin-access run of an etm_inv_1 chain, then its judge
# ----------------------------------------------------------------------------

OPENROAD        ?= openroad
PIN_ACCESS_DIR  ?= build/pin_access
PIN_ACCESS_LEFS ?= build/lef/etm_site.lef build/lef/etm_tap_1.lef build/lef/etm_inv_1.lef

.PHONY: pin-access

pin-access: venv $(PIN_ACCESS_LEFS) flow/pin_access/chain.tcl flow/pin_access/chain.v
	@$(STAMP) pin-access start
	mkdir -p $(PIN_ACCESS_DIR)
	rm -f $(PIN_ACCESS_DIR)/chain.def
	PIN_ACCESS_DIR=$(PIN_ACCESS_DIR) PIN_ACCESS_LEFS="$(PIN_ACCESS_LEFS)" \
	    $(OPENROAD) -exit -no_init -no_splash flow/pin_access/chain.tcl > $(PIN_ACCESS_DIR)/openroad.log 2>&1 \
	    || { tail -n 20 $(PIN_ACCESS_DIR)/openroad.log; exit 1; }
	$(PYTHON) -m etchmargin.access $(PIN_ACCESS_DIR)/chain.def $(PIN_ACCESS_DIR)/tech.lef $(PIN_ACCESS_LEFS)
	@$(STAMP) pin-access end
