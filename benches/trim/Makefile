# Hand runs of the trim procedure at 27 C; make -j2 at most, since each run is one ngspice at a time
ROOT := $(abspath ../..)
RUN ?= /tmp/$(shell id -un)_trim
CORNERS := tt slow_cold fast_hot

.PHONY: all $(CORNERS)
all: $(CORNERS)

$(CORNERS):
	cd $(ROOT) && python3 benches/trim/trim.py --hand $@ --dir $(RUN)/$@
