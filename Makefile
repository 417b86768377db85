# tahr-kindle build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CODE ?= 0

.PHONY: all run test pytest layout pictures signoff pending crossings clean

all: test

# run the wake bench at one corner and plot start-up and ready
run:
	signoff sim signoff/tahr_kindle.toml wake --corner $(CORNER) --at code=$(CODE) --out build/run
	python3 scripts/plot_wake.py build/run doc/wake_$(CORNER).png

test: pytest layout signoff pending

# draw the core blocks into build/gds/CELL.gds
layout:
	@for script in $(wildcard layout/tk_*.py); do \
		echo "== $$script"; \
		python3 $$script || exit 1; \
	done

# layout pictures for the documentation
pictures:
	@for script in $(wildcard layout/tk_*.py); do \
		cell=$$(basename $$script .py); \
		python3 $$script --png doc/$$cell.png || exit 1; \
	done

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# benches at the crossings of the specification's ranges, outside CI; writes doc/crossings.md
crossings: layout
	python3 scripts/crossings.py

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
