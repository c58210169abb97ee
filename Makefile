GLADE := target/release/glade
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
# the layout checks need the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
RING_STAGES := 15
CORES := $(shell nproc)
CELLS := rpair guard_p guard_n lv_nmos lv_pmos inverter_pair mirror delay_cell delay_cell_x4 ring vco_ring

.PHONY: all cells glade views test check signoff sign-off drc lvs pex figures wires pending clean

all: cells

glade:
	cargo build --release --locked

cells: glade
	$(GLADE) prim rpair --dev rppd --w 0.5 --l 6 --fingers 4 --dummies 1 -o build/rpair
	$(GLADE) prim guard --kind p -o build/guard_p
	$(GLADE) prim guard --kind n -o build/guard_n
	$(GLADE) prim mos --dev sg13_lv_nmos --w 1 --l 0.5 --ng 4 -o build/lv_nmos
	$(GLADE) prim mos --dev sg13_lv_pmos --w 0.295 --l 0.13 --ng 2 -o build/lv_pmos
	$(GLADE) prim inverter-pair --wn 0.3 --wp 0.6 -o build/inverter_pair
	$(GLADE) prim mirror --w 1 --l 0.5 --fingers 4 --dummies 1 -o build/mirror
	$(GLADE) prim delay --wn 0.3 --wp 0.6 --wn-aux 0.15 --wp-aux 0.3 -o build/delay_cell
	$(GLADE) prim delay --wn 1.2 --wp 2.4 --wn-aux 0.6 --wp-aux 1.2 --name delay_cell_x4 -o build/delay_cell_x4
	$(GLADE) prim ring --stages 15 --wn 0.3 --wp 0.6 --wn-aux 0.15 --wp-aux 0.3 -o build/ring
	$(GLADE) prim ring --stages 15 --wn 2.4 --wp 4.8 --wn-aux 1.2 --wp-aux 2.4 --name vco_ring -o build/vco_ring

# the committed SPICE and LEF views, which signoff compares with fresh builds
views: cells
	mkdir -p views
	for cell in $(CELLS); do cp build/$$cell/$$cell.spice build/$$cell/$$cell.lef views/; done

test: glade
	cargo test --locked
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, and a failed one fails the target after the rest
signoff: cells
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s on $(CORES) cores"; \
	done; exit $$status

sign-off: signoff

drc lvs pex: cells
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config --only $@ || status=1; \
	done; exit $$status

# simulated figures against their hand calculations
figures: cells
	mkdir -p build/figures
	signoff sim signoff/prims.toml rpair --corner tt --samples 0 > build/figures/rpair_tt.txt
	$(PYTHON) scripts/rpair_hand_check.py build/figures/rpair_tt.txt

# the ring's stage wires: equal drawn lengths, and extracted stage nets within
# 2 %, read from the netlist of the signoff run; an unmet spread is open only
# while signoff/pending holds glade:check:wire_lengths:extracted
wires: cells
	$(KLAYOUT_PYTHON) scripts/ring_wires.py drawn build/ring/ring.gds --stages $(RING_STAGES)
	@status=0; $(PYTHON) scripts/ring_wires.py extracted build/signoff/prims/netlists/ring.spice --stages $(RING_STAGES) || status=$$?; \
	open=$$(grep -c '^glade:check:wire_lengths:extracted ' signoff/pending || true); \
	if [ $$status = 0 ] && [ $$open != 0 ]; then echo "wires: the spread is met, so glade:check:wire_lengths:extracted must leave signoff/pending"; exit 1; fi; \
	if [ $$status = 1 ] && [ $$open != 0 ]; then echo "wires: the extracted spread stays open (signoff/pending: glade:check:wire_lengths:extracted)"; exit 0; fi; \
	exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory figures || status=1; \
	$(MAKE) --no-print-directory wires || status=1; \
	$(MAKE) --no-print-directory pending; \
	signoff lock || status=1; \
	exit $$status

clean:
	rm -rf build

include study/study.mk
