PYTHON ?= python3
CORNERS := tt slow_cold fast_hot
RUN := build/hand

.PHONY: setup main test pytest signoff integrators clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# TRANSISTOR MODULATOR AT TT
main: setup
	benches/hand_run benches/dc/dc.sp tt $(RUN)/main
	$(PYTHON) benches/dc/mean.py --settle 64 --count 512 --input 0.25 --dir $(RUN)/main
	$(PYTHON) benches/dc/plot.py $(RUN)/main doc/plots/dc_tt.png

# WHAT CI RUNS
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/sinter_pair.toml
	@echo "== signoff/pending"
	@cat signoff/pending

# INTEGRATOR FIGURES AT EVERY CORNER
integrators:
	@for corner in $(CORNERS); do \
	  for block in int1 int2; do \
	    benches/hand_run benches/$$block/ac_fixture.sp $$corner $(RUN)/$$block-$$corner > /dev/null && \
	    printf '%-10s %-5s ' $$corner $$block && \
	    grep -E '^(gain_a|gain_dc|ugf_hz|beta|leak_hz) ' $(RUN)/$$block-$$corner/run.log | awk '{printf "%s %s  ", $$1, $$3}' && echo; \
	  done; \
	done

clean:
	rm -rf build
