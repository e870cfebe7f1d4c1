CONFIG := signoff/cersplitstage.toml
CORNER ?= tt
JOBS ?= 8

.PHONY: test staircase sine segment signoff sim clean

# Project tests: the measurement scripts against known answers and broken inputs
test:
	tclsh tests/all.tcl

# Whole stage on the staircase at one corner, with the plot of both halves
staircase:
	signoff sim $(CONFIG) staircase --corner $(CORNER)
	tclsh scripts/plot_staircase.tcl build/signoff/cersplitstage.sim.staircase/spec doc/staircase.png

# Near-Nyquist full-scale sine on the whole stage
sine:
	signoff sim benches/extra.toml sine --corner $(CORNER)

# One half's code held while its input sweeps past both segment edges
segment:
	signoff sim benches/extra.toml segment --corner $(CORNER)

signoff:
	signoff run $(CONFIG) -j $(JOBS)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
