CONFIG := signoff/kirb.toml
CORNER ?= tt
JOBS ?= 8

.PHONY: all sim test signoff ramp20 gamma crossings characterize plots trim-yield clean layout extract layout-png

all: extract

sim: all
	signoff sim $(CONFIG) stage --corner $(CORNER)

test:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

ramp20: all
	python3 benches/standalone.py benches/ramp20.sp $(CORNER) 1.8 27

gamma: all
	python3 benches/standalone.py benches/gamma.sp $(CORNER) 1.8 85

layout:
	rm -rf build/magic build/gds/kirb_ota.gds
	mkdir -p build/magic build/gds
	cd build/magic && KIRB_GDS=$(CURDIR)/build/gds/kirb_ota.gds magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/kirb_ota.tcl < /dev/null > magic.log 2>&1
	test -s build/gds/kirb_ota.gds || { tail -20 build/magic/magic.log; exit 1; }

# Magic's netlist with the fingers of each transistor joined, which simulates three times faster
extract: layout
	signoff extract signoff/kirb_ota.toml kirb_ota
	mkdir -p build/pex
	python3 -m kirb.netlist build/extracted/kirb_ota.spice build/pex/kirb_ota.spice

layout-png: layout
	$(PYTHON_EXE) doc/layout.py build/gds/kirb_ota.gds doc/kirb_ota_layout.png

# each block's shortest testbench once at the crossings of supply, temperature and passives
CROSSINGS := ss_hot:85 ff_cold:-20 ff_hot_low_supply:85 ff_passives_high:85 ss_passives_low:-20
CROSSING_BENCHES := stage settle gain loops noise biasramp offset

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
