# kalmod - make targets of the specification (see README).
#   make sim CORNER=typ|slow|fast TEMP=-40..105 VDD=1.08..1.32   whole modulator (bench power)
#   make cal SEED=N                                             calibration, mismatch draw N (2 samples)
#   make logic                                                  the calibration logic's own bench
#   make flow                                                   the logic through the stock OpenROAD flow and DRC
#   make test                                                   input cases, the drawing, every sign-off run
#   make layout                                                 lo_mixer drawn by Magic, then DRC
#   make pex                                                    LVS and the C-only extraction of lo_mixer
#   make extract                                                the extraction only, fingers merged (after make layout)
#   make model CORNER=typ|slow|fast TEMP=.. VDD=..              the real-number model against the transistors there
#   make plots                                                  the datasheet's plots (doc/plots) from runs at typ
SHELL   := /bin/bash
CONFIG  := signoff/kalmod.toml
CORNER  ?= typ
TEMP    ?= 27
VDD     ?= 1.2
SEED    ?= 1
JOBS    ?= $(shell nproc)

.PHONY: sim cal logic flow test cases signoff pending layout pex model clean draw extract plots
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Inputs are checked when make reads this file, before any run starts or any folder is emptied, so
# that bad input gives one line and a non-zero exit and loses nothing.
ifneq ($(filter sim model,$(MAKECMDGOALS)),)
  SIM_CORNER := $(shell scripts/args.sh sim '$(CORNER)' '$(TEMP)' '$(VDD)' 2>&1)
  ifneq ($(.SHELLSTATUS),0)
    $(error $(SIM_CORNER))
  endif
endif
ifneq ($(filter cal,$(MAKECMDGOALS)),)
  CAL_CHECK := $(shell scripts/args.sh cal '$(SEED)' 2>&1)
  ifneq ($(.SHELLSTATUS),0)
    $(error $(CAL_CHECK))
  endif
endif
ifneq ($(filter layout pex extract,$(MAKECMDGOALS)),)
  KIT_CHECK := $(shell scripts/args.sh kit 2>&1)
  ifneq ($(.SHELLSTATUS),0)
    $(error $(KIT_CHECK))
  endif
endif

sim:
	@signoff sim $(CONFIG) power --corner $(SIM_CORNER) --at temp=$(TEMP) --at vdd=$(VDD) \
	   --out build/sim/$(CORNER)_$(TEMP)_$(VDD) -j 1

model:
	@signoff sim $(CONFIG) model --corner $(SIM_CORNER) --at temp=$(TEMP) --at vdd=$(VDD) \
	   --out build/model/$(CORNER)_$(TEMP)_$(VDD) -j 1

cal:
	@rc=0; signoff sim $(CONFIG) cal --corner typ --samples 2 --seed $(SEED) \
	   --out build/cal_seed_$(SEED) -j 2 || rc=1; \
	 echo; echo "calibration, mismatch seed $(SEED), typ, two draws"; \
	 python3 scripts/cal_table.py build/cal_seed_$(SEED) || rc=1; exit $$rc

logic:
	@bash tb/run_logic.sh

flow:
	@bash flow/run.sh

cases:
	@bash scripts/run_cases.sh

# The whole check: the input cases, then every sign-off check; the pending list is printed last,
# whatever came before. It fails if a case fails (listed misses aside) or signoff says FAIL or ERROR.
# The drawn core's run (DRC, LVS, its fault and one ssb run) goes beside the modulator's on one more
# job, and its report is printed after.
test:
	@rc=0; bash scripts/run_cases.sh || rc=1; \
	 $(MAKE) -s draw extract || rc=1; \
	 mkdir -p build; signoff run signoff/lo_mixer.toml -j 1 > build/lo_mixer_signoff.log 2>&1 & core=$$!; \
	 signoff run $(CONFIG) -j $(JOBS) || rc=1; \
	 wait $$core || rc=1; cat build/lo_mixer_signoff.log; \
	 $(MAKE) -s pending; exit $$rc

# The datasheet's plots: the filter response at each pole setting, make sim's output spectrum and a
# calibration, each from its own run folder under build/plots.
plots:
	@mkdir -p doc/plots; rc=0; \
	 signoff sim $(CONFIG) response --corner typ --at pole_mhz=7,20,50 --out build/plots/response -j 3 || rc=1; \
	 signoff sim $(CONFIG) power --corner typ --out build/plots/power -j 1 & power=$$!; \
	 signoff sim $(CONFIG) cal --corner typ --samples 2 --seed 7 --out build/plots/cal -j 2 || rc=1; \
	 wait $$power || rc=1; \
	 [ $$rc -eq 0 ] && python3 scripts/plots.py build/plots doc/plots

signoff:
	@signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "---- signoff/pending: rows not met yet, and parts not built yet ----"
	@cat signoff/pending

# The layout is drawn into build/layout, where signoff's DRC and LVS read it. Magic exits 0 when its
# script fails, so the log and the GDS are checked here.
draw:
	@mkdir -p build/layout
	@rm -f build/layout/lo_mixer.gds
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/lo_mixer.tcl > build/layout/magic.log 2>&1 < /dev/null; \
	 if grep -q '^Error' build/layout/magic.log || [ ! -s build/layout/lo_mixer.gds ]; then \
	   tail -5 build/layout/magic.log; echo "kalmod: Magic failed to draw lo_mixer (build/layout/magic.log)" >&2; exit 1; fi
	@klayout -zz -r layout/lo_mixer_extblock.py

layout: draw
	@signoff run signoff/lo_mixer.toml --only drc -j 1 --out build/layout/drc

# Magic's extraction, then its fingers merged into the netlist that the benches simulate and that
# signoff matches against the schematic (the extracted key of both configurations).
extract:
	@signoff extract signoff/lo_mixer.toml lo_mixer -D merged=
	@python3 layout/lo_mixer_merge.py build/extracted/lo_mixer.spice build/extracted/lo_mixer_merged.spice

pex: layout extract
	@signoff run signoff/lo_mixer.toml --only lvs,pex -j 1 --out build/layout/pex

clean:
	rm -rf build
