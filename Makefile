# gatewear: library merge and test entry points
GATEWEAR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))bin/gatewear

.PHONY: merge test

NAME ?= gatewear_$(CORNER)

# make merge OUT=lib/fresh/tt CORNER=tt CELLS="DHLx2_ASAP7_75t_R ..." ?NAME=gatewear_tt?
# The merged file is always remade, so a cell left out of this run drops out.
merge:
	$(GATEWEAR) merge -name $(NAME) -out $(OUT)/gatewear_$(CORNER).lib \
		$(foreach cell,$(CELLS),$(OUT)/$(cell).lib)

test:
	tests/run
