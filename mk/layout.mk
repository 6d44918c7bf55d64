# Drawn blocks: GDS, and the kit's KLayout DRC and LVS with the own rule check
#
# The kit's LVS extracts ntap1 and ptap1 as devices and wants M, C and R cards, so each block
# is compared against a copy of its schematic with bulks on the tap nets, the taps added with
# their drawn area and perimeter, and the wire loads and dummy capacitors left out. It keeps
# shorted dummy transistors, whose bulk is the substrate net, so those are added like the taps.

PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
LAYOUT_BLOCKS := cap_array chopper_in chopper_fb cmfb ota

# tap rows as drawn, with their drawn area and perimeter, and shorted dummies
LVS_TAPS_chopper_in := Rtapn vdd well ntap1 a=17.12p p=36.24u;Rtapp vss sub ptap1 a=17.12p p=36.24u
LVS_TAPS_chopper_fb := Rtapn vdd well ntap1 a=13.04p p=28.08u;Rtapp vss sub ptap1 a=13.04p p=28.08u
# the input pair sits in its own well on tail, and the kit's LVS keeps shorted dummies
LVS_TAPS_ota := Rtapn vdd well ntap1 a=207p p=418u;Rtapt tail wellt ntap1 a=25.18p p=52.36u;\
  Rtapp vss sub ptap1 a=207p p=418u;Mdsink vss vss vss sub sg13_lv_nmos w=11.8u l=5u;\
  Mdpair tail tail tail wellt sg13_lv_pmos w=20u l=0.5u;Mdmirror vdd vdd vdd well sg13_lv_pmos w=24u l=2u;\
  Mdpsc vdd vdd vdd well sg13_lv_pmos w=2u l=0.5u
LVS_TAPS_cmfb := Rtapn vdd well ntap1 a=24.3p p=50.6u;Rtapp vss sub ptap1 a=24.3p p=50.6u;\
  Mdt1 vss vss vss sub sg13_lv_nmos w=3u l=5u;Mdt2 vss vss vss sub sg13_lv_nmos w=3u l=5u;\
  Mdn1 vss vss vss sub sg13_lv_nmos w=10u l=0.5u ng=2;Mdn2 vss vss vss sub sg13_lv_nmos w=10u l=0.5u ng=2

.PHONY: layout layout-check layout-rules extracted wires

# Magic's extraction of the drawn transistor blocks with the fingers merged, which the whole IP
# simulates
MERGED_BLOCKS := chopper_in chopper_fb ota cmfb

layout:
	$(PYTHON_EXE) layout/draw_core.py

layout-check: $(LAYOUT_BLOCKS:%=layout-check-%)

extracted: layout
	mkdir -p build/extracted/merged
	for block in $(MERGED_BLOCKS); do \
	  signoff extract signoff/$$block.toml $$block --to build/extracted/magic || exit 1; \
	  python3 layout/merge_fingers.py build/extracted/magic/$$block.spice circuits/$$block.spice \
	    build/extracted/merged/$$block.spice || exit 1; \
	done

# wire estimates between the drawn blocks, from their pins; the output is committed
wires: layout
	$(PYTHON_EXE) circuits/gen_core_wires.py

# the own rule script alone, for CI; signoff runs the kit's DRC and LVS there
layout-rules: layout
	for block in $(LAYOUT_BLOCKS); do $(PYTHON_EXE) layout/check_rules.py build/layout/$$block.gds --topcell $$block || exit 1; done

.PRECIOUS: build/lvs/%.cdl

build/lvs/%.cdl: circuits/%.spice mk/layout.mk
	mkdir -p $(@D)
	sed -e '/cparasitic/d' -e '/ vss vss cap_cmim/d' \
	    -e 's/^x\([^ ]*\) \(.*cap_cmim\)/C\1 \2/' \
	    -e 's/^x\([^ ]*\) \([^ ]* [^ ]*\) [^ ]* rhigh/R\1 \2 sub rhigh/' \
	    -e 's/^x\([^ ]*\) \([^ ]* [^ ]* [^ ]*\) [^ ]* sg13_lv_nmos/M\1 \2 sub sg13_lv_nmos/' \
	    -e 's/^x\([^ ]*\) \([^ ]* [^ ]* [^ ]*\) tail sg13_lv_pmos/M\1 \2 wellt sg13_lv_pmos/' \
	    -e 's/^x\([^ ]*\) \([^ ]* [^ ]* [^ ]*\) [^ ]* sg13_lv_pmos/M\1 \2 well sg13_lv_pmos/' $< \
	  | awk -v taps='$(LVS_TAPS_$*)' '/^\.ends/ { n = split(taps, tap, "; *"); for (i = 1; i <= n; i++) print tap[i] } { print }' > $@

# One thread each, one check at a time. The density rules are left out because they judge a
# whole chip and fail on any small block. The kit's LVS appends to its log in the run folder and
# reads PASS from any earlier run there, so both run folders start empty.
layout-check-%: build/lvs/%.cdl layout
	rm -rf build/drc/$* build/lvs/$*
	mkdir -p build/drc
	$(PYTHON_EXE) $(KLAYOUT_TECH)/drc/run_drc.py --path=build/layout/$*.gds --topcell=$* --mp=1 \
	  --no_density --run_dir=build/drc/$* > build/drc/$*.log 2>&1 || (tail -3 build/drc/$*.log; false)
	$(PYTHON_EXE) $(KLAYOUT_TECH)/lvs/run_lvs.py --layout=build/layout/$*.gds --netlist=$< \
	  --run_dir=build/lvs/$* --topcell=$* > build/lvs/$*.log 2>&1 || (tail -3 build/lvs/$*.log; false)
	grep -q 'Comparison mode: PASS' build/lvs/$*.log
	$(PYTHON_EXE) layout/check_rules.py build/layout/$*.gds --topcell $*

doc/plots/core_layout.png: layout/draw_core.py
	$(PYTHON_EXE) layout/draw_core.py
	$(PYTHON_EXE) layout/draw_core.py --picture $@
