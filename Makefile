CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff

.PHONY: all netlists layout rules antenna lef integrate test check dr2 dr4 dr6 fault_model transitions transitions7 crossings records plots clean

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

all: netlists layout
	$(SIGNOFF) sim signoff/feltap.toml staircase --corner typical

netlists:
	python3 ip/generate.py
	python3 bench/sequences.py

BLOCK_LAYOUTS := $(sort $(wildcard ip/layout/feltap_*.py ip/layout/feltap7_*.py))

# Each block, then the macro assembled from them. The kit's PCell library writes a file of
# fixed name into TMPDIR as it loads, so every run gets a TMPDIR of its own, because the
# planted faults' builds run side by side.
layout:
	@for script in $(BLOCK_LAYOUTS) ip/layout/feltap.py; do \
		echo "klayout -zz -r $$script"; \
		scratch=$$(mktemp -d); \
		TMPDIR=$$scratch klayout -zz -r $$script; status=$$?; \
		rm -rf $$scratch; \
		[ $$status -eq 0 ] || exit 1; \
	done

# the string script also writes feltap7_string.gds
BLOCK_GDS := $(patsubst ip/layout/%.py,build/gds/%.gds,$(BLOCK_LAYOUTS)) build/gds/feltap7_string.gds

rules: layout
	@for gds in $(BLOCK_GDS) build/gds/feltap.gds; do \
		echo "python3 -m feltap.rules $$gds"; \
		python3 -m feltap.rules $$gds || exit 1; \
	done

# the kit's antenna rules on the macro, as drawn and with a 500 um Metal2 stub on every input
INPUTS := D0 D1 D2 D3 D4 D5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD

antenna: layout
	python3 -m feltap.antenna build/gds/feltap.gds --run-dir build/antenna/drawn
	python3 -m feltap.antenna build/gds/feltap7_core.gds --run-dir build/antenna/feltap7_core
	python3 -m feltap.antenna build/gds/feltap7_string.gds --run-dir build/antenna/feltap7_string
	python3 -m feltap.antenna build/gds/feltap.gds --run-dir build/antenna/stubbed --pins $(INPUTS) --stub 500

# the committed LEF, after a change of the drawing
lef: layout
	cp build/lef/feltap.lef lef/feltap.lef

# The committed LEF in a small top of the ORFS platform: placed, joined to the chip's power
# grid and routed. The whole log goes to build/integrate and only the figures are printed.
integrate:
	@mkdir -p build/integrate
	@echo "openroad -exit flow/integrate.tcl"
	@openroad -no_init -no_splash -exit flow/integrate.tcl > build/integrate/openroad.log 2>&1; status=$$?; \
		grep -E '^[a-z_]+( [A-Z0-9]+)? = |ERROR|^Error' build/integrate/openroad.log; \
		[ $$status -eq 0 ] || echo "integrate failed, log in build/integrate/openroad.log"; \
		exit $$status

test:
	python3 -m pytest -q tests

# Every configuration runs side by side, and each log is printed whole once all have ended.
# The two whole DACs' runs take nearly all of the time, so they start first and each gets a
# job for every core. The macro's three settle runs take minutes each, so it gets two jobs,
# and each other block gets one. The blocks end within the first ten minutes, so the cores
# are shared out only briefly and none is idle later on.
ORDER := signoff/feltap.toml signoff/feltap7.toml signoff/feltap_macro.toml
CONFIGS := $(ORDER) $(filter-out $(ORDER),$(CONFIGS))
JOBS ?= $(shell nproc)

check: netlists layout rules antenna integrate test
	@mkdir -p build/check; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in feltap|feltap7) jobs=$(JOBS);; feltap_macro) jobs=2;; *) jobs=1;; esac; \
		echo "signoff run $$config -j $$jobs"; \
		$(SIGNOFF) run $$config -j $$jobs > build/check/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "---- signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# design-review runs, outside CI
dr2:
	$(SIGNOFF) sim signoff/feltap.toml dr2_switch --corner slow_cold

dr4:
	$(SIGNOFF) sim signoff/feltap.toml dr4_pair --corner fast_hot

# the summary cuts the branch list short, so the bench's own log is printed after it
dr6: layout
	$(SIGNOFF) sim signoff/feltap.toml dr6_branch --corner fast_hot --out build/dr6
	cat build/dr6/spec/dr6_branch/fast_hot/command.log

# each block's shortest bench once at the crossings of the specification's ranges
crossings: netlists layout
	$(SIGNOFF) sim bench/crossings.toml inl dr2_switch stability trim power wakeup settle \
		--corner ff_low_hot,ss_bcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings
	$(SIGNOFF) sim bench/crossings7.toml inl dr2_switch stability trim power wakeup settle \
		--corner ff_low_hot,ss_bcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings7

# The model bench on a copy of the project with the string fault planted, outside CI. The
# fault's own row is the string's tap error, so this is where the model is seen to follow it.
FAULT_COPY := build/fault_model

fault_model:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	patch -d $(FAULT_COPY) -p1 < tests/faults/string_unit_long.patch
	$(MAKE) -C $(FAULT_COPY) layout
	cd $(FAULT_COPY) && $(SIGNOFF) sim signoff/feltap.toml model --corner typical --samples 0 --out build/model
	grep -E "^(inl_max_circuit_lsb|inl_max_model_lsb|inl_agreement_lsb|unit_sigma_pct) =" \
		$(FAULT_COPY)/build/model/spec/model/typical/command.log

# settling over every ordered code pair at slow_cold, eight chunks side by side, the decks
# typed out into build/
transitions: netlists layout
	python3 bench/sequences.py --transitions
	@pids=""; for chunk in 0 1 2 3 4 5 6 7; do \
		$(SIGNOFF) sim bench/transitions.toml transitions_$$chunk --corner slow_cold \
			> build/transitions/feltap/chunk$$chunk.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	python3 bench/transitions.py slow_cold

# feltap7 over every transition into and out of codes 0 and 127, across the segment edges
# and 500 more drawn with a fixed seed
transitions7: netlists layout
	python3 bench/sequences.py --transitions
	@pids=""; for chunk in 0 1 2 3 4 5 6 7; do \
		$(SIGNOFF) sim bench/transitions7.toml transitions_$$chunk --corner slow_cold \
			> build/transitions/feltap7/chunk$$chunk.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	python3 bench/transitions.py slow_cold --macro feltap7

# long records of the model: 10,000 model parts a corner, every transition, noise
# The transistor transitions are not remade here, so run make transitions again after a circuit change.
records: netlists layout
	test -f build/transitions/feltap/settling_slow_cold.txt || $(MAKE) transitions
	$(SIGNOFF) sim signoff/feltap.toml model_settling trim --corner typical,slow_cold,fast_hot --samples 10 -j 4 --out build/records/sim
	$(SIGNOFF) sim signoff/feltap.toml model_settling --corner typical,slow_cold --samples 0 -j 2 --out build/records/nominal
	python3 bench/records.py --run build/records/sim --nominal build/records/nominal

# datasheet curves after make check, outside CI, which has no matplotlib
plots: netlists layout
	$(SIGNOFF) sim signoff/feltap.toml trim_sweep --corner typical,slow_cold,fast_hot --samples 0 -j 2 --out build/trim_sweep
	python3 doc/plots.py

clean:
	rm -rf build
