#-------------------------------------------------------------------------------
# Makefile  SwitchGuard build, simulation and sign-off
#-------------------------------------------------------------------------------
# make sim        every bench but the flow once at tt, with one table of figures
# make test       what CI runs: tests, layouts, signoff run on each configuration
# make layout     every drawn block's GDS from its Magic script
# make rules      wide-line spacing and latch-up ties on every drawn block
# make crossings  each block's shortest bench at the crossings (outside CI)
# make logic      the mode logic's bench and power-up test in Icarus
# make flow       the mode logic through the stock flow; rewrites ip/swctl.sp
# make trim-population  200 transistor samples of the trim at ss_cold and ff_hot, at both ends of IREF (hours)
# make trim-record  the trim model fitted to transistor samples, beside the population
# make model-band  the model's NF and gain over 2.40 to 2.48 GHz at every corner
# make plots      the datasheet's PNGs in doc/, five corners (minutes)
# make bench BENCH=tx CORNER=ss_hot
# make cpu-time BENCH=tx CORNER=ss_hot  CPU time of one bench at one corner

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BLOCKS  := trsw esd_trig clamp swdrv
LAYOUTS := $(wildcard $(BLOCKS:%=layout/%.tcl))
GDS     := $(LAYOUTS:layout/%.tcl=build/layout/%.gds)
PDK_ROOT ?= /opt/pdk
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BENCHES := rx stab loop tx hbm leak ramp power main trim drv lna_rx model logic
CROSSINGS := ss_cold_high,ff_hot_low,ss_best_passives,ff_worst_passives
CROSS_WHOLE := rx stab lna_rx loop drv hbm leak ramp trim tx main
ALL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
BENCH   ?= rx
CORNER  ?= tt
PYTHON  ?= python3
JOBS    ?= 2
TRIM_FIT        ?= build/trim_record
TRIM_POPULATION ?= build/trim_population
TRIM_CORNERS    := ss_cold,ff_hot
TRIM_REFERENCES := 47.5,52.5

.PHONY: sim test deps unit signoff bench cpu-time layout rules layout-png crossings logic flow trim-population trim-record model-band plots clean

sim: layout
	signoff sim signoff/switchguard.toml $(BENCHES) --corner tt --out build/sim
	@cat build/sim/spec/table.md

test: deps unit layout rules signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

bench: layout
	signoff sim signoff/switchguard.toml $(BENCH) --corner $(CORNER)

# user and system time of the command, about 14 s of block extraction included
cpu-time: layout
	@mkdir -p build/cpu
	@bash -c 'TIMEFORMAT="$(BENCH) $(CORNER): %U s user, %S s sys, %R s wall"; \
	  time signoff sim signoff/switchguard.toml $(BENCH) --corner $(CORNER) --out build/cpu/$(BENCH)_$(CORNER) \
	  > build/cpu/$(BENCH)_$(CORNER).log 2>&1' || { tail -5 build/cpu/$(BENCH)_$(CORNER).log; exit 1; }
	@echo "$(BENCH) $(CORNER): run folders $$(ls build/cpu/$(BENCH)_$(CORNER)/spec/$(BENCH) | tr "\n" " ")in build/cpu/$(BENCH)_$(CORNER)"

crossings: layout
	signoff sim crossings/switchguard.toml $(CROSS_WHOLE) --corner $(CROSSINGS) --out build/crossings/switchguard
	signoff sim crossings/switchguard.toml trim loop --corner $(CROSSINGS) --out build/crossings/trim
	signoff sim crossings/switchguard.toml drv --corner ff_cold,ff_hot --samples 20 --out build/crossings/mismatch
	signoff sim crossings/esd_trig.toml esd_trig_fire esd_trig_hold --corner $(CROSSINGS) --out build/crossings/esd_trig
	signoff sim crossings/swdrv.toml bbm --corner $(CROSSINGS) --out build/crossings/swdrv
	signoff sim crossings/clamp.toml clamp_zap --corner $(CROSSINGS) --out build/crossings/clamp
	signoff sim crossings/trsw.toml trsw_loss --corner $(CROSSINGS) --out build/crossings/trsw

layout: $(GDS)

# the kit's deck in signoff run lets these rules through; see layout/rule_check.py
rules: layout
	@status=0; for b in $(BLOCKS); do $(PYTHON) layout/rule_check.py build/layout/$$b.gds $$b || status=1; done; exit $$status

layout-png: layout
	@for b in $(LAYOUTS:layout/%.tcl=%); do $(PYTHON) layout/render.py build/layout/$$b.gds doc/layout_$$b.png || exit 1; done

# Magic writes the raw GDS in a folder of its own; extblock.py adds what Magic leaves out
build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout/$* && rm -f build/layout/$*/$*.gds
	cd build/layout/$* && $(MAGIC) $(CURDIR)/layout/$*.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "layout: Magic wrote no build/layout/$*/$*.gds"; tail -20 build/layout/$*/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/$*/$*.gds $@

logic:
	$(PYTHON) benches/logic.py

flow:
	bash flow/run.sh --write

# signoff sim exits non-zero on a missed row, and a part past the limit is what the
# population is for: go on, and let trim_record.py refuse a sample without its figures
trim-population: layout
	signoff sim signoff/switchguard.toml trim --corner $(TRIM_CORNERS) --samples 200 --at iref_ua=$(TRIM_REFERENCES) \
	  -j $(JOBS) --out $(TRIM_POPULATION) || echo "trim-population: a row is missed above; the samples stand for make trim-record"

# a draw of its own (--seed 2) for the fit, so that the population checks the model;
# TRIM_FULL=1 has every sample read all sixteen codes, which the fit needs
trim-record: layout
	@test -d $(TRIM_POPULATION)/spec/trim || { echo "trim-record: no $(TRIM_POPULATION); run make trim-population first"; exit 1; }
	TRIM_FULL=1 signoff sim signoff/switchguard.toml trim --corner $(ALL_CORNERS) --samples 50 --seed 2 -j $(JOBS) \
	  --out $(TRIM_FIT) || echo "trim-record: a row is missed above; the samples stand for the fit"
	$(PYTHON) model/trim_record.py $(TRIM_FIT)/spec $(TRIM_POPULATION)/spec doc/trim_record.md

model-band: layout
	MODEL_BAND=1 signoff sim signoff/switchguard.toml model --corner $(ALL_CORNERS) --out build/model_band
	$(PYTHON) model/band.py build/model_band doc/model_band.md --params model/params

plots: layout trim-record
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
