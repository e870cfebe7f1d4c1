CONFIG := signoff/cersplitstage.toml
EXTRA := benches/extra.toml
UNITS := benches/unit/units.toml
CORNER ?= tt
VIEW := schematic, half A extracted
JOBS ?= 8
UNIT_BENCHES := clkgen_unit bootstrap_unit dac_unit_unit ladder_unit comparator_unit ota_unit ota_gain bias_unit

.PHONY: test staircase plotter sine segment cpu thresholds_rig units signoff clean model calbench calreset calflow paper datasheet_plots

# Measurement scripts against known answers and broken records
test:
	tclsh tests/all.tcl

# Whole stage on the staircase in its four parts, with the plot of both halves
staircase: plotter layout
	signoff sim $(CONFIG) staircase --corner $(CORNER) --at part=0,1,2,3 -j 4 --out build/staircase
	tclsh scripts/plot_staircase.tcl $(CORNER) "$(VIEW)" build/staircase/staircase_$(CORNER).png build/staircase/spec/staircase/$(CORNER)_part_*

# gnuplot draws the plots; Debian's package is installed where it is missing
plotter:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; }
	@command -v gnuplot >/dev/null || { echo "gnuplot is missing and could not be installed"; exit 1; }

# Near-Nyquist full-scale sine on the whole stage
sine:
	signoff sim $(EXTRA) sine --corner $(CORNER) --out build/sine

# Half A with its code held, input swept past both segment edges
segment:
	signoff sim $(EXTRA) segment --corner $(CORNER) --out build/segment

# CPU time of a whole-stage and a flash conversion, one thread each, at tt
cpu:
	signoff sim $(EXTRA) cpu_stage cpu_flash --corner tt -j 2 --out build/cpu

# Every comparator with its own input on the shared ladder, for comparison with the flash
thresholds_rig:
	signoff sim $(EXTRA) thresholds_rig --corner $(CORNER) --out build/thresholds_rig

# Each block's own bench at the crossings of the specification's ranges
crossings:
	signoff sim benches/crossings.toml $(UNIT_BENCHES) startup --corner slow_cold,fast_hot_low_supply,slow_passives_low,fast_passives_high -j $(JOBS) --out build/crossings

# Whole-stage staircase under three fixed-seed mismatch samples at tt, and each segment's mean error
mismatch:
	signoff sim benches/mismatch.toml staircase --corner tt -j $(JOBS) --out build/mismatch
	for sample in 1 2 3; do tclsh scripts/segment_errors.tcl build/mismatch/spec/staircase/tt_part_*_sample_$$sample; done

# Each block on its own bench
units:
	signoff sim $(UNITS) $(UNIT_BENCHES) --corner $(CORNER) -j $(JOBS) --out build/units

# Real-number model at one corner: the corner characterised on transistors, then the model and the
# calibration logic over 20,000 conversions
model:
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model

# Calibration logic around the stage model, bit for bit, with planted shifts and a gain mismatch
calbench:
	tclsh benches/calbench.tcl

# Unknown output bits of the calibration logic after reset, in Icarus
calreset:
	tclsh benches/calreset.tcl

# The calibration logic through the stock OpenROAD flow to its final report, in build/calflow
calflow:
	tclsh flow/calflow.tcl

# The reference paper's test on the model: every unit capacitor off nominal by 0.5, 1 and 5 %
paper: plotter
	tclsh scripts/paper_test.tcl build/paper
	for sigma in 0.5 1.0 5.0; do tclsh scripts/plot_calibration.tcl sigma_$$sigma build/paper/sigma_$$sigma build/paper; done
	cat build/paper/paper.dat

# The datasheet's plots from the run folders of the last `signoff run` of the stage
datasheet_plots: plotter
	mkdir -p build/datasheet
	tclsh scripts/plot_staircase.tcl tt "half A extracted" build/datasheet/staircase.png build/signoff/cersplitstage/spec/staircase/tt_part_*
	cp build/datasheet/staircase.png doc/staircase.png
	tclsh scripts/plot_datasheet.tcl build/signoff/cersplitstage/spec tt "half A extracted" doc
	tclsh scripts/plot_calibration.tcl ss_hot build/signoff/cersplitstage/spec/model/ss_hot doc

signoff:
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build

# Half A's MDAC drawn in Magic, to build/layout/mdac_a.gds
.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mdac_a.tcl < /dev/null

# The committed picture of the drawn block, from the GDS that `make layout` writes
doc/mdac_a_layout.png: build/layout/mdac_a.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/mdac_a.gds $@ 1100
