CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: setup layout loop bands blocks latch tuning plots test pytest signoff clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

loop bands blocks latch tuning: setup layout
	$(SIGNOFF) sim signoff/pll.toml $@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

pytest: setup
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/pll_*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

# Six runs at a time, since most benches run two or three simulations each: eight runs put a load of
# 13 to 17 on eight cores and gave the loop bench 2.0 to 2.5 times its time beside fewer runs.
SIGNOFF_JOBS ?= 6

# every configuration runs, and the first failure is the exit status
signoff: setup layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

# the unit tests run beside the sign-off, which takes most of the time
test: setup layout
	mkdir -p build
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) signoff || status=1; \
	wait $$tests || { echo "pytest failed"; status=1; }; \
	cat build/pytest.log; exit $$status

clean:
	rm -rf build

plots: layout
	$(PYTHON) doc/plots/tuning.py build/signoff/tuning-tt/spec/tuning/tt
	$(PYTHON) doc/plots/lock.py build/signoff/loop-tt/spec/loop/tt
	$(PYTHON) doc/plots/step.py build/signoff/loop-tt/spec/loop/tt
	$(PYTHON_EXE) doc/plots/layout.py pll_pfd
	$(PYTHON_EXE) doc/plots/layout.py pll_cp
	$(PYTHON_EXE) doc/plots/layout.py pll_vco
	$(PYTHON_EXE) doc/plots/layout.py pll_buf
	$(PYTHON) doc/plots/phase_noise.py build/signoff/blocks-ss_hot/spec/blocks/ss_hot "blocks bench at ss_hot, make blocks CORNER=ss_hot"

.PHONY: loop-ss-cold
# ss at 1.71 V and -40 C, where calibration picks the lowest trims
loop-ss-cold: setup layout
	$(SIGNOFF) sim signoff/pll.toml loop --corner ss_hot --at temp=-40 --out build/signoff/loop-ss-cold

.PHONY: loop-package
# the loop at tt with the supply through a package and on-chip decoupling, outside CI
loop-package: setup layout
	$(SIGNOFF) sim signoff/pll.toml loop_package --corner tt --out build/signoff/loop-package

.PHONY: logic
logic: setup
	$(SIGNOFF) sim signoff/pll.toml logic --corner tt --out build/signoff/logic-tt

.PHONY: params
# signoff sim also fails on rows that the parameter file does not need, so only a missing file stops the copy
params: setup layout
	rm -f build/signoff/params-$(CORNER)/spec/blocks/$(CORNER)/params.toml
	-$(SIGNOFF) sim signoff/pll.toml blocks --corner $(CORNER) --out build/signoff/params-$(CORNER)
	mkdir -p model/params
	cp build/signoff/params-$(CORNER)/spec/blocks/$(CORNER)/params.toml model/params/$(CORNER).toml

.PHONY: crossings
CROSSINGS := ss_cold ff_hot ff_low_hot ff_cold_rc_high ss_hot_rc_low
CROSSING_BENCHES := latch bands bandhold drift preset vmon blocks
# outside CI, one run at a time; every bench runs at every crossing, and the first failure is the exit status
crossings: setup layout
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		start=$$(date +%s); \
		$(SIGNOFF) sim bench/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
			> build/crossings/$$bench-$$corner.log 2>&1; \
		code=$$?; [ $$code -eq 0 ] || status=1; \
		echo "$$bench $$corner exit $$code after $$(( $$(date +%s) - start )) s" | tee -a build/crossings/times.txt; \
	done; done; exit $$status

.PHONY: startup
startup: setup
	$(PYTHON) tests/logic/startup.py --out build/startup --table build/startup/table.md --cases tests/cases/startup.toml
	$(PYTHON) pkg/generate.py tt

.PHONY: flow
flow: setup
	$(SIGNOFF) sim signoff/pll.toml flow --corner tt --out build/signoff/flow-tt
	$(PYTHON_EXE) doc/plots/flow_layout.py build/signoff/flow-tt/spec/flow/tt/results/sky130hd/pll_ctrl/base/6_final.gds
