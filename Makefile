# ----------------------------------------------------------------------------
# Makefile  simulation, tests and sign-off of the boost biquad
# ----------------------------------------------------------------------------
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

CONFIG  ?= signoff/boost_biquad.toml
BENCH   ?= ac
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test sim signoff clean

# unit tests of the measurement code
test:
	python3 -m pytest -q tests

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole sign-off, as CI runs it
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec
