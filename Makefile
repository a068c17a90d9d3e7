PDK = ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

COMMA = ,
EMPTY =
SPACE = $(EMPTY) $(EMPTY)

PYTHON_EXE ?= python3
MAGIC_RC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)
SIZES = design/ldo.sizes.tcl

GMID_TABLES = $(foreach device,sg13_hv_pmos sg13_hv_nmos,$(foreach corner,tt ss ff,$(device).$(corner).tsv))
HBT_TABLES = $(foreach corner,typ wcs bcs,npn13G2.$(corner).tsv)
SWEEP_CORNERS = tt ss_hot ff_cold
INPUT_PAIR = ldo_input_pair
CAP_ARRAYS = ldo_cc ldo_cff ldo_cfilter ldo_cbypass
STRINGS = ldo_rz ldo_rfilter ldo_divider
CORE = ldo_bias ldo_adapt ldo_amp ldo_buffer
BLOCKS = $(INPUT_PAIR) $(CAP_ARRAYS) $(STRINGS) $(CORE)
BLOCK_SCHEMATICS = $(addprefix build/cells/,$(addsuffix .spice,$(BLOCKS)))

.PHONY: all views gmid gmid-update hbt hbt-update sizes bandgap-sizes bandgap-cells cells lef model-update test signoff bandgap-signoff check lock extract pass-tran sweep review reference-study stress-check layout-check undershoot compare compare-fixture quiescent model retarget view-tb mc-op mc crossings join-study datasheet datasheet-update clean

# MAIN JOB
all: views

views: gmid hbt build/design/ldo.sizes.tcl build/layout/ldo_pass.mag build/cells/ldo_pass.spice build/cells/ldo.spice build/cells/ldo_params.spice \
	$(BLOCK_SCHEMATICS) build/layout/$(INPUT_PAIR).mag $(addprefix build/layout/,$(addsuffix .mag,$(CAP_ARRAYS))) \
	$(addprefix build/gds/,$(addsuffix .gds,$(STRINGS))) $(addprefix build/layout/,$(addsuffix .mag,$(CORE))) build/gds/ldo.gds build/views/ldo.lef \
	build/views/ldo.va build/design/bandgap.sizes.tcl build/cells/bandgap.spice
	@if cmp -s build/design/ldo.sizes.tcl $(SIZES); then sizes="the committed sizes"; else sizes="sizes that differ from $(SIZES)"; fi; \
	  echo "make views: $(words ldo_pass $(BLOCKS) ldo) cells drawn in build/layout and build/gds, schematics in build/cells, build/design/ldo.sizes.tcl holds $$sizes"

# gm/ID tables, one ngspice run per corner, held to the committed ones by rebuilt
gmid: $(addprefix build/gmid/tables/,$(GMID_TABLES))

build/gmid/tables/sg13_hv_pmos.%.tsv build/gmid/tables/sg13_hv_nmos.%.tsv: kilda/gmid.tcl bin/kilda
	KILDA_GMID=build/gmid/tables bin/kilda gmid $*

gmid-update: gmid
	cp $(addprefix build/gmid/tables/,$(GMID_TABLES)) tests/cases/gmid/

# VBE against IC of an npn13G2 diode for the bandgap, one ngspice run per corner
hbt: $(addprefix build/hbt/tables/,$(HBT_TABLES))

build/hbt/tables/npn13G2.%.tsv: kilda/hbt.tcl bin/kilda
	KILDA_HBT=build/hbt/tables bin/kilda hbt $*

hbt-update: hbt
	cp $(addprefix build/hbt/tables/,$(HBT_TABLES)) tests/cases/hbt/

# sizes and the sizer's report from the specification, the choices and the
# committed tables, held to the committed ones by rebuilt
SIZER = bin/kilda kilda/sizer.tcl kilda/network.tcl kilda/equations.tcl kilda/spec.tcl kilda/gmid.tcl kilda/sizes.tcl kilda/netlist.tcl
build/design/ldo.sizes.tcl: $(SIZER) design/ldo.choices.tcl signoff/ldo.limits.toml $(addprefix tests/cases/gmid/,$(GMID_TABLES))
	@mkdir -p build/design
	bin/kilda size $@ build/design/sizer_report.txt > build/design/size.out || { cat build/design/size.out; exit 1; }
	@tail -n 1 build/design/size.out

sizes: build/design/ldo.sizes.tcl
	cp build/design/ldo.sizes.tcl $(SIZES)
	cp build/design/sizer_report.txt doc/sizer_report.txt

# the bandgap's sizes from its own specification and choices; the joint
# quiescent sum reads the LDO's committed sizes
BANDGAP_SIZES = design/bandgap.sizes.tcl
BANDGAP_SIZER = bin/kilda kilda/bandgap.tcl kilda/sizer.tcl kilda/spec.tcl kilda/gmid.tcl kilda/hbt.tcl kilda/sizes.tcl
build/design/bandgap.sizes.tcl: $(BANDGAP_SIZER) design/bandgap.choices.tcl signoff/bandgap.limits.toml signoff/ldo.limits.toml \
	$(SIZES) design/ldo.choices.tcl $(addprefix tests/cases/gmid/,$(GMID_TABLES)) $(addprefix tests/cases/hbt/,$(HBT_TABLES))
	@mkdir -p build/design
	bin/kilda size --spec signoff/bandgap.limits.toml $@ build/design/bandgap_sizer_report.txt > build/design/bandgap_size.out || { cat build/design/bandgap_size.out; exit 1; }
	@tail -n 1 build/design/bandgap_size.out

bandgap-sizes: build/design/bandgap.sizes.tcl
	cp build/design/bandgap.sizes.tcl $(BANDGAP_SIZES)
	cp build/design/bandgap_sizer_report.txt doc/bandgap_sizer_report.txt

build/cells/bandgap.spice: bin/kilda kilda/bandgap.tcl kilda/sizes.tcl $(BANDGAP_SIZES)
	bin/kilda netlist $(BANDGAP_SIZES) $@

bandgap-cells: build/cells/bandgap.spice
	cp build/cells/bandgap.spice cells/bandgap.spice

build/layout/ldo_pass.mag: layout/pass_array.tcl layout/lib.tcl layout/leaf/pass_finger.mag $(SIZES) kilda/sizes.tcl signoff/guard_rings.txt
	@mkdir -p build/layout
	$(MAGIC) layout/pass_array.tcl < /dev/null > build/layout/pass_array.out 2>&1 || { cat build/layout/pass_array.out; exit 1; }
	@tail -n 1 build/layout/pass_array.out

build/layout/$(INPUT_PAIR).mag: layout/input_pair.tcl layout/lib.tcl layout/leaf/input_unit.mag $(SIZES) kilda/sizes.tcl signoff/guard_rings.txt
	@mkdir -p build/layout
	$(MAGIC) layout/input_pair.tcl < /dev/null > build/layout/input_pair.out 2>&1 || { cat build/layout/input_pair.out; exit 1; }
	@tail -n 1 build/layout/input_pair.out

$(CAP_ARRAYS:%=build/layout/%.mag): build/layout/%.mag: layout/cap_array.tcl layout/lib.tcl layout/leaf/cmim_unit.mag $(SIZES) kilda/sizes.tcl signoff/guard_rings.txt
	@mkdir -p build/layout
	KILDA_CELL=$* $(MAGIC) layout/cap_array.tcl < /dev/null > build/layout/$*.out 2>&1 || { cat build/layout/$*.out; exit 1; }
	@tail -n 1 build/layout/$*.out

# the analog core, one tiler a cell (layout/bias.tcl draws ldo_bias); the
# amplifier places the input pair
$(CORE:%=build/layout/%.mag): build/layout/ldo_%.mag: layout/%.tcl layout/lib.tcl layout/mos.tcl $(SIZES) kilda/sizes.tcl signoff/guard_rings.txt
	@mkdir -p build/layout
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.out 2>&1 || { cat build/layout/$*.out; exit 1; }
	@tail -n 1 build/layout/$*.out

build/layout/ldo_amp.mag: build/layout/$(INPUT_PAIR).mag

# Magic writes the .mag and its own GDS (build/layout/CELL.gds) in one run
$(STRINGS:%=build/layout/%.mag): build/layout/%.mag: layout/resistor_string.tcl layout/lib.tcl layout/leaf/rppd_unit.mag layout/leaf/rppd_dummy.mag $(SIZES) kilda/sizes.tcl signoff/guard_rings.txt
	@mkdir -p build/layout
	KILDA_CELL=$* $(MAGIC) layout/resistor_string.tcl < /dev/null > build/layout/$*.out 2>&1 || { cat build/layout/$*.out; exit 1; }
	@tail -n 1 build/layout/$*.out

# Magic's GDS with EXTBlock over every rppd body, the layout that signoff reads
$(STRINGS:%=build/gds/%.gds): build/gds/%.gds: build/layout/%.mag layout/gds.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/gds.py build/layout/$*.gds $@

# the top cell from every sub-block; it holds the strings' rppd, so signoff
# reads its GDS with EXTBlock
build/layout/ldo.mag: layout/ldo.tcl layout/lib.tcl build/layout/ldo_pass.mag build/layout/$(INPUT_PAIR).mag \
	$(addprefix build/layout/,$(addsuffix .mag,$(CAP_ARRAYS) $(STRINGS) $(CORE))) $(SIZES) kilda/sizes.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/ldo.tcl < /dev/null > build/layout/ldo.out 2>&1 || { cat build/layout/ldo.out; exit 1; }
	@tail -n 1 build/layout/ldo.out

build/gds/ldo.gds: build/layout/ldo.mag layout/gds.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/gds.py build/layout/ldo.gds $@

# the top cell's LEF abstract, held to views/ldo.lef by rebuilt
build/views/ldo.lef: layout/lef.tcl layout/lib.tcl build/layout/ldo.mag
	@mkdir -p build/views
	$(MAGIC) layout/lef.tcl < /dev/null > build/views/lef.out 2>&1 || { cat build/views/lef.out; exit 1; }
	@tail -n 1 build/views/lef.out

lef: build/views/ldo.lef
	@mkdir -p views
	cp build/views/ldo.lef views/ldo.lef

build/cells/ldo_pass.spice: cells/ldo_pass.tcl $(SIZES) kilda/sizes.tcl
	tclsh cells/ldo_pass.tcl $(SIZES) $@

build/cells/ldo.spice: bin/kilda kilda/netlist.tcl kilda/sizes.tcl $(SIZES)
	bin/kilda netlist $(SIZES) $@

build/cells/ldo_params.spice: bin/kilda kilda/params.tcl kilda/sizes.tcl $(SIZES)
	bin/kilda params $(SIZES) $@

$(BLOCK_SCHEMATICS): build/cells/%.spice: bin/kilda kilda/netlist.tcl kilda/sizes.tcl $(SIZES)
	bin/kilda block $* $(SIZES) $@

# the Verilog-A model from the sizer's network at tt, held to the committed
# views/ldo.va by signoff's rebuilt check
build/views/ldo.va: bin/kilda kilda/model.tcl kilda/sizes.tcl $(SIZES)
	bin/kilda model $(SIZES) $@

model-update: build/views/ldo.va
	cp build/views/ldo.va views/ldo.va

# committed schematics, held to the built ones by signoff's rebuilt check
cells: build/cells/ldo_pass.spice build/cells/ldo.spice build/cells/ldo_params.spice $(BLOCK_SCHEMATICS)
	cp build/cells/ldo_pass.spice cells/ldo_pass.spice
	cp build/cells/ldo.spice cells/ldo.spice
	cp build/cells/ldo_params.spice cells/ldo_params.spice
	cp $(BLOCK_SCHEMATICS) cells/

# CHECKS
# the tiler tests of the top cell read the built sub-blocks
test: views
	tclsh tests/run.tcl

signoff: views
	signoff run signoff/ldo.toml

# our own checks on the signoff run's transient benches: device stress
# against the kit's rating, and the sizer's undershoot against the loadstep
# bench; a miss fails unless it is listed in signoff/pending
stress-check:
	bin/kilda stress-check build/signoff/ldo signoff/pending loadstep linestep startup

# the bandgap, signed off alone on its schematic until it is laid out, then
# the device voltages of its op and startup runs against the MOS rating and
# the npn13G2 limits; a miss fails unless signoff/pending lists it as
# stress:bandgap:BENCH:POINT
bandgap-signoff: views
	signoff run signoff/bandgap.toml
	bin/kilda stress-check --block bandgap build/signoff/bandgap signoff/pending op startup
	bin/kilda compare $(BANDGAP_SIZES) build/signoff/bandgap/spec/values.csv signoff/pending

# guard rings and the Kelvin sense route of the built top cell; a failing
# line passes only while signoff/pending lists it as layout:KEY
layout-check: build/gds/ldo.gds
	bin/kilda layout-check --listed signoff/pending build/gds/ldo.gds signoff/guard_rings.txt

undershoot:
	bin/kilda undershoot $(SIZES) build/signoff/ldo/spec/loadstep/ss_hot_cout_1u/run.log signoff/pending

# the sizer's loop gain, unity-gain frequency, phase margin and 1 MHz
# rejection against the signoff run's values
compare:
	@mkdir -p build/compare
	@echo "# generated by 'make compare' (bin/kilda compare) from $(SIZES) and build/signoff/ldo/spec/values.csv" > build/compare/table.txt
	bin/kilda compare $(SIZES) build/signoff/ldo/spec/values.csv signoff/pending >> build/compare/table.txt; \
	  status=$$?; cat build/compare/table.txt; exit $$status

# the committed Verilog-A model, compiled by openvaf into build/views/, on
# the loop, psrr, dc and loadstep benches at tt, against the signoff run's
# values at one point a figure
model:
	bin/kilda model-check $(SIZES) views/ldo.va build/signoff/ldo/spec/values.csv signoff/pending build/views/model

# the sizer's quiescent current against the dc bench on the committed
# schematic, at the corner and load of its highest prediction
QUIESCENT_CORNER = ff_cold
QUIESCENT_LOAD = 1m
quiescent:
	@rm -rf build/quiescent && mkdir -p build/quiescent
	$(SIM) dc --corner $(QUIESCENT_CORNER) --schematic --samples 0 --at iload=$(QUIESCENT_LOAD) --out build/quiescent/sim > build/quiescent/dc.txt; \
	  rc=$$?; cat build/quiescent/dc.txt; test $$rc -le 1 && bin/kilda points build/quiescent/dc.txt 1 dc
	bin/kilda quiescent $(SIZES) build/quiescent/sim/spec/dc/$(QUIESCENT_CORNER)_iload_$(QUIESCENT_LOAD)/run.log $(QUIESCENT_CORNER) $(QUIESCENT_LOAD)

# the symbol's xschem testbench: netlist, operating point at tt, and vout
# against the vout row. xschem gets a HOME of its own with a .xschem folder,
# because it has been reported to exit 1 without a netlist where HOME lacks
# one. It exits 0 on a symbol it can't find, so the instance line is checked.
# The kit's xschemrc adds XSCHEM_USER_LIBRARY_PATH to the symbol path.
XSCHEM_RC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VIEWS = build/views
VIEW_INSTANCE = x1 vin GND vout vout vref ibias ldo
view-tb:
	@rm -rf $(VIEWS) && mkdir -p $(VIEWS)/home/.xschem
	bin/kilda symbol-check views/ldo.sym cells/ldo.spice
	HOME=$(CURDIR)/$(VIEWS)/home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/views xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set undo_type memory' -o $(VIEWS) views/ldo_tb.sch > $(VIEWS)/xschem.out 2>&1 || { cat $(VIEWS)/xschem.out; exit 1; }
	@grep -qx '$(VIEW_INSTANCE)' $(VIEWS)/ldo_tb.spice 2> /dev/null || { cat $(VIEWS)/xschem.out; \
	  echo "make view-tb: $(VIEWS)/ldo_tb.spice lacks the line '$(VIEW_INSTANCE)'"; exit 1; }
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(VIEWS)/
	cd $(VIEWS) && ngspice -b ldo_tb.spice > ldo_tb.out 2>&1 || { cat ldo_tb.out; exit 1; }
	bin/kilda vout-check $(VIEWS)/ldo_tb.out signoff/ldo.limits.toml || { cat $(VIEWS)/ldo_tb.out; exit 1; }

# the same against a committed values file, for the ugf_double fault
compare-fixture:
	@mkdir -p build/compare_fixture
	bin/kilda size build/compare_fixture/ldo.sizes.tcl > build/compare_fixture/size.out
	bin/kilda compare build/compare_fixture/ldo.sizes.tcl tests/cases/compare/values_10m.csv tests/cases/compare/pending_fixture.txt

check: test signoff
	$(MAKE) stress-check layout-check undershoot compare model quiescent retarget view-tb datasheet
	$(MAKE) bandgap-signoff

# the datasheet from the signoff run's spec folder, named by the commit
# unless DATASHEET_NAME is given; datasheet-update copies it into doc/
DATASHEET_SPEC = build/signoff/ldo/spec
DATASHEET_NAME =
datasheet:
	@rm -rf build/datasheet && mkdir -p build/datasheet
	name="$(DATASHEET_NAME)"; \
	  if [ -z "$$name" ]; then \
	    commit=$$(git rev-parse --short HEAD) || exit 1; git diff --quiet HEAD || commit="$$commit with changes not committed"; \
	    name="the signoff run of commit $$commit"; \
	  fi; \
	  bin/kilda datasheet $(DATASHEET_SPEC) signoff/ldo.limits.toml cells/ldo_params.spice "$$name" build/datasheet/datasheet.md

datasheet-update:
	test -f build/datasheet/datasheet.md
	mkdir -p doc/datasheet
	cp build/datasheet/datasheet.md doc/datasheet.md
	cp build/datasheet/datasheet/*.svg doc/datasheet/

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# STUDIES
# A study runs 'signoff sim', which exits 1 when a row is missed at a point it
# was asked for (quiescent at 50 mA, say) and 2 on a configuration error; it
# then keeps a point only when 'bin/kilda points' finds every asked-for point
# printed with numbers, so a simulation that fails cannot pass as a miss.
SIM = signoff sim signoff/ldo.toml
define sim_points
$(SIM) $(1) > $(2); rc=$$?; cat $(2); test $$rc -le 1 && bin/kilda points $(2) $(3) $(4)
endef

# every bench at every load and C_out at the three corners, on the netlist
# that signoff extracts with wire resistance, with the start-up bench in all
# nine orders of vin, ibias and vref; 'make sweep SWEEP_ON=schematic' runs
# the same points on the schematic. The corners are independent, so
# 'make -j3 sweep' runs them side by side. The extracted netlist is made once
# by 'signoff extract' and handed to each run through the extracted var.
# a study's netlist option and what it needs, from its _ON variable (NAME):
# the extracted netlist of one signoff extract, or the schematic
study_netlist = $(if $(filter schematic,$($(1))),--schematic,$(if $(filter extracted,$($(1))),-D extracted=build/extracted/ldo.spice,$(error $(1) is '$($(1))', not extracted or schematic)))
study_needs = $(if $(filter schematic,$($(1))),views,build/extracted/ldo.spice)

SWEEP_LOADS = 1m,10m,50m
SWEEP_COUTS = 1u,4.7u
SWEEP_ORDERS = 0,1,2,3,4,5,6,7,8
SWEEP_ON = extracted
SWEEP_DIR = build/sweep/$(SWEEP_ON)
SWEEP_NETLIST := $(call study_netlist,SWEEP_ON)
SWEEP_NEEDS := $(call study_needs,SWEEP_ON)
sweep: $(addprefix sweep-,$(SWEEP_CORNERS))
	{ echo "# generated by 'make sweep SWEEP_ON=$(SWEEP_ON)' (Makefile): the point lines of signoff sim on the $(SWEEP_ON) netlist, tt, ss_hot, ff_cold"; \
	  for corner in $(SWEEP_CORNERS); do grep -h -E '^(loop|psrr|dc|loadstep|linestep|startup) ' $(SWEEP_DIR)/$$corner/*.txt; done; } > $(SWEEP_DIR)/points.txt

build/extracted/ldo.spice: views
	signoff extract signoff/ldo.toml ldo

# sweep-% stays out of .PHONY, because make skips pattern rules for phony targets
sweep-%: $(SWEEP_NEEDS)
	@rm -rf $(SWEEP_DIR)/$* && mkdir -p $(SWEEP_DIR)/$*
	$(call sim_points,loop psrr --corner $* $(SWEEP_NETLIST) --samples 0 --at iload=$(SWEEP_LOADS) --at cout=$(SWEEP_COUTS) --out $(SWEEP_DIR)/$*/ac,$(SWEEP_DIR)/$*/ac.txt,12,loop psrr)
	$(call sim_points,dc --corner $* $(SWEEP_NETLIST) --samples 0 --at iload=0$(COMMA)$(SWEEP_LOADS) --out $(SWEEP_DIR)/$*/dc,$(SWEEP_DIR)/$*/dc.txt,4,dc)
	$(call sim_points,loadstep --corner $* $(SWEEP_NETLIST) --samples 0 --at cout=$(SWEEP_COUTS) --out $(SWEEP_DIR)/$*/ls,$(SWEEP_DIR)/$*/ls.txt,2,loadstep)
	$(call sim_points,linestep --corner $* $(SWEEP_NETLIST) --samples 0 --at iload=$(SWEEP_LOADS) --at cout=$(SWEEP_COUTS) --out $(SWEEP_DIR)/$*/line,$(SWEEP_DIR)/$*/line.txt,6,linestep)
	$(call sim_points,startup --corner $* $(SWEEP_NETLIST) --samples 0 --at iload=$(SWEEP_LOADS) --at cout=$(SWEEP_COUTS) --at order=$(SWEEP_ORDERS) --out $(SWEEP_DIR)/$*/startup,$(SWEEP_DIR)/$*/startup.txt,54,startup)

# the operating point over mismatch: dc at the vout_mismatch row's loads and
# loop at 50 mA with 1 uF, at tt on the schematic, for MC_OP_SAMPLES samples
# of the draw MC_OP_SEED (not signoff's own); bin/kilda regulation counts the
# samples whose vout is off the vout row or missing, a score and not a gate
MC_OP_SEED = 20261226
MC_OP_SAMPLES = 200
MC_OP_JOBS = 2
MC_OP = build/mc_op
mc-op: views
	@rm -rf $(MC_OP) && mkdir -p $(MC_OP)
	cat signoff/ldo.toml signoff/ldo_mc_op.rows.toml > $(MC_OP)/ldo.toml
	signoff sim $(MC_OP)/ldo.toml dc --corner tt --schematic --samples $(MC_OP_SAMPLES) --seed $(MC_OP_SEED) --at iload=1m,50m \
	  -j $(MC_OP_JOBS) --out $(MC_OP)/dc > $(MC_OP)/dc.txt; test $$? -le 1 || { cat $(MC_OP)/dc.txt; exit 1; }
	signoff sim $(MC_OP)/ldo.toml loop --corner tt --schematic --samples $(MC_OP_SAMPLES) --seed $(MC_OP_SEED) --at iload=50m --at cout=1u \
	  -j $(MC_OP_JOBS) --out $(MC_OP)/loop > $(MC_OP)/loop.txt; test $$? -le 1 || { cat $(MC_OP)/loop.txt; exit 1; }
	for bench in dc loop; do \
	  bin/kilda regulation $(MC_OP)/$$bench/spec $(MC_OP_SEED) signoff/ldo.limits.toml signoff/pending $$bench > $(MC_OP)/$$bench.count || exit 1; \
	  cat $(MC_OP)/$$bench.count; \
	done

# MONTE CARLO
# the mismatch rows (those with samples, vout_mismatch on the dc bench) at tt
# for N samples of the draw SEED, on the netlist of one signoff extract, or
# on the schematic with MC_ON=schematic; bin/kilda mc prints each figure's
# least, greatest, mean and sigma and fails on a missed sample that
# signoff/pending does not list. signoff draws with SEED modulo 100000, so
# seeds that differ by a multiple of 100000 give the same samples.
N = 300
SEED = 31847
JOBS = 2
MC_BENCHES = dc
MC_ON = extracted
MC_DIR = build/mc/$(MC_ON)
MC_NETLIST := $(call study_netlist,MC_ON)
MC_NEEDS := $(call study_needs,MC_ON)
mc: $(MC_NEEDS)
	@rm -rf $(MC_DIR) && mkdir -p $(MC_DIR)
	signoff sim signoff/ldo.toml $(MC_BENCHES) --corner tt $(MC_NETLIST) --samples $(N) --seed $(SEED) -j $(JOBS) \
	  --out $(MC_DIR)/sim > $(MC_DIR)/sim.txt; rc=$$?; cat $(MC_DIR)/sim.txt; test $$rc -le 1
	bin/kilda mc $(MC_DIR)/sim/spec/values.csv signoff/ldo.limits.toml signoff/pending > $(MC_DIR)/mc.txt; \
	  rc=$$?; cat $(MC_DIR)/mc.txt; exit $$rc

# CROSSINGS
# loop, psrr and dc at their rows' own points at the six crossing corners
# of signoff/ldo_crossings.corners.toml, added to a copy of signoff/ldo.toml,
# on the netlist of one signoff extract (CROSSINGS_ON=schematic for the
# schematic); bin/kilda crossings writes the table and fails on a missed row
# that signoff/pending does not list. CROSSINGS_CORNERS cuts the run down
# for a quick look, and CROSSINGS_TABLE then keeps its table out of doc/.
# There is no --at: one --at reaches every bench, and the dc deck refuses
# a cout.
CROSSINGS_CORNERS = ss_cold,ff_hot,ss_bcs,ff_wcs,tt_hot_lo,tt_hot_hi
CROSSINGS_BENCHES = loop psrr dc
CROSSINGS_ON = extracted
CROSSINGS_TABLE = doc/crossings.rst
CROSSINGS = build/crossings/$(CROSSINGS_ON)
CROSSINGS_NETLIST := $(call study_netlist,CROSSINGS_ON)
CROSSINGS_NEEDS := $(call study_needs,CROSSINGS_ON)
CROSSINGS_SIM = $(strip signoff sim $(CROSSINGS)/ldo.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) $(CROSSINGS_NETLIST) --samples 0 -j $(JOBS) --out $(CROSSINGS)/sim)
crossings: $(CROSSINGS_NEEDS)
	@rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS)
	cat signoff/ldo.toml signoff/ldo_crossings.corners.toml > $(CROSSINGS)/ldo.toml
	$(CROSSINGS_SIM) > $(CROSSINGS)/sim.txt; rc=$$?; cat $(CROSSINGS)/sim.txt; test $$rc -le 1
	commit=$$(git rev-parse --short HEAD); git diff --quiet HEAD || commit="$$commit with changes not committed"; \
	  bin/kilda crossings --corners $(CROSSINGS_CORNERS) --benches $(subst $(SPACE),$(COMMA),$(strip $(CROSSINGS_BENCHES))) \
	    $(CROSSINGS)/sim/spec/values.csv signoff/ldo.limits.toml signoff/ldo_crossings.corners.toml signoff/pending $(CROSSINGS_TABLE) \
	    "commit $$commit, make crossings CROSSINGS_ON=$(CROSSINGS_ON), that is $(CROSSINGS_SIM)"

# JOIN
# The LDO's loop, psrr and dc benches with the bandgap's schematic in place of
# the ideal vref and ibias sources, beside the same benches with them, on the
# netlist of one signoff extract (JOIN_ON=schematic for the schematic), with
# the gain from vref to vout. The joined decks and the gain deck are written
# from the LDO's own into build/join/decks on every run. bin/kilda join writes
# the table and fails on a joined miss that signoff/pending does not list as
# join:ROW. A study, not part of make check.
JOIN_CORNERS = tt,ss_hot,ff_cold
JOIN_LOADS = 1m,50m
JOIN_DC_LOADS = 0,$(JOIN_LOADS)
JOIN_COUTS = 1u,4.7u
JOIN_ON = extracted
JOIN_TABLE = doc/join_table.rst
JOIN = build/join/$(JOIN_ON)
JOIN_DECKS = build/join/decks
JOIN_NETLIST := $(call study_netlist,JOIN_ON)
JOIN_NEEDS := $(call study_needs,JOIN_ON)
JOIN_COUNT = $(words $(subst $(COMMA),$(SPACE),$(1)))
JOIN_AC = $(strip signoff sim signoff/join.toml loop psrr vref_gain join_loop join_psrr join_vref_gain --corner $(JOIN_CORNERS) \
  $(JOIN_NETLIST) --samples 0 --at iload=$(JOIN_LOADS) --at cout=$(JOIN_COUTS) -j $(JOBS) --out $(JOIN)/ac)
JOIN_DC = $(strip signoff sim signoff/join.toml dc join_dc --corner $(JOIN_CORNERS) $(JOIN_NETLIST) --samples 0 \
  --at iload=$(JOIN_DC_LOADS) -j $(JOBS) --out $(JOIN)/dc)
join-study: $(JOIN_NEEDS)
	@rm -rf $(JOIN) $(JOIN_DECKS) && mkdir -p $(JOIN) $(JOIN_DECKS)
	for bench in loop psrr dc; do bin/kilda join-deck benches/$$bench.sp benches/bandgap_op.sp $(JOIN_DECKS)/join_$$bench.sp || exit 1; done
	bin/kilda gain-deck benches/psrr.sp $(JOIN_DECKS)/vref_gain.sp
	bin/kilda join-deck $(JOIN_DECKS)/vref_gain.sp benches/bandgap_op.sp $(JOIN_DECKS)/join_vref_gain.sp
	$(JOIN_AC) > $(JOIN)/ac.txt; rc=$$?; cat $(JOIN)/ac.txt; test $$rc -le 1 && \
	  bin/kilda points $(JOIN)/ac.txt $$((6 * $(call JOIN_COUNT,$(JOIN_CORNERS)) * $(call JOIN_COUNT,$(JOIN_LOADS)) * $(call JOIN_COUNT,$(JOIN_COUTS)))) \
	    loop psrr vref_gain join_loop join_psrr join_vref_gain
	$(JOIN_DC) > $(JOIN)/dc.txt; rc=$$?; cat $(JOIN)/dc.txt; test $$rc -le 1 && \
	  bin/kilda points $(JOIN)/dc.txt $$((2 * $(call JOIN_COUNT,$(JOIN_CORNERS)) * $(call JOIN_COUNT,$(JOIN_DC_LOADS)))) dc join_dc
	cat $(JOIN)/ac.txt $(JOIN)/dc.txt > $(JOIN)/points.txt
	commit=$$(git rev-parse --short HEAD); git diff --quiet HEAD || commit="$$commit with changes not committed"; \
	  bandgap=$$(git log -1 --format=%h -- cells/bandgap.spice); git diff --quiet HEAD -- cells/bandgap.spice || bandgap="$$bandgap with changes not committed"; \
	  bin/kilda join --corners $(JOIN_CORNERS) $(JOIN)/points.txt signoff/ldo.limits.toml signoff/pending $(JOIN_TABLE) \
	    "commit $$commit on $$(date -u +%F), cells/bandgap.spice of commit $$bandgap, make join-study JOIN_ON=$(JOIN_ON) JOBS=$(JOBS), that is $(JOIN_AC) and then $(JOIN_DC)"

# the second specification, vout 1.8 V, sized with the committed choices: its
# schematic, dc at the light and heavy load and loop at the heavy load with
# the smaller C_out, at tt
RETARGET = build/retarget
RETARGET_CONFIG = tests/cases/spec/ldo_1v8.toml
retarget: gmid
	@rm -rf $(RETARGET) && mkdir -p $(RETARGET)
	bin/kilda size --spec tests/cases/spec/ldo_1v8.limits.toml --listed signoff/pending retarget $(RETARGET)/ldo.sizes.tcl > $(RETARGET)/size.out || { cat $(RETARGET)/size.out; exit 1; }
	sed -n '/^Design/,$$p' $(RETARGET)/size.out
	tclsh cells/ldo_pass.tcl $(RETARGET)/ldo.sizes.tcl $(RETARGET)/ldo_pass.spice
	bin/kilda netlist $(RETARGET)/ldo.sizes.tcl $(RETARGET)/ldo.spice
	bin/kilda params $(RETARGET)/ldo.sizes.tcl $(RETARGET)/ldo_params.spice
	signoff sim $(RETARGET_CONFIG) dc --corner tt --schematic --samples 0 --at iload=1m,50m --out $(RETARGET)/dc > $(RETARGET)/dc.txt; \
	  rc=$$?; cat $(RETARGET)/dc.txt; test $$rc -le 1 && bin/kilda points $(RETARGET)/dc.txt 2 dc && bin/kilda rows $(RETARGET)/dc.txt vout
	signoff sim $(RETARGET_CONFIG) loop --corner tt --schematic --samples 0 --at iload=50m --at cout=1u --out $(RETARGET)/loop > $(RETARGET)/loop.txt; \
	  rc=$$?; cat $(RETARGET)/loop.txt; test $$rc -le 1 && bin/kilda points $(RETARGET)/loop.txt 1 loop && bin/kilda rows $(RETARGET)/loop.txt loop_gain phase_margin

# the design review's runs on the schematic (doc/design_review.rst, findings 1,
# 3, 6 and 7): loop at 10 mA and 50 mA with 1 uF at ss_hot and ff_cold, psrr
# at 50 mA and 1 uF at ss_hot, dc at 0, 1, 10 and 50 mA at every corner
review: views
	@rm -rf build/review && mkdir -p build/review
	for corner in ss_hot ff_cold; do \
	  $(call sim_points,loop --corner $$corner --schematic --samples 0 --at iload=10m$(COMMA)50m --at cout=1u --out build/review/loop_$$corner,build/review/loop_$$corner.txt,2,loop) || exit 1; \
	done
	$(call sim_points,psrr --corner ss_hot --schematic --samples 0 --at iload=50m --at cout=1u --out build/review/psrr_ss_hot,build/review/psrr_ss_hot.txt,1,psrr)
	for corner in tt ss_hot ff_cold; do \
	  $(call sim_points,dc --corner $$corner --schematic --samples 0 --at iload=0$(COMMA)1m$(COMMA)10m$(COMMA)50m --out build/review/dc_$$corner,build/review/dc_$$corner.txt,4,dc) || exit 1; \
	done

# the study of doc/reference_vin.rst: psrr at ss_hot with 1 uF on the
# schematic as sized, with the R_z body on vss, with the follower's drain on
# its switch (no cascode) and with both; each variant is a copy of the
# schematic and of the configuration in build/study/
STUDY_VARIANTS = as_sized body_vss drain_vss both_vss
study_body_vss = sed -E 's/^(Xrz[0-9]+ [^ ]+ [^ ]+) vin rppd/\1 vss rppd/'
study_drain_vss = sed -e '/^Xfollower_cascode /d' -e 's/^Xclamp_switch cascode_drain /Xclamp_switch follower_drain /'
reference-study: views
	@rm -rf build/study && mkdir -p build/study
	cp cells/ldo.spice build/study/as_sized.spice
	$(study_body_vss) cells/ldo.spice > build/study/body_vss.spice
	$(study_drain_vss) cells/ldo.spice > build/study/drain_vss.spice
	$(study_body_vss) cells/ldo.spice | $(study_drain_vss) > build/study/both_vss.spice
	for variant in $(STUDY_VARIANTS); do \
	  sed "s#^schematic = \"cells/ldo.spice\"#schematic = \"build/study/$$variant.spice\"#" signoff/ldo.toml > build/study/$$variant.toml; \
	  grep -q "build/study/$$variant.spice" build/study/$$variant.toml || exit 1; \
	done
	for variant in $(STUDY_VARIANTS); do \
	  signoff sim build/study/$$variant.toml psrr --corner ss_hot --schematic --samples 0 --at iload=$(SWEEP_LOADS) --at cout=1u \
	    --out build/study/$$variant > build/study/$$variant.txt & \
	done; wait
	for variant in $(STUDY_VARIANTS); do \
	  bin/kilda points build/study/$$variant.txt 3 psrr || exit 1; \
	  grep -h '^psrr ' build/study/$$variant.txt | sed "s/^/$$variant /"; \
	done

extract: views
	signoff extract signoff/ldo.toml ldo_pass

pass-tran: extract
	rm -rf build/pass_tran && mkdir -p build/pass_tran
	cp doc/pass/tran_extracted.sp build/extracted/ldo_pass.spice build/pass_tran/
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/pass_tran/
	cd build/pass_tran && /usr/bin/time -f "elapsed %e s" ngspice -b tran_extracted.sp

clean:
	rm -rf build
