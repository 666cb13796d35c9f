CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff

.PHONY: all netlists layout rules test check dr2 dr4 transitions clean

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

all: netlists layout
	$(SIGNOFF) sim signoff/feltap.toml staircase --corner typical

netlists:
	python3 ip/generate.py
	python3 bench/sequences.py

layout:
	klayout -zz -r ip/layout/feltap_core.py

rules: layout
	python3 -m feltap.rules build/gds/feltap_core.gds

test:
	python3 -m pytest -q tests

check: netlists layout rules test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# design-review runs, outside CI
dr2:
	$(SIGNOFF) sim signoff/feltap.toml dr2_switch --corner slow_cold

dr4:
	$(SIGNOFF) sim signoff/feltap.toml dr4_pair --corner fast_hot

# settling over every ordered code pair at slow_cold, eight chunks side by side
transitions: netlists layout
	mkdir -p build/transitions
	@pids=""; for chunk in 0 1 2 3 4 5 6 7; do \
		$(SIGNOFF) sim bench/transitions.toml transitions_$$chunk --corner slow_cold \
			> build/transitions/chunk$$chunk.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	python3 bench/transitions.py slow_cold

clean:
	rm -rf build
