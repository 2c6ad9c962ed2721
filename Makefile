CONFIG := signoff/kirb.toml
CORNER ?= tt
JOBS ?= 8

.PHONY: all requirements sim test signoff ramp20 gamma widths joined startup-tolerance crossings characterize plots trim-yield clean layout extract layout-png

all: extract

# python packages that the benches and tests import, installed on each call because pip returns at once when they are present
requirements:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

sim: requirements all
	signoff sim $(CONFIG) stage --corner $(CORNER)

test: requirements
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

ramp20: all
	python3 benches/standalone.py benches/ramp20.sp $(CORNER) 1.8 27

gamma: all
	python3 benches/standalone.py benches/gamma.sp $(CORNER) 1.8 85

# current per micron of the bias replicas' widths against the devices that they copy
widths:
	python3 benches/standalone.py benches/widths.sp tt 1.8 27

# the stage testbench at tt on the joined netlist and on Magic's per-finger one
joined: all
	rm -rf build/joined
	mkdir -p build/joined
	for netlist in pex extracted; do \
		/usr/bin/time -f "$$netlist: %U s user, %S s system" -o build/joined/$$netlist.time \
			signoff sim $(CONFIG) stage --corner tt -D ota_netlist=build/$$netlist/kirb_ota.spice \
			--out build/joined/$$netlist > build/joined/$$netlist.log 2>&1 || { tail -20 build/joined/$$netlist.log; exit 1; }; \
		grep -h "error_pct\|offset_mv" build/joined/$$netlist.log | sed "s/^/$$netlist: /"; cat build/joined/$$netlist.time; \
	done

# the startup testbench at its own reltol and at half of it, at the three corners
startup-tolerance: all
	rm -rf build/tolerance
	mkdir -p build/tolerance
	awk '/^\.options reltol=/ { split($$2, value, "="); printf ".options reltol=%g\n", value[2] / 2; halved = 1; next } \
		{ print } END { exit !halved }' benches/startup.sp > build/tolerance/startup_half.sp
	printf '%s\n' 'include = "signoff/kirb.toml"' '[[bench]]' 'name = "startup_half"' \
		'deck = "build/tolerance/startup_half.sp"' 'post = "python3 benches/post.py startup"' 'minutes = 20' \
		> build/tolerance/half.toml
	for corner in tt ss ff; do \
		signoff sim build/tolerance/half.toml startup startup_half -j 2 --corner $$corner --out build/tolerance/$$corner \
			> build/tolerance/$$corner.log 2>&1 || { tail -20 build/tolerance/$$corner.log; exit 1; }; \
		grep -h "^startup" build/tolerance/$$corner.log; \
	done

# blocks drawn by their own scripts under layout/, each with its configuration signoff/BLOCK.toml
DRAWN := kirb_ota kirb_sampler kirb_cmfb kirb_bias kirb_trimdac kirb_clkgen

layout: $(addprefix layout-,$(DRAWN))

layout-%:
	rm -rf build/magic/$* build/gds/$*.gds
	mkdir -p build/magic/$* build/gds
	cd build/magic/$* && KIRB_GDS=$(CURDIR)/build/gds/$*.gds magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1
	test -s build/gds/$*.gds || { tail -20 build/magic/$*/magic.log; exit 1; }

extract-%: layout-%
	signoff extract signoff/$*.toml $*

# Magic's netlist of the core with the fingers of each transistor joined, which the stage testbench runs in
# about half the CPU time of the per-finger one (make joined)
extract: $(addprefix extract-,$(DRAWN))
	mkdir -p build/pex
	python3 -m kirb.netlist build/extracted/kirb_ota.spice build/pex/kirb_ota.spice

# every drawn block on one sheet, in the order of DRAWN
layout-png: layout
	$(PYTHON_EXE) doc/layout.py doc/kirb_layout.png $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))

# each block's shortest testbench once at the crossings of supply, temperature and passives
CROSSINGS := ss_hot:85 ff_cold:-20 ff_hot_low_supply:85 ff_passives_high:85 ss_passives_low:-20
CROSSING_BENCHES := stage settle gain loops boostcm noise biasramp offset

crossings: all
	status=0; for crossing in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --samples 2 -j $(JOBS) \
			--corner $${crossing%%:*} --at temp=$${crossing##*:} --out build/crossings/$${crossing%%:*} \
			> build/crossings-$${crossing%%:*}.log 2>&1 || { echo "crossings: $${crossing%%:*} missed a row"; status=1; }; \
	done; exit $$status

# datasheet figures that no row gates, at the three corners, with the trim DAC swept at tt only
DATASHEET_BENCHES := clocks powerup enable

characterize: all
	mkdir -p build/characterize
	status=0; for corner in tt ss ff; do \
		benches="$(DATASHEET_BENCHES)"; if [ $$corner = tt ]; then benches="$$benches dac"; fi; \
		signoff sim benches/datasheet.toml $$benches -j $(JOBS) --corner $$corner --out build/characterize/$$corner \
			> build/characterize/$$corner.log 2>&1 || { echo "characterize: a bench failed at $$corner"; status=1; }; \
	done; exit $$status

plots:
	python3 doc/plots.py build/signoff/kirb --characterize build/characterize --out doc/plots

# offset trim on model instances drawn from a sign-off run's offset samples
RUN ?= build/signoff/kirb

trim-yield:
	python3 -m kirb.trim_yield $(RUN)

clean:
	rm -rf build
