PYTHON ?= .venv/bin/python
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS = $(wildcard xschem/*.sch)
NETLISTS = $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: all setup netlist layout venv test signoff loop loop-whole relock-whole loop-long logic-params logic logic-timing flow modes-sector modes-loop crossings crossing-runs ripple-split clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	@test -s $@

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@rm -rf build/layout
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl > build/layout.log 2>&1 < /dev/null || (tail -n 20 build/layout.log; exit 1)
	@test -s build/layout/ring.gds || (tail -n 20 build/layout.log; exit 1)

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# make must be installed by hand on a bare machine before this target can run
APT_PACKAGES = make python3-venv patch
TOOLS = xschem magic ngspice iverilog vvp openroad yosys signoff

setup:
	@missing=$$(for package in $(APT_PACKAGES); do \
		dpkg-query -W -f='$${Status}\n' $$package 2>/dev/null | grep -q 'install ok installed' || echo $$package; done); \
	if [ -n "$$missing" ]; then \
		echo "installing $$missing"; \
		DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing >/dev/null || exit 1; \
	fi
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	$(MAKE) venv netlist layout

test: setup
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; done

signoff: venv netlist layout
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; done

loop: setup
	signoff sim signoff/dorac.toml loop --corner tt

# the whole transistor loop from presets at tt, ss and ff side by side, about an hour of CPU each; not run by CI
LOOP_WHOLE_CORNERS = tt ss ff

loop-whole: venv netlist layout
	rm -rf build/loop_whole
	@mkdir -p build/loop_whole
	git describe --always --dirty > build/loop_whole/commit
	@status=0; $(MAKE) -j3 -k $(patsubst %,build/loop_whole/%.log,$(LOOP_WHOLE_CORNERS)) || status=$$?; \
	$(PYTHON) -m dorac.loop_whole table build/loop_whole doc/loop_whole.md "make loop-whole" || status=1; \
	exit $$status

build/loop_whole/%.log:
	@mkdir -p build/loop_whole
	@signoff sim signoff/sweeps/loop_whole.toml loop_whole --corner $* -j 1 --out build/loop_whole/$* \
		> $@.partial 2>&1; status=$$?; mv $@.partial $@; tail -n 3 $@; exit $$status

# the whole transistor loop from standby through the wake at N = 16, as built and with bias and pump ready,
# at tt, ss and ff, three runs at a time; not run by CI
RELOCK_WHOLE_CORNERS = tt ss ff
RELOCK_WHOLE_RUNS = $(foreach bench,relock_whole relock_ready,$(foreach corner,$(RELOCK_WHOLE_CORNERS),$(bench)/$(corner)))

relock-whole: venv netlist layout
	rm -rf build/relock_whole
	@mkdir -p build/relock_whole
	git describe --always --dirty > build/relock_whole/commit
	@status=0; $(MAKE) -j3 -k $(patsubst %,build/relock_whole/%.log,$(RELOCK_WHOLE_RUNS)) || status=$$?; \
	$(PYTHON) -m dorac.relock_whole table doc/relock_whole.md "make relock-whole" build/relock_whole || status=1; \
	exit $$status

build/relock_whole/%.log:
	@mkdir -p $(dir $@)
	@signoff sim signoff/sweeps/relock.toml $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) -j 1 \
		--out build/relock_whole/$* > $@.partial 2>&1; status=$$?; mv $@.partial $@; tail -n 3 $@; exit $$status

# the ripple-free control for 50 reference cycles from the restart offset at tt, ss and ff side by side,
# about 40 CPU-minutes a corner; not run by CI
loop-long: venv netlist layout
	@rm -rf build/loop_long build/loop_long.commit
	@mkdir -p build
	git describe --always --dirty > build/loop_long.commit
	@status=0; signoff sim signoff/sweeps/long.toml loop_long --corner tt,ss,ff -j 3 --out build/loop_long \
		> build/loop_long.log 2>&1 || status=$$?; \
	tail -n 20 build/loop_long.log; \
	$(PYTHON) -m dorac.loop_long build/loop_long doc/loop_long.md "make loop-long" || status=1; \
	exit $$status

# the loop in lock in both modes over N, in priority order for make -j 4
# N joined by + share one run's block measurements, and each run stays under 30 CPU-minutes
MODES_LOOP_RUNS = tt_n8+9 tt_n10 tt_n11 tt_n12 tt_n13 tt_n14 tt_n15 tt_n16 \
	ss_n8+9 ff_n8+9 ss_n11 ff_n11 ss_n12 ff_n12 ss_n16 ff_n16 \
	ss_n10 ff_n10 ss_n13 ff_n13 ss_n14 ff_n14 ss_n15 ff_n15
MODES_LOOP_OUTPUTS = $(foreach corner,tt ss ff,build/modes_loop/pump_$(corner)/spec/values.csv) \
	$(patsubst %,build/modes_loop/loop_%/spec/values.csv,$(MODES_LOOP_RUNS))

modes-loop: venv netlist layout
	@status=0; $(MAKE) -k $(MODES_LOOP_OUTPUTS) || status=$$?; \
	$(PYTHON) -m dorac.modes_report table build/modes_loop doc/modes_loop.md "make -j 4 modes-loop"; \
	exit $$status

build/modes_loop/pump_%/spec/values.csv:
	@rm -rf build/modes_loop/pump_$*; mkdir -p build/modes_loop
	signoff sim signoff/sweeps/modes.toml pump --corner $* --samples 0 -j 1 --out build/modes_loop/pump_$* \
		> build/modes_loop/pump_$*.log 2>&1

build/modes_loop/loop_%/spec/values.csv:
	@rm -rf build/modes_loop/loop_$*; mkdir -p build/modes_loop
	signoff sim signoff/sweeps/modes.toml modes_loop --corner $(firstword $(subst _n, ,$*)) \
		--at n=$(lastword $(subst _n, ,$*)) -j 1 --out build/modes_loop/loop_$* > build/modes_loop/loop_$*.log 2>&1

# the model bench writes each corner's LoopParameters beside its figures
logic-params: venv netlist layout
	@for corner in tt ss ff; do \
		rm -rf build/logic_params/$$corner; \
		signoff sim signoff/dorac.toml model --corner $$corner --out build/logic_params/$$corner \
			> build/logic_params_$$corner.log 2>&1; \
		tail -n 2 build/logic_params_$$corner.log; \
		$(PYTHON) -m dorac.parameters_file build/logic_params/$$corner tests/cases/loop_parameters_$$corner.json \
			"make logic-params (signoff sim signoff/dorac.toml model --corner $$corner)" || exit 1; \
	done

logic: venv
	$(PYTHON) tests/logic/run.py

# a quick synthesis and timing check of the logic ahead of the stock flow
LIBERTY_SS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
logic-timing:
	@mkdir -p build/logic_timing
	yosys -q -l build/logic_timing/yosys.log -p "read_slang rtl/dorac_ctrl.sv; synth -top dorac_ctrl -flatten; \
		dfflibmap -liberty $(LIBERTY_SS); abc -liberty $(LIBERTY_SS); opt_clean -purge; setundef -zero; \
		hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; splitnets -ports; \
		write_verilog -noattr build/logic_timing/dorac_ctrl.v"
	sta -no_splash -exit tests/logic/timing.tcl

# the logic through the stock OpenROAD flow, as the flow bench runs it
flow: venv netlist
	$(PYTHON) -m dorac.flow

# the sector over N and corners for the datasheet, one folder a run so that a failed run leaves the others' values
MODES_CORNERS = tt ss ff
MODES_N = 8 9 10 11 12 13 14 15 16
MODES = signoff sim signoff/sweeps/modes.toml

.venv/.doc: doc/requirements.txt .venv/.done
	.venv/bin/pip install -q -r doc/requirements.txt
	touch $@

modes-sector: venv netlist .venv/.doc
	@rm -rf build/modes
	@mkdir -p build/modes
	@failed=0; \
	for corner in $(MODES_CORNERS); do \
		for n in $(MODES_N); do \
			$(MODES) sector_modes --corner $$corner --at n=$$n -j 1 --out build/modes/sector_modes/$$corner/n$$n \
				>> build/modes/sector_modes.log 2>&1 || failed=1; \
		done; \
		$(MODES) sector_resonance --corner $$corner -j 1 --out build/modes/sector_resonance/$$corner \
			>> build/modes/sector_resonance.log 2>&1 || failed=1; \
	done; \
	$(MODES) sector_mode_change --corner tt -j 1 --out build/modes/sector_mode_change/tt \
		>> build/modes/sector_mode_change.log 2>&1 || failed=1; \
	$(PYTHON) doc/modes_sector_table.py build/modes doc/modes_sector.md || failed=1; \
	$(PYTHON) doc/mode_change_plot.py build/modes/sector_mode_change/tt doc/mode_change.png || failed=1; \
	grep -h "exited with" build/modes/*.log; \
	exit $$failed

# every block bench at the crossings and skewed corners and the loop bench at two of them, CROSSING_JOBS at a time;
# a run that fails leaves its log for the table
CROSSING_JOBS ?= 2
CROSSING_CORNERS = ss_cold ff_hot_low ss_low_rc ff_high_rc sf_hot fs_hot sf_cold fs_cold
CROSSING_BENCHES = ring model pump sector dividers
LOOP_CROSSING_CORNERS = ss_cold fs_hot
CROSSING_RUNS = $(foreach corner,$(LOOP_CROSSING_CORNERS),build/crossings/loop_$(corner).log) \
	$(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)_$(corner).log))

crossings: venv netlist layout
	rm -rf build/crossings
	@mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	@echo $(patsubst build/crossings/%.log,%,$(CROSSING_RUNS)) > build/crossings/planned
	$(MAKE) -j$(CROSSING_JOBS) crossing-runs
	$(PYTHON) -m dorac.crossings_table build/crossings doc/crossings.md

crossing-runs: $(CROSSING_RUNS)

build/crossings/%.log:
	@mkdir -p build/crossings
	@run=$*; bench=$${run%%_*}; corner=$${run#*_}; \
		signoff sim signoff/sweeps/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
			--out build/crossings/$$run > $@.partial 2>&1; \
		echo "exit status $$?" >> $@.partial; mv $@.partial $@; tail -n 1 $@

# the loop's ripple run at ss with each supply group rippled alone, two ngspice runs at a time
ripple-split: venv netlist layout
	@rm -rf build/split
	@status=0; signoff sim signoff/sweeps/split.toml ripple_split --corner ss -j 1 --out build/split \
		> build/split.log 2>&1 || status=$$?; \
	tail -n 20 build/split.log; \
	$(PYTHON) -m dorac.ripple_split build/split/spec/ripple_split/ss/command.log ss doc/ripple_split.md; \
	exit $$status

clean:
	rm -rf build
