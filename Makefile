# Bovra pad-ring library

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# ngspice's OpenMP runtime spins while it waits; with more runs than cores
# (signoff's benches side by side on two) three runs took 209 s where
# they take 9 s with a passive wait
export OMP_WAIT_POLICY := PASSIVE
PYTHON ?= python3
# The kit's PCell library writes fixed-name files into the temporary
# folder, so each KLayout run gets its own and parallel runs do not race.
KLAYOUT = mkdir -p build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) klayout -zz

CELLS := bovra_termination bovra_clamp_lv bovra_clamp_hv bovra_clamp_bus bovra_pad_pair bovra_secondary_clamp bovra_cml_bias \
  bovra_cml_buffer bovra_cml_to_cmos
ORIENTATIONS := r0 my
ARRAYS := $(foreach cell,$(CELLS:bovra_%=%),$(foreach orientation,$(ORIENTATIONS),bovra_edge_$(cell)_$(orientation)))

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
ARRAY_GDS := $(ARRAYS:%=build/gds/%.gds)
# slice arrays of our own cells, in slice order
SLICES := bovra_slice
SLICE_CELLS_bovra_slice := bovra_clamp_bus bovra_pad_pair bovra_termination bovra_secondary_clamp bovra_cml_bias \
  bovra_cml_buffer bovra_cml_to_cmos
SLICE_GDS := $(SLICES:%=build/gds/%.gds)

SLICE_RC := build/slice_rc/bovra_slice.spice

.PHONY: all layout lef arrays slice-rc liberty verilog test unit rails rules signoff review compare kitzap bondpad clean
.DELETE_ON_ERROR:

all: layout lef arrays slice-rc liberty verilog

layout: $(GDS)
lef: $(LEF)
arrays: $(ARRAY_GDS) $(SLICE_GDS)

# LAYOUT
build/gds/%.gds: layout/%.rb layout/ring.rb layout/tracks.json
	@mkdir -p $(@D)
	$(KLAYOUT) -rd out=$@ -r $<

# cells drawn by the clamp generator
$(filter build/gds/bovra_clamp_%,$(GDS)): layout/clamp.rb

# LEF ABSTRACTS
build/lef/%.lef: build/gds/%.gds bovra/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m bovra.lef $< -o $@

# EDGE ARRAYS
# each cell between two of the kit's 1 um fillers, with the array's netlist
define edge_array
build/gds/bovra_edge_$(1)_$(2).gds build/schematic/bovra_edge_$(1)_$(2).spice &: build/gds/bovra_$(1).gds layout/edge_array.rb layout/ring.rb layout/tracks.json
	@mkdir -p build/gds build/schematic
	$$(KLAYOUT) -rd cell=bovra_$(1) -rd orientation=$(2) -rd out=build/gds/bovra_edge_$(1)_$(2).gds \
	  -rd netlist=build/schematic/bovra_edge_$(1)_$(2).spice -r layout/edge_array.rb
endef
$(foreach cell,$(CELLS:bovra_%=%),$(foreach orientation,$(ORIENTATIONS),$(eval $(call edge_array,$(cell),$(orientation)))))

# SLICE ARRAYS
# the cells abutted in slice order, with the array's netlist
comma := ,
empty :=
space := $(empty) $(empty)
define slice_array
build/gds/$(1).gds build/schematic/$(1).spice &: $(SLICE_CELLS_$(1):%=build/gds/%.gds) layout/slice_array.rb layout/ring.rb layout/tracks.json
	@mkdir -p build/gds build/schematic
	$$(KLAYOUT) -rd name=$(1) -rd cells=$(subst $(space),$(comma),$(SLICE_CELLS_$(1))) -rd out=build/gds/$(1).gds \
	  -rd netlist=build/schematic/$(1).spice -r layout/slice_array.rb
endef
$(foreach slice,$(SLICES),$(eval $(call slice_array,$(slice))))

# THE SLICE ARRAY'S RC EXTRACTION
# Magic's rc extraction of the array without its Dn strips, with the Dn
# diodes of its c extraction put back; signoff takes it as the array's own
slice-rc: $(SLICE_RC)

$(SLICE_RC): build/gds/bovra_slice.gds build/schematic/bovra_slice.spice bovra/slice_rc.py bovra/netlist.py
	$(PYTHON) -m bovra.slice_rc build/gds/bovra_slice.gds build/schematic/bovra_slice.spice \
	  --work build/slice_rc/work -o $@

# LIBERTY AND VERILOG DELAYS
# bovra_cml_buffer and bovra_cml_to_cmos characterised on their extractions
# at the four corners, and their Verilog models' delays from the typical corner
CORNERS := tt ss ff ffhot
LIBERTY := $(CORNERS:%=build/liberty/bovra_%.lib)
MODELS := bovra_cml_buffer bovra_cml_to_cmos
liberty: $(LIBERTY)
verilog: $(MODELS:%=build/verilog/%.v)

$(LIBERTY) &: build/gds/bovra_cml_buffer.gds build/gds/bovra_cml_bias.gds build/gds/bovra_cml_to_cmos.gds \
  schematic/bovra_cml_buffer.spice schematic/bovra_cml_bias.spice schematic/bovra_cml_to_cmos.spice bovra/charlib.py \
  bovra/spice.py
	signoff extract signoff/bovra.toml bovra_cml_buffer bovra_cml_bias bovra_cml_to_cmos --out build/liberty/extract \
	  --to build/liberty/netlists
	$(PYTHON) -m bovra.charlib --netlists build/liberty/netlists --out build/liberty --work build/liberty/runs --workers 2 \
	  --converter

build/verilog/%.v: build/liberty/bovra_tt.lib bovra/verilog_delays.py
	$(PYTHON) -m bovra.verilog_delays $< -o $@ --source liberty/bovra_tt.lib --cell $*

# CHECKS
# unit tests, rail traces, the stand-in rules and both sign-off runs all run; any
# failure fails the target
test: all
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(PYTHON) -m bovra.railtrace $(ARRAY_GDS) $(SLICE_GDS:%=--slice %) || status=1; \
	$(PYTHON) -m bovra.rules_standin $(GDS) $(ARRAY_GDS) $(SLICE_GDS) || status=1; \
	signoff run signoff/bovra.toml || status=1; \
	signoff run signoff/ring.toml || status=1; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

rails: arrays
	$(PYTHON) -m bovra.railtrace $(ARRAY_GDS) $(SLICE_GDS:%=--slice %)

# the kit's wide-line space and latch-up rules in the reading its deck misses
rules: layout arrays
	$(PYTHON) -m bovra.rules_standin $(GDS) $(ARRAY_GDS) $(SLICE_GDS)

signoff: all
	signoff run signoff/bovra.toml
	signoff run signoff/ring.toml

# PLAN REVIEW DECKS
# small stand-in circuits for the second review's cases and the converter's
# level-shift budget; not a gate
REVIEW := $(wildcard benches/review/*.sp)

review:
	@mkdir -p build/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	@for deck in $(REVIEW); do \
	  name=$$(basename $$deck .sp); \
	  (cd build/review && PDK=ihp-sg13g2 ngspice -b ../../$$deck > $$name.out 2>&1) || exit 1; \
	  echo "$$name:"; grep -E "^[a-z_0-9]+ *= " build/review/$$name.out; \
	done
	@echo "cml_to_cmos_budget:"; $(PYTHON) benches/review/cml_to_cmos_budget.py --folder build/review/cml_to_cmos_budget

# the kit's IOPadIOVdd and IOPadVdd under the clamps' leakage benches; not a gate
compare:
	$(PYTHON) -m bovra.kitleak --folder build/kitleak

# pad_zap's zaps on two of the kit's sg13g2_IOPadIn beside its IOPadIOVdd, at
# tt, for the datasheet; not a gate (about 5 minutes)
kitzap:
	$(PYTHON) benches/pad_zap.py --kit --corner tt --folder build/kitzap

# THE BOND-PAD MODEL
# the kit's bondpad PCell extracted by klayout-pex (Python 3.12 or later),
# compared with the committed models/bovra_bondpad.lib; not a gate
KPEX ?= kpex
bondpad:
	@mkdir -p build/bondpad build/models
	$(KLAYOUT) -rd out=build/bondpad/bovra_bondpad_70.gds -r layout/bondpad.rb
	$(PYTHON) -m bovra.bondpad build/bondpad/bovra_bondpad_70.gds --kpex $(KPEX) --folder build/bondpad/kpex \
	  -o build/models/bovra_bondpad.lib
	diff models/bovra_bondpad.lib build/models/bovra_bondpad.lib

clean:
	rm -rf build
