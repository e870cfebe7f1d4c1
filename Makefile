CONFIG := signoff/cersplitstage.toml
EXTRA := benches/extra.toml
UNITS := benches/unit/units.toml
CORNER ?= tt
JOBS ?= 8
UNIT_BENCHES := clkgen_unit bootstrap_unit dac_unit_unit ladder_unit comparator_unit ota_unit bias_unit

.PHONY: test staircase sine segment units signoff clean

# Measurement scripts against known answers and broken records
test:
	tclsh tests/all.tcl

# Whole stage on the staircase, with the plot of both halves
staircase:
	signoff sim $(CONFIG) staircase --corner $(CORNER) --out build/staircase
	tclsh scripts/plot_staircase.tcl build/staircase/spec/staircase/$(CORNER) doc/staircase.png

# Near-Nyquist full-scale sine on the whole stage
sine:
	signoff sim $(EXTRA) sine --corner $(CORNER) --out build/sine

# Half A with its code held, input swept past both segment edges
segment:
	signoff sim $(EXTRA) segment --corner $(CORNER) --out build/segment

# Each block on its own bench
units:
	signoff sim $(UNITS) $(UNIT_BENCHES) --corner $(CORNER) -j $(JOBS) --out build/units

signoff:
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
