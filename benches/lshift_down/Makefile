# Hand runs of the down-shifter deck, one run folder per corner
ROOT := $(abspath ../..)
RUN ?= /tmp/$(shell id -un)_lshift_down
CORNERS := tt slow_cold fast_hot

.PHONY: all $(CORNERS)
all: $(CORNERS)

$(CORNERS):
	$(ROOT)/benches/hand_run $(CURDIR)/lshift_down.sp $@ $(RUN)/$@
