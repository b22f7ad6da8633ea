# dawnring-sizer

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

POINT = design/sensor.point
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TSPC = design/tspc.point
LAYOUT = layout/leaf.tcl layout/tile.tcl layout/tspc.tcl layout/rows.tcl layout/build.tcl lib/point.tcl $(POINT) $(TSPC)

.PHONY: all build netlists unit test test-optimiser bench-optimiser optimise crossings clean

# Main job: layouts and netlists of the design point, then the ring bench at tt
all: build
	bin/dawnring ring

build: build/gds/ring.gds build/cells/ring.spice

build/gds/ring.gds: $(LAYOUT)
	@mkdir -p build
	$(MAGIC) layout/build.tcl < /dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }

build/cells/ring.spice: layout/netlist.tcl lib/point.tcl $(POINT) $(TSPC)
	tclsh layout/netlist.tcl $(POINT) build/cells

# Rewrites the committed schematics after a change of the point or the netlister
netlists:
	tclsh layout/netlist.tcl $(POINT) cells

unit:
	tclsh tests/all.tcl

# The optimiser's proof tests alone, as the planted optimiser faults run them
test-optimiser:
	tclsh tests/all.tcl tests 'optimise*.test'

# Hit rates of the descent and of random search on the proof's cases and seeds
bench-optimiser:
	tclsh benches/optimiser.tcl

# Sizing run on schematics; writes design/sensor.point only with WRITE=--write
optimise:
	bin/dawnring optimise $(WRITE)

# Ring and sensor benches at ss and 0 C, ff and 100 C, and ff and 100 C at
# 1.71 V, outside CI, JOBS runs at once
JOBS = 2
crossings: build
	JOBS=$(JOBS) tclsh benches/crossings.tcl runs/crossings.csv

test: build unit
	signoff run signoff/sensor.toml; status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
