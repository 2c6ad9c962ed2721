CONFIG := signoff/kirb.toml
CORNER ?= tt

.PHONY: all sim test signoff ramp20 gamma clean layout layout-png

all: layout
	mkdir -p build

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

layout-png: layout
	$(PYTHON_EXE) doc/layout.py build/gds/kirb_ota.gds doc/kirb_ota_layout.png

clean:
	rm -rf build
