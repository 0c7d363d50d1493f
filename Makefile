PYTHON ?= .venv/bin/python
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS = $(wildcard xschem/*.sch)
NETLISTS = $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: all netlist layout venv test signoff loop loop-whole logic-params logic logic-timing crossings crossing-runs clean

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

test: venv netlist layout
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; done

signoff: venv netlist layout
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; done

loop: venv netlist layout
	signoff sim signoff/dorac.toml loop --corner tt

# the whole transistor loop from presets, about an hour of CPU; not run by CI
loop-whole: venv netlist layout
	DORAC_LOOP_WHOLE=1 signoff sim signoff/dorac.toml loop --corner tt --out build/signoff/loop-whole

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

# shortest benches at the crossings, two at a time; a run that fails leaves its log for the table
CROSSING_CORNERS = ss_cold ff_hot_low ss_low_rc ff_high_rc
CROSSING_BENCHES = ring model pump sector dividers
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)_$(corner).log))

crossings: venv netlist layout
	rm -rf build/crossings
	@mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	$(MAKE) -j2 crossing-runs
	$(PYTHON) -m dorac.crossings_table build/crossings doc/crossings.md

crossing-runs: $(CROSSING_RUNS)

build/crossings/%.log:
	@mkdir -p build/crossings
	@run=$*; bench=$${run%%_*}; corner=$${run#*_}; \
		signoff sim signoff/sweeps/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
			--out build/crossings/$$run > $@.partial 2>&1; \
		echo "exit status $$?" >> $@.partial; mv $@.partial $@; tail -n 1 $@

clean:
	rm -rf build
