# gatewear: library merge and test entry points
GATEWEAR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))bin/gatewear

.PHONY: merge test

# make merge OUT=lib/fresh/tt CORNER=tt CELLS="DHLx2_ASAP7_75t_R ..."
# The merged file is always remade, so a cell left out of this run drops out.
merge:
	$(GATEWEAR) merge -name gatewear_$(CORNER) -out $(OUT)/gatewear_$(CORNER).lib \
		$(foreach cell,$(CELLS),$(OUT)/$(cell).lib)

test:
	tests/run
