# Every job is one ngspice run, so keep to make -j2 or less.
HAND_RUN := ../hand_run
RUN := run
CORNERS := tt slow_cold fast_hot
CELLS := $(wildcard ../../spice/*.spice)

.DELETE_ON_ERROR:
.PHONY: all ron switch clean
all: ron switch

ron: $(CORNERS:%=$(RUN)/ron_%.txt)
switch: $(CORNERS:%=$(RUN)/switch_%.txt)

$(RUN)/ron_%.txt: dac_ron.sp $(CELLS)
	@mkdir -p $(RUN)
	$(HAND_RUN) dac_ron.sp $* $(RUN)/ron_$* > $@

$(RUN)/switch_%.txt: dac_switch.sp $(CELLS)
	@mkdir -p $(RUN)
	$(HAND_RUN) dac_switch.sp $* $(RUN)/switch_$* > $@

clean:
	rm -rf $(RUN)
