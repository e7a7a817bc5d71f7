# festoon-path build

PDK ?= sky130A
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; point it at the folder that holds $(PDK))
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

LEAF_GDS = build/gds/tap_strip.gds build/gds/nfet_switch.gds build/gds/res_unit.gds build/gds/delay_cell.gds build/gds/switch_driver.gds build/gds/mim_unit.gds build/gds/swing_regulator.gds
LEAF_SOURCES = $(wildcard layout/leaf/*.mag) layout/tile/ring.tcl layout/tile/leaves.tcl
BLOCK_GDS = build/gds/switch_row.gds build/gds/npath_filter.gds
BLOCK_SOURCES = $(wildcard layout/leaf/*.mag) $(wildcard layout/tile/*.tcl) layout/tile/npath_order.txt params/npath_filter.tcl

.PHONY: all blocks test tests checks ring-check centroid-check wiring supplies startup wiring-test signoff sizing attempt switch_driver swing_regulator clean

all: $(LEAF_GDS) $(BLOCK_GDS)

blocks: $(BLOCK_GDS)

# leaves
$(LEAF_GDS) &: $(LEAF_SOURCES)
	@mkdir -p build/log
	$(MAGIC) layout/tile/leaves.tcl </dev/null >build/log/leaves.txt 2>&1 || { grep 'leaves:' build/log/leaves.txt; exit 1; }
	@grep 'leaves:' build/log/leaves.txt
	@for gds in $(LEAF_GDS); do test -s $$gds || { echo "missing $$gds"; exit 1; }; done

# blocks tiled from the leaves
build/gds/%.gds: $(BLOCK_SOURCES)
	@mkdir -p build/log
	BLOCK=$* $(MAGIC) layout/tile/blocks.tcl </dev/null >build/log/blocks_$*.txt 2>&1 || { grep 'blocks:' build/log/blocks_$*.txt; exit 1; }
	@grep 'blocks:' build/log/blocks_$*.txt
	@test -s $@ || { echo "missing $@"; exit 1; }

# switch driver core and schematic at the sizes of params/npath_filter.tcl
switch_driver:
	@mkdir -p build/log
	$(MAGIC) layout/leaf/switch_driver_draw.tcl </dev/null >build/log/switch_driver_draw.txt 2>&1; \
	grep 'switch_driver_draw:' build/log/switch_driver_draw.txt; grep -q 'switch_driver_draw: wrote' build/log/switch_driver_draw.txt

# swing regulator core at the sizes of params/npath_filter.tcl
swing_regulator:
	@mkdir -p build/log
	$(MAGIC) layout/leaf/swing_regulator_draw.tcl </dev/null >build/log/swing_regulator_draw.txt 2>&1; \
	grep 'swing_regulator_draw:' build/log/swing_regulator_draw.txt; grep -q 'swing_regulator_draw: wrote' build/log/swing_regulator_draw.txt

# sizing study, which writes params/ and doc/sizing.md
sizing: all
	tclsh sizing/sizing.tcl study

# fourth attempt on clock power, which writes its section of doc/sizing.md
attempt: all
	tclsh sizing/sizing.tcl attempt

# project tests
tests: all
	tests/run

# stand-ins for what signoff's lvs does not judge: the tap strip, which
# holds no device, and the resistor unit's body, which lvs does not compare
checks: all
	LVS_CELL=tap_strip LVS_LAYOUT=build/gds/tap_strip.gds LVS_SCHEMATIC=netlist/tap_strip.spice \
	LVS_RUN=build/checks/tap_strip $(MAGIC) checks/deviceless_lvs.tcl </dev/null >build/log/tap_strip_lvs.txt 2>&1 \
	&& grep -q 'deviceless_lvs: tap_strip: PASS' build/log/tap_strip_lvs.txt \
	&& grep 'deviceless_lvs:' build/log/tap_strip_lvs.txt \
	|| { grep 'deviceless_lvs:' build/log/tap_strip_lvs.txt; exit 1; }
	checks/resistor_size.sh build/gds/res_unit.gds res_unit netlist/res_unit.spice build/checks/res_unit

# guard ring around every cell but the tap strip
ring-check: all
	bash checks/ring_check.sh

# common-centroid order of the filter's MiM array as built
centroid-check: all
	tclsh checks/centroid_check.tcl build/mag/npath_filter_body.mag

# wiring of the filter's paths and its tap and gate wires, from the netlist
# that `signoff run signoff/festoon.toml --only drawn` extracts with resistance
wiring:
	tclsh checks/filter_wiring.tcl --report doc/wiring.md build/signoff/festoon/netlists/npath_filter.spice

# resistance that each phase driver sees on its supplies, from the netlist
# of the switch row that the same run extracts with resistance
supplies:
	tclsh checks/supply_wiring.tcl build/signoff/festoon/netlists/switch_row.spice

# start-up of the swing regulator from a ramp of vdd_drv at every crossing
# of the long form, on the regulator that signoff extracts
startup:
	tclsh checks/regulator_startup.tcl --long --workers 8 build/signoff/festoon/netlists/swing_regulator.spice

# the wiring and supply checks on the extracted cells, after signoff has
# extracted them
wiring-test:
	tclsh tests/filter_wiring_netlist_test.tcl
	tclsh tests/supply_wiring_netlist_test.tcl

signoff: all
	signoff run signoff/festoon.toml

test: tests checks ring-check centroid-check signoff wiring-test

clean:
	rm -rf build
