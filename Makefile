# tahr-kindle build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CODE ?= 0

.PHONY: all run test pytest layout extracted vvp pictures signoff pending crossings clean

all: test

# run the wake bench at one corner and plot start-up and ready
run: extracted vvp
	signoff sim signoff/tahr_kindle.toml wake --corner $(CORNER) --at code=$(CODE) --out build/run
	python3 scripts/plot_wake.py build/run doc/wake_$(CORNER).png

test: pytest extracted vvp signoff pending

# draw the core blocks into build/gds/CELL.gds
layout:
	@for script in $(wildcard layout/tk_*.py); do \
		echo "== $$script"; \
		python3 $$script || exit 1; \
	done

# the drawn core's netlists that the models configuration simulates: Magic's extraction with the
# parallel fingers of each device merged into one nf device
DRAWN := tk_pair tk_bank tk_header
extracted: layout
	@mkdir -p build/merged
	@for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml $$cell || exit 1; \
		python3 scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# the LO counter compiled by Verilator for ngspice's d_cosim, which the count bench loads from
# build/vvp/; Icarus's d_cosim serves one analysis a run, and the bench runs several. vlnggen names its
# library after a .v source, so a .v file that includes the source is made for it.
vvp: build/vvp/lo_count.so
build/vvp/lo_count.so: rtl/lo_count.sv
	@rm -rf build/vvp/lo_count_obj_dir && mkdir -p build/vvp
	@echo '`include "../../rtl/lo_count.sv"' > build/vvp/lo_count.v
	(cd build/vvp && ngspice vlnggen lo_count.v > lo_count_vlnggen.log 2>&1) && [ -f $@ ] \
		|| { tail -20 build/vvp/lo_count_vlnggen.log; exit 1; }

# layout pictures for the documentation
pictures:
	@for script in $(wildcard layout/tk_*.py); do \
		cell=$$(basename $$script .py); \
		python3 $$script --png doc/$$cell.png || exit 1; \
	done

pytest:
	python3 -m pytest -q tests

# every configuration runs; make fails after the last if any failed
signoff:
	@failed=""; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# benches at the crossings of the specification's ranges, outside CI; writes doc/crossings.md
crossings: extracted vvp
	python3 scripts/crossings.py

# the control logic: its Icarus bench, the proof of its hand netlist, its stock OpenROAD flow
.PHONY: logic equiv flow
logic:
	python3 scripts/ctrl_logic.py

equiv:
	python3 scripts/ctrl_equiv.py

flow:
	python3 flow/ctrl_flow.py

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
