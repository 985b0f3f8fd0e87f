# make -j8 runs every form at every point, its mismatch samples, its cold
# recovery and its cost, each job one ngspice run at a time, then writes
# the table. Each form's netlist is the block of designs/bpamp_sky130 with
# its own fgn side.
ROOT := ../..
FORMS := $(shell tclsh run.tcl forms)
POINTS := tt_27 tt_85 ss_27 ss_85 ff_27 ff_85 sf_27 sf_85 fs_27 fs_85
SAMPLES := samples_tt_27 samples_tt_85 samples_sf_27 samples_sf_85
COLD := cold_tt cold_ss cold_ff cold_sf cold_fs
JOBS := $(foreach form,$(FORMS),$(foreach job,$(POINTS) $(SAMPLES) $(COLD) cost,runs/$(form)/$(job)/result.tcl))
NOTE := $(ROOT)/doc/bpamp_sky130_feedback_table.md

all: $(NOTE) devices.txt sustained.txt mechanism.txt lengths.txt integration.txt

runs/netlists: feedback.tcl run.tcl $(ROOT)/designs/bpamp_sky130/bpamp.spice
	tclsh run.tcl netlists
	touch $@

# A job leaves result.tcl only when every run in it was read.
runs/%/result.tcl: runs/netlists
	tclsh run.tcl job $* > runs/$(subst /,_,$*).out 2>&1 || { cat runs/$(subst /,_,$*).out; exit 1; }

$(NOTE): $(JOBS) table.tcl feedback.tcl
	tclsh table.tcl $@.partial
	mv $@.partial $@

devices.txt: devices.tcl feedback.tcl
	tclsh devices.tcl $@.partial
	mv $@.partial $@

# The element-alone figure against a long transient of the whole loop
sustained.txt: $(JOBS) sustained.tcl
	tclsh sustained.tcl $@.partial
	mv $@.partial $@

# The element's rectification with its bodies on five nodes
mechanism.txt: mechanism.tcl feedback.tcl
	tclsh mechanism.tcl $@.partial
	mv $@.partial $@

# Each form's lower corner at its chain length and at the next shorter one
lengths.txt: runs/netlists lengths.tcl
	tclsh lengths.tcl $@.partial
	mv $@.partial $@

# One tone run under other integration settings
integration.txt: runs/netlists integration.tcl
	tclsh integration.tcl $@.partial
	mv $@.partial $@

clean:
	rm -rf runs $(NOTE).partial $(foreach file,devices sustained mechanism lengths integration,$(file).txt.partial)

.PHONY: all clean
