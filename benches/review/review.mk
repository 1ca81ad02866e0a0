# ----------------------------------------------------------------------------
# review.mk: benches behind the figures of the design review
# ----------------------------------------------------------------------------

REVIEW_DIR    := build/review
REVIEW_DECKS  := $(sort $(wildcard benches/review/*.sp))
REVIEW_SPINIT  = $(PDK_ROOT)/sky130A/libs.tech/combined/spinit

.PHONY: review-benches

# The decks run one after another, one ngspice process and one thread each.
# ngspice expands $PDK_ROOT from the environment in every .lib line, and the
# kit's spinit is copied in as the run folder's .spiceinit, as it asks.
review-benches: venv
	@$(STAMP) review start
	mkdir -p $(REVIEW_DIR)
	cp $(REVIEW_SPINIT) $(REVIEW_DIR)/.spiceinit
	for deck in $(REVIEW_DECKS); do \
	    output=$(REVIEW_DIR)/$$(basename $$deck .sp).out; \
	    (cd $(REVIEW_DIR) && OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/$$deck) > $$output 2>&1 \
	        || { tail -n 20 $$output; echo "$$deck: ngspice failed, see $$output"; exit 1; }; \
	    $(PYTHON) benches/review/figures.py $$deck $$output || exit 1; \
	done
	@$(STAMP) review end
