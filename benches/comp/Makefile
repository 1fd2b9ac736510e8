# Every job is one ngspice run, so keep to make -j2 or less.
HAND_RUN := ../hand_run
RUN := run
CORNERS := tt slow_cold fast_hot
SEEDS := $(shell seq 1 20)
CELLS := $(wildcard ../../spice/*.spice)

.DELETE_ON_ERROR:
.PHONY: all trip delay offset clean
all: trip delay

trip: $(CORNERS:%=$(RUN)/trip_%.txt)
delay: $(CORNERS:%=$(RUN)/delay_%.txt)
offset: $(SEEDS:%=$(RUN)/offset_%.txt)
	grep -H trip_ $^ > $(RUN)/offset.txt

$(RUN)/trip_%.txt: comp_trip.sp $(CELLS)
	@mkdir -p $(RUN)
	$(HAND_RUN) comp_trip.sp $* $(RUN)/trip_$* > $@

$(RUN)/delay_%.txt: comp_delay.sp $(CELLS)
	@mkdir -p $(RUN)
	$(HAND_RUN) comp_delay.sp $* $(RUN)/delay_$* > $@

# One mismatch sample per run, seeded 1 to 20
$(RUN)/offset_%.txt: comp_offset.sp $(CELLS)
	@mkdir -p $(RUN)
	SEED=$* $(HAND_RUN) comp_offset.sp tt_mismatch $(RUN)/offset_$* > $@

clean:
	rm -rf $(RUN)
