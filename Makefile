# kasadcdriver

CONFIG := signoff/kasadcdriver.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,ss_cold,ss_hot,ff_hot
# Our own Python environment, so the commands work where the system Python refuses pip.
# The configurations call the same interpreter by this path.
PYTHON := .venv/bin/python

# The main job: every view built from source, then the driver at typical (function, DC
# transfer and step settling) on the extracted layout.
all: $(PYTHON) views model
	signoff sim $(CONFIG) func dc step --corner tt --samples 0

views: gds lef integration

$(PYTHON): requirements.txt
	rm -rf .venv
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt \
		|| { rm -rf .venv; exit 1; }
	touch $@

# the Verilog-A model, compiled for ngspice
model: build/model/kasadcdriver.osdi

build/model/kasadcdriver.osdi: model/kasadcdriver.va
	mkdir -p build/model
	openvaf $< -o $@

.PHONY: all views gds lef integration antenna model test pytest signoff cover cover-check oneoff r6-source crossings schematic mismatch layout-png plots clean

# The script runs in an empty folder: Magic reads a stale .mag in place of drawing it.
# One Magic run per cell: a second gds write in one session drops the rpm implant.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := fda_core bias_pd kasadcdriver
gds:
	rm -rf build/gds
	mkdir -p build/gds
	for cell in $(DRAWN); do \
		(cd build/gds && CELL=$$cell $(MAGIC) ../../layout/kasadcdriver.tcl < /dev/null > $$cell.log 2>&1) \
			|| { tail -20 build/gds/$$cell.log; exit 1; }; \
		test -s build/gds/$$cell.gds || { tail -20 build/gds/$$cell.log; echo "error: no $$cell.gds"; exit 1; }; \
	done

# the macro's LEF abstract
lef: gds
	rm -rf build/lef
	mkdir -p build/lef
	cd build/lef && $(MAGIC) ../../layout/lef.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s build/lef/kasadcdriver.lef || { tail -20 build/lef/magic.log; exit 1; }

# The macro in the microcontroller's flow: Yosys takes the Verilog view as a blackbox inside
# a wrapper, and OpenROAD places the macro among standard-cell rows, lands a met4/met5 power
# grid on its ring and routes the signal nets to die pins. The script prints one "check"
# line per figure and exits non-zero on any failed check.
integration: lef
	rm -rf build/integration
	mkdir -p build/integration
	yosys -q -l build/integration/yosys.log -p "read_verilog cells/kasadcdriver.v; \
		read_verilog tests/cases/kasadcdriver_wrapper.v; hierarchy -check -top kasadcdriver_wrapper; \
		write_verilog -noattr build/integration/kasadcdriver_wrapper.v"
	openroad -exit -no_init layout/integration.tcl > build/integration/openroad.log 2>&1 \
		|| { cat build/integration/openroad.log; exit 1; }
	! grep -E "^\[ERROR" build/integration/openroad.log
	grep -qx "integration passed" build/integration/openroad.log || { cat build/integration/openroad.log; exit 1; }
	grep -E "^\[WARNING|^check " build/integration/openroad.log

# Magic's antenna check on the whole macro, which signoff does not run
antenna: gds
	rm -rf build/antenna
	mkdir -p build/antenna
	cd build/antenna && $(MAGIC) ../../layout/antenna.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	grep -q "antennacheck finished" build/antenna/magic.log || { tail -20 build/antenna/magic.log; exit 1; }
	! grep -A3 "Antenna violation" build/antenna/magic.log
	@echo "antenna check: no violation"

test: $(PYTHON) pytest views antenna model signoff cover-check
	@echo "== signoff/pending"
	@cat signoff/pending

# the measurement tests, and the tests of the built LEF
pytest: $(PYTHON) lef
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON)
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

# one-off runs of the design review, recorded in doc/design_review.rst
oneoff: r6-source
	signoff sim benches/oneoff.toml r1_imbalance r2_low_start --corner $(CORNERS)
	signoff sim benches/oneoff.toml r19_switch --corner ss_cold --samples 50
	signoff sim benches/oneoff.toml r19_switch --corner $(CORNERS) --samples 0

# The capacitance that the whole macro adds to the core's own nodes (the metal5 cover, the
# ring, the top-level wiring), which the loop benches include: written from the two
# extractions, and checked against them after CI's signoff runs.
cover: gds $(PYTHON)
	signoff run signoff/fda_core.toml --only pex
	signoff run signoff/kasadcdriver_top.toml --only pex
	$(PYTHON) benches/cover_caps.py > benches/cover.spice

cover-check: $(PYTHON)
	$(PYTHON) benches/cover_caps.py > build/cover.spice
	diff benches/cover.spice build/cover.spice

r6-source: gds $(PYTHON)
	signoff sim $(CONFIG) dc --corner tt --samples 0
	signoff sim $(CONFIG) dc --corner tt --samples 0 --at rsrc=0.001

# crossing corners outside the locked four, recorded in doc/corner_crossings.md
CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot,ff_cold,ss_cold_rc_low,ss_hot_rc_low,ff_hot_low_rc_high
crossings: gds $(PYTHON)
	signoff sim benches/crossings.toml det mode_change --corner $(CROSSINGS) --samples 0
	signoff sim benches/crossings.toml func dc step wake startup dm_loop cm_loop --corner $(CROSSINGS) --samples 0 \
		--at gain1=0,1

# the layout plot in the README, drawn from the GDS by KLayout
layout-png: gds
	$(PYTHON_EXE) doc/plots/layout.py build/gds/kasadcdriver.gds doc/plots/kasadcdriver_layout.png

# every bench on the schematic at the locked corners, beside the extracted figures in doc/extracted.md
schematic: $(PYTHON)
	signoff sim $(CONFIG) func dc step wake startup supply dm_loop cm_loop det noise model --corner $(CORNERS) --schematic

# 200 fixed-seed mismatch samples, recorded in doc/mismatch.md
mismatch: gds $(PYTHON)
	signoff sim $(CONFIG) dc det --corner tt,ss_cold --samples 200
	$(PYTHON) -m measure.spread build/signoff/kasadcdriver.sim.dc+det/spec/values.csv cm_error det_mismatch

# the datasheet's plots, from the output folder of signoff run on the project configuration
plots: gds $(PYTHON)
	$(PYTHON) doc/plots/datasheet.py build/signoff/kasadcdriver

clean:
	rm -rf build spec
