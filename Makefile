CORNER ?= tt
BENCH ?= ac
CONFIG ?= signoff/tia.toml

.PHONY: all sim run test check tables clean

all:

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

run: all
	signoff run $(CONFIG)

test:
	python3 -m pytest -q tests

check: all test
	status=0; signoff run $(CONFIG) || status=$$?; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

tables:
	python3 tools/gmid.py --out build/gmid

clean:
	rm -rf build
