PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/esscat.toml

.PHONY: setup test pytest signoff oscillator review pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# TESTS AND SIGN-OFF
# signoff's verdict is kept, and the pending list is printed whatever it was.
test: setup
	$(PYTHON) -m pytest
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest: setup
	$(PYTHON) -m pytest

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# DESIGN RUNS
oscillator: setup
	$(SIGNOFF) sim $(CONFIG) oscillator --corner tt

# Residual feedthrough at plus and minus 20% of C_dum, set through the bench electrode,
# then headroom and the follower figures at every corner.
review: setup
	$(SIGNOFF) sim $(CONFIG) stability_a --corner tt --at electrode=0.8e-12,1.2e-12
	$(SIGNOFF) sim $(CONFIG) stability_b --corner tt --at electrode=0.8e-12,1.2e-12
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) headroom --corner $$corner | head -1; \
	  $(SIGNOFF) sim $(CONFIG) ac_a --corner $$corner | head -1; \
	done

clean:
	rm -rf build
