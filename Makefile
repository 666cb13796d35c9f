CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff

.PHONY: all netlists test check dr2 dr4 clean

all: netlists
	$(SIGNOFF) sim signoff/feltap.toml staircase --corner typical

netlists:
	python3 ip/generate.py
	python3 bench/sequences.py

test:
	python3 -m pytest -q tests

check: netlists test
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
