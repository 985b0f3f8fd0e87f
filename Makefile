MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
SIZES := designs/bpamp_sky130/sizes.tcl
CELLS := bpamp_pair bpamp_caparray
GDS := $(CELLS:%=build/gds/%.gds)
LAYOUT_SOURCES := layout/sky130/build.tcl layout/sky130/draw.tcl arbuno/sizes.tcl

.DELETE_ON_ERROR:
.PHONY: all gds schematics signoff pending test clean

all: gds signoff

gds: $(GDS)

build/gds/%.gds: layout/sky130/%.tcl $(LAYOUT_SOURCES) $(SIZES)
	@mkdir -p $(dir $@)
	CELL=$* SIZES=$(SIZES) GDS=$@ $(MAGIC) layout/sky130/build.tcl </dev/null >build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@grep -h "^bpamp_" build/gds/$*.log || true

schematics:
	tclsh designs/bpamp_sky130/write_cells.tcl

signoff: gds
	signoff run signoff/bpamp_sky130.toml

pending:
	@echo "signoff/pending, the open items:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# Each stage prints its time and the core count. Every stage runs even when
# an earlier one fails, so CI shows the whole picture, and the pending list
# is printed last.
test:
	@status=0; \
	for stage in "layouts:$(MAKE) --no-print-directory gds" \
	             "tests:tclsh tests/all.tcl" \
	             "signoff bpamp_sky130:signoff run signoff/bpamp_sky130.toml"; do \
	  start=$$(date +%s); sh -c "$${stage#*:}" || status=1; \
	  echo "stage $${stage%%:*}: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
