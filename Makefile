# gatewear: library merge, the whole-library build and the test entry point
GATEWEAR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))bin/gatewear

.PHONY: merge library test

NAME ?= gatewear_$(CORNER)

# make merge OUT=lib/fresh/tt CORNER=tt CELLS="DHLx2_ASAP7_75t_R ..." ?NAME=gatewear_tt?
# The merged files are always remade, so a cell left out of this run drops out.
merge:
	$(GATEWEAR) merge -name $(NAME) -folder $(OUT) -corner $(CORNER) $(CELLS)

# make library: every cell of cells/library.txt, fresh and aged, with our own
# checks and signoff on the whole-library configurations. TT only so far.
LIBRARY_CELLS := cells/library.txt
# The clock gate's scan enable is taken high a tenth of the time.
SP := D 0.5 CLK 0.5 A 0.5 B 0.5 ENA 0.5 SE 0.1
# uneven shift sets of the fit's check, each with its own points
UNEVEN_SETS := tests/cases/fit/dfflqx4_uneven1.tcl tests/cases/fit/dfflqx4_uneven2.tcl
library:
	$(GATEWEAR) char -cells $(LIBRARY_CELLS) -corner TT -out lib/fresh
	$(GATEWEAR) stress -cells $(LIBRARY_CELLS) -sp "$(SP)" -years 10 -corner TT \
		-out lib/stress/shifts.tcl -report lib/stress/stress_report.md
	$(GATEWEAR) stress -cells $(LIBRARY_CELLS) -sp "$(SP)" -years 5 -corner TT \
		-out lib/stress/shifts5y.tcl -report lib/stress/stress_report5y.md
	$(GATEWEAR) stress -cells $(LIBRARY_CELLS) -sp "$(SP)" -years 20 -corner TT \
		-out lib/stress/shifts20y.tcl -report lib/stress/stress_report20y.md
	$(GATEWEAR) stress -cells $(LIBRARY_CELLS) -sp "D 0.9 CLK 0.5 A 0.5 B 0.5 ENA 0.5 SE 0.1" -years 10 -corner TT \
		-out lib/stress/shifts_d09.tcl -report lib/stress/stress_report_d09.md
	$(GATEWEAR) age -lib lib/fresh -shifts lib/stress/shifts.tcl -out lib/aged10y -cells $(LIBRARY_CELLS) \
		-unseen "lib/stress/shifts5y.tcl lib/stress/shifts20y.tcl lib/stress/shifts_d09.tcl $(UNEVEN_SETS)"
	$(GATEWEAR) derate -fresh lib/fresh -aged lib/aged10y -sdc lib/age10y.sdc -cells $(LIBRARY_CELLS)
	$(GATEWEAR) check -cells $(LIBRARY_CELLS) -corner TT -lib lib/fresh
	$(GATEWEAR) check -cells $(LIBRARY_CELLS) -corner TT -lib lib/aged10y
	$(GATEWEAR) stats -cells $(LIBRARY_CELLS) -corner TT -lib lib/fresh
	$(GATEWEAR) stats -cells $(LIBRARY_CELLS) -corner TT -lib lib/aged10y
	signoff run signoff/fresh.toml
	signoff run signoff/aged.toml
	signoff run signoff/fresh_icg.toml
	signoff run signoff/aged_icg.toml

test:
	tests/run
