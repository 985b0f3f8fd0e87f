# make -j8 runs the crossings and the mismatch samples, one ngspice run a
# job, then writes the table. The block is the extraction that make
# merged-netlist leaves in the project's build folder, copied once with the
# commit it was built from, so that a later build cannot change a study
# midway.
ROOT := ../..
CROSSINGS := $(shell tclsh run.tcl names)
SAMPLES := $(shell seq 1 200)
TABLE := $(ROOT)/doc/bpamp_sky130_crossings_table.md
HISTOGRAM := $(ROOT)/doc/bpamp_sky130_mismatch.png

all: $(TABLE) $(HISTOGRAM) chain.txt current.txt offset.txt

runs/bpamp_merged.spice:
	@test -r $(ROOT)/build/extracted/bpamp_merged.spice || { echo "run make merged-netlist in $(ROOT) first"; exit 1; }
	mkdir -p runs
	git -C $(ROOT) describe --always --dirty > runs/commit
	cp $(ROOT)/build/extracted/bpamp_merged.spice $@

runs/crossings/%/done: runs/bpamp_merged.spice
	tclsh run.tcl crossing $* > runs/crossing_$*.out 2>&1 || { cat runs/crossing_$*.out; exit 1; }
	touch $@

runs/mismatch/%/done: runs/bpamp_merged.spice
	tclsh run.tcl sample $* > runs/sample_$*.out 2>&1 || { cat runs/sample_$*.out; exit 1; }
	touch $@

runs/voltages/%/done: runs/bpamp_merged.spice
	tclsh run.tcl voltages $* > runs/voltages_$*.out 2>&1 || { cat runs/voltages_$*.out; exit 1; }
	touch $@

RUNS := $(CROSSINGS:%=runs/crossings/%/done) $(SAMPLES:%=runs/mismatch/%/done) runs/voltages/1/done

# The table goes to a partial file first, so a failed read leaves no table.
$(TABLE): $(RUNS) table.tcl crossings.tcl
	tclsh table.tcl $(TABLE).partial runs/mismatch.dat
	mv $(TABLE).partial $(TABLE)

# The fgn chain's device at each process and temperature, its predicted
# lower corner against the measured one
chain.txt: $(RUNS) chain.tcl
	tclsh chain.tcl chain.txt.partial
	mv chain.txt.partial chain.txt

# The supply current over the samples on the schematic, as drawn and with
# the bias mirrors' small devices widened
VARIANTS := base reference pbias both
runs/current/%.line: current.tcl
	@mkdir -p runs/current
	tclsh current.tcl $* > $@.partial
	mv $@.partial $@

current.txt: $(VARIANTS:%=runs/current/%.line)
	{ echo "Written by studies/crossings/current.tcl (make -C studies/crossings current.txt). Supply current in uA over"; \
	  echo "200 mismatch samples at tt on the schematic of designs/bpamp_sky130, seeds 1 to 200; widened devices are 4 times"; \
	  echo "as wide. mean3 is the mean plus three sigma, and over the count of samples above the 5 uA row."; echo; \
	  printf "%-10s %8s %8s %8s %8s %5s\n" variant mean sigma greatest mean3 over; \
	  cat $^; } > $@.partial
	mv $@.partial $@

# The output's offset over mismatch where the chain's feedback is least
offset.txt: runs/bpamp_merged.spice offset.tcl
	tclsh offset.tcl > offset.txt.partial
	mv offset.txt.partial offset.txt

$(HISTOGRAM): $(TABLE) histogram.gp
	gnuplot -e "data='runs/mismatch.dat'; image='$@'" histogram.gp

clean:
	rm -rf runs $(TABLE).partial chain.txt.partial current.txt.partial offset.txt.partial

.PHONY: all clean
