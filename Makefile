# ---------------------------------------------------------------------------
# Makefile  tests, sign-off and benches of pocmix
# ---------------------------------------------------------------------------

CONFIG  := signoff/pocmix.toml
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all test signoff check chain bench block crossed clean

all: check

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

# ---------------------------------------------------------------------------
# Benches while designing
# ---------------------------------------------------------------------------

# whole chain at one corner, printing gain and harmonic rejection
chain:
	signoff sim $(CONFIG) gain hr --corner $(CORNER) --samples 0

# any bench of the configuration: make bench BENCH=loop CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# a block testbench by hand at tt: make block DECK=lna_block
block:
	mkdir -p build/block/$(DECK)
	cd benches && SPICE_USERINIT_DIR=$(CURDIR)/benches ngspice -b $(DECK).sp > ../build/block/$(DECK)/run.log
	grep -E '^[a-z_0-9]+ += ' build/block/$(DECK)/run.log

# block benches at the crossed corners, outside the sign-off run
crossed:
	benches/crossed.sh 4

clean:
	rm -rf build
