PYTHON ?= python3
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := numpy scipy pytest matplotlib
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
TIME ?= /usr/bin/time

.PHONY: all response test packages

all: response

packages:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q $(PACKAGES)

# response of the filter at typical, every row of the trim bench at the nominal point
response: packages layout
	signoff sim signoff/durabiquad.toml trim --corner tt --at vdd=1.0 --at temp=27 --at input_cm=0.5 -j 1 --out build/response
	@cat build/response/spec/trim/*/command.log

# Each configuration's CPU time, user plus system of signoff and every simulation it starts, is printed after
# its run, since CI's budget is set in CPU time.
test: packages layout
	$(PYTHON) -m pytest -q tests
	@for configuration in $(CONFIGURATIONS); do \
		echo "signoff run $$configuration"; \
		$(TIME) -f "cpu time of $$configuration: %U s user, %S s system, %e s wall" signoff run $$configuration || exit 1; \
	done

# drawn blocks, leaves first since the top reads their GDS
# The layers that Magic leaves out of rhigh are added to the OTA before the top reads it.
BLOCKS := ota bias cap_x cap_y durabiquad
RHIGH_BLOCKS := ota
.PHONY: layout rules
layout:
	@mkdir -p build/layout
	@for block in $(BLOCKS); do \
		rm -f build/layout/$$block.gds build/layout/$$block.lef; \
		echo "magic layout/$$block.tcl"; \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl </dev/null >build/layout/$$block.log 2>&1; \
		test -f build/layout/$$block.gds || { grep -i error build/layout/$$block.log; exit 1; }; \
		case " $(RHIGH_BLOCKS) " in *" $$block "*) $(LAYOUT_PYTHON) layout/rhigh_layers.py build/layout/$$block.gds || exit 1;; esac; \
	done
	@test -f build/layout/durabiquad.lef || { echo "magic wrote no build/layout/durabiquad.lef"; exit 1; }

# route capacitances of the drawn top for cells/loads.spice: the flat extraction of the macro less each
# leaf's own, as signoff extracts them
.PHONY: routes
routes: layout
	signoff extract signoff/macro.toml durabiquad
	@for leaf in ota bias cap_x cap_y; do signoff extract signoff/$$leaf.toml $$leaf || exit 1; done
	$(PYTHON) layout/routes.py --run "make routes on the layout of $$(git log -1 --format=%h -- layout)"

# signoff's density rules on the drawn top, outside CI: metal fill belongs to the chip
.PHONY: density
density: layout
	@printf '%s\n' 'include = "signoff/macro.toml"' '[[cell]]' 'name = "durabiquad"' 'density = true' >build/density.toml
	signoff run build/density.toml --only drc

# the sampler kinds that return their plates, which carry no row, at the three corners, outside CI
.PHONY: samplers
samplers: packages layout
	signoff sim signoff/durabiquad.toml sampler_reset --corner tt,slow_cold,fast_hot -j $(or $(JOBS),3) --out build/samplers
	@cat build/samplers/spec/sampler_reset/*/command.log

# shortest benches at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: packages
	$(PYTHON) -m benches.crossings --jobs $(or $(JOBS),4) --out build/crossings

# the project's own measure of LU.b and the wide-line spaces, which fails on a miss; signoff runs it as a bench too
rules: layout
	$(LAYOUT_PYTHON) layout/rules.py $(BLOCKS:%=build/layout/%.gds)

# the datasheet's curves and the model's long records, outside CI
.PHONY: plots
plots: packages layout
	$(PYTHON) -m benches.plots --jobs $(or $(JOBS),4) --out build/plots --doc doc | tee build/plots.txt

# disturbance of vcm and both nodes when the trim code steps between 7 and 8, at three corners, outside CI
.PHONY: codestep
codestep: packages layout
	signoff sim signoff/durabiquad.toml codestep --corner tt,slow_cold,fast_hot -j 3 --out build/codestep
	@for corner in tt slow_cold fast_hot; do echo "* corner $$corner"; cat build/codestep/spec/codestep/$$corner/command.log; done

# rejection of input common mode for three mismatch samples at typical, for the datasheet, outside CI
# Its sampled row goes into a configuration of its own under build/, since CI runs every row in signoff/.
.PHONY: cm_mismatch
cm_mismatch: layout
	@printf '%s\n' 'include = "signoff/durabiquad.toml"' '[[spec]]' 'name = "cm_rejection_mismatch"' \
		'figure = "cm_rejection.rejection_db"' 'unit = "dB"' 'samples = 3' 'stretch = true' \
		'about = "as cm_rejection, for three mismatch samples at typical"' >build/cm_mismatch.toml
	signoff sim build/cm_mismatch.toml cm_rejection --corner tt -j 2 --out build/cm_mismatch

# pictures of the drawn OTA and of the macro for the documents
.PHONY: picture
picture: layout
	$(LAYOUT_PYTHON) layout/picture.py build/layout/ota.gds doc/ota_layout.png
	$(LAYOUT_PYTHON) layout/picture.py build/layout/durabiquad.gds doc/durabiquad_layout.png
