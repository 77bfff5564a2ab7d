# SwitchGuard: the commands a user runs.
#   make sim    the whole circuit at typical: every bench once at the tt corner, figures printed
#   make test   what CI runs: the project's own tests, then signoff run on each configuration in signoff/
#   make bench BENCH=rx CORNER=ss_hot    one bench at one corner, while designing

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rx stab tx hbm leak ramp power main trim
BENCH   ?= rx
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: sim test unit signoff bench clean

sim:
	@for b in $(BENCHES); do signoff sim signoff/switchguard.toml $$b --corner tt || exit 1; done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

bench:
	signoff sim signoff/switchguard.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
