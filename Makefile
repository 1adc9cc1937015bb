CORNER ?= tt
BENCH ?= ac
CONFIG ?= signoff/tia.toml

.PHONY: all logic layout sim corners whole run test check tables clean

all: logic

logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tia_cal_cosim.vvp rtl/tia_cal_cosim.sv rtl/tia_cal.sv

layout:
	.venv/bin/python layout/tia_core.py

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

corners: all
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) $(BENCH) --corner $$corner || exit 1; done

whole: all
	signoff sim $(CONFIG) whole --corner tt

run: all
	signoff run $(CONFIG)

test:
	python3 -m pytest -q tests
	$(MAKE) -C rtl smoke

check: all test
	status=0; signoff run $(CONFIG) || status=$$?; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

tables:
	python3 tools/gmid.py --out build/gmid

clean:
	rm -rf build
