PDK = ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

MAGIC_RC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)
SIZES = design/ldo.sizes.tcl

GMID_TABLES = $(foreach device,sg13_hv_pmos sg13_hv_nmos,$(foreach corner,tt ss ff,$(device).$(corner).tsv))

.PHONY: all views gmid gmid-update sizes cells test signoff check lock extract pass-tran sweep clean

# MAIN JOB
all: views

views: gmid build/design/ldo.sizes.tcl build/layout/ldo_pass.mag build/cells/ldo_pass.spice build/cells/ldo.spice

# gm/ID tables, one ngspice run per corner, held to the committed ones by rebuilt
gmid: $(addprefix build/gmid/tables/,$(GMID_TABLES))

build/gmid/tables/sg13_hv_pmos.%.tsv build/gmid/tables/sg13_hv_nmos.%.tsv: kilda/gmid.tcl bin/kilda
	KILDA_GMID=build/gmid/tables bin/kilda gmid $*

gmid-update: gmid
	cp $(addprefix build/gmid/tables/,$(GMID_TABLES)) tests/cases/gmid/

# sizes and the sizer's report from the specification, the choices and the
# committed tables, held to the committed ones by rebuilt
SIZER = bin/kilda kilda/sizer.tcl kilda/network.tcl kilda/equations.tcl kilda/spec.tcl kilda/gmid.tcl kilda/sizes.tcl
build/design/ldo.sizes.tcl: $(SIZER) design/ldo.choices.tcl signoff/ldo.limits.toml $(addprefix tests/cases/gmid/,$(GMID_TABLES))
	@mkdir -p build/design
	bin/kilda size $@ build/design/sizer_report.txt > build/design/size.out || { cat build/design/size.out; exit 1; }
	@tail -n 1 build/design/size.out

sizes: build/design/ldo.sizes.tcl
	cp build/design/ldo.sizes.tcl $(SIZES)
	cp build/design/sizer_report.txt doc/sizer_report.txt

build/layout/ldo_pass.mag: layout/pass_array.tcl layout/leaf/pass_finger.mag $(SIZES) kilda/sizes.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/pass_array.tcl < /dev/null > build/layout/pass_array.out 2>&1 || { cat build/layout/pass_array.out; exit 1; }
	@tail -n 1 build/layout/pass_array.out

build/cells/ldo_pass.spice: cells/ldo_pass.tcl $(SIZES) kilda/sizes.tcl
	tclsh cells/ldo_pass.tcl $(SIZES) $@

build/cells/ldo.spice: bin/kilda kilda/netlist.tcl kilda/sizes.tcl $(SIZES)
	bin/kilda netlist $(SIZES) $@

# committed schematics, held to the built ones by signoff's rebuilt check
cells: build/cells/ldo_pass.spice build/cells/ldo.spice
	cp build/cells/ldo_pass.spice cells/ldo_pass.spice
	cp build/cells/ldo.spice cells/ldo.spice

# CHECKS
test:
	tclsh tests/run.tcl

signoff: views
	signoff run signoff/ldo.toml

check: test signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# STUDIES
# every bench at every load and C_out at the three corners, on the schematic
SWEEP_LOADS = 1m,10m,50m
SWEEP_COUTS = 1u,4.7u
sweep: views
	@mkdir -p build/sweep
	for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/ldo.toml loop psrr --corner $$corner --schematic --samples 0 \
	    --at iload=$(SWEEP_LOADS) --at cout=$(SWEEP_COUTS) --out build/sweep/ac_$$corner || exit 1; \
	  signoff sim signoff/ldo.toml dc --corner $$corner --schematic --samples 0 \
	    --at iload=0,$(SWEEP_LOADS) --out build/sweep/dc_$$corner || exit 1; \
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
