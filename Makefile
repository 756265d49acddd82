# SIECAR make targets. signoff runs every simulation; these targets only
# choose what it runs.

CONFIG := signoff/siecar.toml
SIGNOFF := signoff
TCLSH := tclsh
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
DECKS := tuning settling stability dnl startup

.PHONY: typ corners model cal sweeps logic flow layout antenna picture crossings datasheet check test clean

CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/siecar_*.tcl))
GDS := $(CELLS:%=build/layout/%.gds)

# MAIN JOB
typ: $(GDS)
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

corners: $(GDS)
	$(SIGNOFF) sim $(CONFIG) $(DECKS) pattern --corner $(CORNERS)

# MODEL
model: $(GDS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS)

cal: $(GDS)
	$(SIGNOFF) sim $(CONFIG) cal --corner $(CORNERS)

# Every corner's table is kept under results/sweeps, a failed run's too,
# before the target reports the failure.
sweeps: $(GDS)
	@status=0; $(SIGNOFF) sim benches/sweeps.toml sweeps --corner $(CORNERS) || status=$$?; \
	$(TCLSH) scripts/sweeps.tcl collect build/signoff/sweeps.sim.sweeps/spec/sweeps results/sweeps \
	  "make sweeps (signoff sim benches/sweeps.toml sweeps --corner $(CORNERS))" && exit $$status

# LOGIC
logic:
	$(TCLSH) scripts/logic.tcl build/logic

# The flow bench reads the analog macro's LEF to check that the two abut.
flow: build/layout/siecar_top.gds
	$(TCLSH) flow/run.tcl build/flow

# LAYOUT
# Each block is drawn by its own script in a fresh folder, because Magic
# writes into its working folder.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "no $*.gds"; exit 1; }
	cp build/layout/$*/$*.gds $@

# The macro reads the four drawn blocks, and Magic writes its LEF beside
# its GDS.
BLOCKS := core restorer driver tank

build/layout/siecar_top.gds: layout/siecar_top.tcl layout/draw.tcl $(BLOCKS:%=build/layout/siecar_%.gds)
	rm -rf build/layout/siecar_top
	mkdir -p build/layout/siecar_top
	cd build/layout/siecar_top && $(MAGIC) ../../../layout/siecar_top.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/siecar_top/siecar_top.gds -a -s build/layout/siecar_top/siecar_top.lef || { tail -20 build/layout/siecar_top/magic.log; echo "no siecar_top.gds or .lef"; exit 1; }
	cp build/layout/siecar_top/siecar_top.lef build/layout/siecar_top.lef
	cp build/layout/siecar_top/siecar_top.gds $@

layout:
	rm -f $(GDS)
	$(MAKE) $(GDS)

# Magic's antenna check on every drawn cell, each in its own folder. A
# violation fails the target, and so does a log that the reader cannot take
# for a whole run.
antenna: $(GDS)
	@status=0; for cell in $(CELLS); do \
	  rm -rf build/antenna/$$cell && mkdir -p build/antenna/$$cell || exit 1; \
	  ( cd build/antenna/$$cell && ANTENNA_CELL=$$cell $(MAGIC) ../../../scripts/antenna.tcl > antenna.log 2>&1 < /dev/null ) \
	    || { echo "$$cell: magic exited with status $$?"; status=1; }; \
	done; \
	$(TCLSH) scripts/antenna_read.tcl $(CELLS:%=build/antenna/%/antenna.log) || status=1; \
	exit $$status

picture: layout
	@for cell in $(CELLS); do \
	  klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/layout/$$cell.png || exit 1; \
	done

# Block benches at the crossings of the specification's ranges, outside CI.
crossings: layout
	$(SIGNOFF) sim benches/crossings.toml $(DECKS) driver driver_loop modes drive --samples 0 --corner ss_lowrc_cold,ss_lowrc_hot,ff_highrc_low_hot,ff_highrc_high_cold

# DATASHEET
# Written from the last sign-off run of every configuration, which a fresh
# tree makes first. The datasheet also writes the README's results and pin
# tables. It fails on a missing part unless PARTIAL=1 lists it instead.
RUNS := $(patsubst signoff/%.toml,build/signoff/%/report.json,$(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml)))

datasheet: $(RUNS)
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	$(TCLSH) scripts/datasheet.tcl $(if $(PARTIAL),-partial)

build/signoff/%/report.json: | $(GDS)
	-$(SIGNOFF) run signoff/$*.toml

# TESTS AND SIGN-OFF
test:
	$(TCLSH) tests/all.tcl

# The block and macro configurations run beside the whole IP's, whose
# faults and last corners leave cores idle; their logs follow its own.
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

check: test layout antenna
	@rm -rf build/check && mkdir -p build/check; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; \
	echo "signoff run $(CONFIG)"; status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/check/$$name.log; \
	  test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || { echo "$$config did not pass"; status=1; }; \
	done; \
	exit $$status

clean:
	rm -rf build
