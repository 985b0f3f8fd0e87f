MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
SIZES := designs/bpamp_sky130/sizes.tcl
CELLS := bpamp_pair bpamp_caparray bpamp_ota bpamp_resistors bpamp_pseudo bpamp_cload
GDS := $(CELLS:%=build/gds/%.gds) build/gds/bpamp.gds
LAYOUT_SOURCES := layout/sky130/build.tcl layout/sky130/draw.tcl arbuno/sizes.tcl arbuno/number.tcl \
	arbuno/pairs.tcl arbuno/kit.tcl arbuno/outline.tcl kits/sky130.tcl
KITS := sky130 sg13g2
PREDICT_CASES := tests/cases/bpamp_sky130_sizes.tcl tests/cases/bpamp_sg13g2_sizes.tcl
SPEC := specs/bpamp.spec
DESIGN := designs/bpamp_sky130
DESIGN_FILES := sizes.tcl bpamp.spice sizing.txt bpamp_pair.spice bpamp_caparray.spice \
	bpamp_ota.spice bpamp_resistors.spice bpamp_pseudo.spice bpamp_cload.spice \
	ac.sp noise.sp op.sp thd.sp psrr.sp cmrr.sp recovery.sp overload.sp check.sp

.DELETE_ON_ERROR:
.PHONY: all gds design design-check schematics tables tables-check predict check mutants signoff merged-netlist couplings overload rebuild pending test clean

all: gds signoff

gds: $(GDS)

build/gds/%.gds: layout/sky130/%.tcl $(LAYOUT_SOURCES) $(SIZES)
	@mkdir -p $(dir $@)
	CELL=$* SIZES=$(SIZES) GDS=$@ $(MAGIC) layout/sky130/build.tcl </dev/null >build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@grep -h "^bpamp" build/gds/$*.log || true

# The whole amplifier draws its six cells again in its own Magic session
build/gds/bpamp.gds: $(CELLS:%=layout/sky130/%.tcl)

# Sizes, netlist, benches and the cells' schematics, written again from the
# specification
design:
	bin/arbuno size $(SPEC) --kit sky130
	tclsh $(DESIGN)/write_cells.tcl

# Writes the design afresh into build/ and fails where it differs from the
# committed one
design-check:
	@rm -rf build/$(DESIGN)
	@bin/arbuno size $(SPEC) --kit sky130 --out build/$(DESIGN) >/dev/null
	@tclsh $(DESIGN)/write_cells.tcl build/$(DESIGN)
	@for file in $(DESIGN_FILES); do \
	  cmp -s $(DESIGN)/$$file build/$(DESIGN)/$$file || { echo "$(DESIGN)/$$file differs from a fresh arbuno size"; exit 1; }; \
	done; echo "$(DESIGN): every written file equals a fresh arbuno size"

schematics:
	tclsh $(DESIGN)/write_cells.tcl

# The netlist, the cells' schematics and the layout written again from the
# sizes: the build of each planted fault, after its patch changes the sizes
rebuild:
	bin/arbuno netlist $(DESIGN)
	tclsh $(DESIGN)/write_cells.tcl
	$(MAKE) --no-print-directory gds

# Writes the committed tables again, one ngspice run per kit and corner
tables:
	for kit in $(KITS); do bin/arbuno tables --kit $$kit || exit 1; done

# Builds the tables afresh and fails where they differ from the committed ones
tables-check:
	@for kit in $(KITS); do \
	  rm -rf build/tables/$$kit; \
	  bin/arbuno tables --kit $$kit --out build/tables/$$kit || exit 1; \
	  diff -r -q tables/$$kit build/tables/$$kit || { echo "tables/$$kit differs from a fresh build"; exit 1; }; \
	done

predict:
	@for sizes in $(PREDICT_CASES); do bin/arbuno predict $$sizes || exit 1; echo; done

# Predictions against ngspice at every corner
check:
	bin/arbuno check $(DESIGN)

# Each deliberate test bug of tests/mutants/ in its own copy, which the unit
# tests must fail
mutants:
	tests/mutants/run

# signoff judges bpamp on its rc extraction with the floating nets' pieces
# made one node each, which merged-netlist writes first
signoff: merged-netlist
	signoff run signoff/bpamp_sky130.toml
	bin/arbuno stretch build/signoff/bpamp_sky130/report.json

merged-netlist: gds
	signoff extract signoff/bpamp_sky130.toml bpamp -D merged=
	bin/arbuno merge build/extracted/bpamp.spice --nets 'fgp,fgn,prp*,prn*' --out build/extracted/bpamp_merged.spice

# The floating nodes' coupling to every net of Magic's extraction, which
# make merged-netlist writes, both sides beside each other. A net that
# moves with vdd or with the inputs' common mode and couples dC more to one
# side puts dC/C2 on vout against the signal's C1/C2, so a row of 80 dB
# allows 1e-4 C1 in all: 1.167 fF with C1 of 101 units at the low cap
# corner (115.5 fF). The circuit itself takes 0.732 fF of that (psrr of
# 84.05 dB at ff_hot on the schematic, studies/supply), so the sum of the
# differences over every net may be at most 0.43 fF.
COUPLING_LIMIT := 0.43
couplings:
	bin/arbuno couplings build/extracted/bpamp.spice --limit $(COUPLING_LIMIT)

# The datasheet's late figures after an overload without reset, on the
# schematic at every corner
CORNERS := tt ss_hot ss_cold ff_cold ff_hot sf fs
overload:
	@mkdir -p build/overload
	@for corner in $(CORNERS); do \
	  signoff sim signoff/bpamp_sky130.toml overload --corner $$corner --schematic --samples 0 \
	    >build/overload/$$corner.txt 2>&1 || { cat build/overload/$$corner.txt; exit 1; }; \
	  grep '^overload ' build/overload/$$corner.txt || { cat build/overload/$$corner.txt; exit 1; }; \
	done

pending:
	@echo "signoff/pending, the open items:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# Each stage prints its time and the core count. Every stage runs even when
# an earlier one fails, so CI shows the whole picture, and the pending list
# is printed last.
test:
	@status=0; \
	for stage in "tables:$(MAKE) --no-print-directory tables-check" \
	             "design:$(MAKE) --no-print-directory design-check" \
	             "layouts:$(MAKE) --no-print-directory gds" \
	             "tests:tclsh tests/all.tcl" \
	             "mutants:$(MAKE) --no-print-directory mutants" \
	             "predictions:$(MAKE) --no-print-directory predict" \
	             "check:$(MAKE) --no-print-directory check" \
	             "signoff bpamp_sky130:$(MAKE) --no-print-directory signoff" \
	             "couplings:$(MAKE) --no-print-directory couplings"; do \
	  start=$$(date +%s); sh -c "$${stage#*:}" || status=1; \
	  echo "stage $${stage%%:*}: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
