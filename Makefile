CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff

.PHONY: all netlists layout rules test check dr2 dr4 clean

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

clean:
	rm -rf build
