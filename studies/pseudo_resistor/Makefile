# The table goes to a partial file first, so a failed run leaves no table.
run:
	tclsh run.tcl > runs.txt.partial
	mv runs.txt.partial runs.txt
	cat runs.txt

clean:
	rm -rf runs runs.txt runs.txt.partial bsim4v5.out

.PHONY: run clean
