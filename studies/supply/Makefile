# The table goes to a partial file first, so a failed run leaves no table.
run:
	tclsh run.tcl > supply.txt.partial
	mv supply.txt.partial supply.txt
	cat supply.txt

clean:
	rm -rf runs supply.txt supply.txt.partial

.PHONY: run clean
