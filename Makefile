# SwitchGuard: the commands a user runs.
#   make sim    the whole circuit at typical: every bench once at the tt corner, figures printed
#   make test   what CI runs: the project's own tests, then signoff run on each configuration in signoff/
#   make bench BENCH=rx CORNER=ss_hot    one bench at one corner, while designing

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BLOCKS  := trsw esd_trig clamp swdrv
LAYOUTS := $(wildcard $(BLOCKS:%=layout/%.tcl))
GDS     := $(LAYOUTS:layout/%.tcl=build/layout/%.gds)
PDK_ROOT ?= /opt/pdk
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BENCHES := rx stab tx hbm leak ramp power main trim
BENCH   ?= rx
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: sim test unit signoff bench layout clean

sim:
	@for b in $(BENCHES); do signoff sim signoff/switchguard.toml $$b --corner tt || exit 1; done

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

bench:
	signoff sim signoff/switchguard.toml $(BENCH) --corner $(CORNER)

layout: $(GDS)

# Magic writes the raw GDS in a folder of its own; extblock.py adds what Magic leaves out
build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout/$* && rm -f build/layout/$*/$*.gds
	cd build/layout/$* && $(MAGIC) $(CURDIR)/layout/$*.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "layout: Magic wrote no build/layout/$*/$*.gds"; tail -20 build/layout/$*/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/$*/$*.gds $@

clean:
	rm -rf build
