# Hand runs of the replica deck, one run folder per corner
ROOT := $(abspath ../..)
RUN ?= /tmp/$(shell id -un)_replica
CORNERS := tt slow_cold fast_hot

.PHONY: all $(CORNERS)
all: $(CORNERS)

$(CORNERS):
	$(ROOT)/benches/hand_run $(CURDIR)/replica.sp $@ $(RUN)/$@
