# Trim timer testbench and reset test in Icarus, by hand
ROOT := $(abspath ../..)
RUN ?= $(ROOT)/build/logic

.PHONY: all clean
all:
	cd $(ROOT) && python3 benches/logic/logic.py --dir $(RUN)

clean:
	rm -rf $(RUN)
