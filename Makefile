PYTHON ?= python3
CORNERS := tt slow_cold fast_hot
RUN := build/hand

.PHONY: setup main plots test pytest signoff integrators crossings sweeps cpu layout datasheet clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# TRANSISTOR MODULATOR AT TT
# The main job is 32 + 128 clocks of the dc deck, so that it stays under 5 minutes.
# The 512-clock figure of the specification is the converter bench's, in signoff and
# in `make plots`.
MAIN_CLOCKS := 160
main: setup
	@mkdir -p build/main
	sed 's/^tran 20n [^ ]*/tran 20n 125.011u/' benches/dc/dc.sp > build/main/main.sp
	benches/hand_run build/main/main.sp tt build/main/run
	$(PYTHON) benches/dc/mean.py --settle 32 --count 128 --input 0.25 --dir build/main/run
	$(PYTHON) benches/dc/plot.py build/main/run build/main/dc_tt.png --clocks $(MAIN_CLOCKS) --settle 32

# COMMITTED PLOT, FROM THE CONVERTER RUN AT TT ON THE EXTRACTED FIRST INTEGRATOR
plots: setup layout
	signoff extract signoff/sinter_pair_int1.toml sp_int1
	$(PYTHON) benches/converter/converter.py --hand tt --extracted build/extracted/sp_int1.spice --dir build/plots/converter_tt
	$(PYTHON) benches/converter/plot.py build/plots/converter_tt doc/plots/converter_tt.png

# WHAT CI RUNS
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run at the same time, and each is judged even when the other fails.
# The drawn block's log is printed after the models configuration, then the pending list.
signoff: layout
	@mkdir -p build; status=0; \
	signoff run signoff/sinter_pair_int1.toml > build/signoff_int1.log 2>&1 & int1=$$!; \
	signoff run signoff/sinter_pair.toml || status=1; \
	wait $$int1 || status=1; \
	echo "== signoff run signoff/sinter_pair_int1.toml"; cat build/signoff_int1.log; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# TRANSIENT COST, 40 us OF THE dc DECK AT ONE CORNER
# NETLIST=build/extracted/sp_int1.spice runs it on the extracted first integrator
CORNER ?= tt
cpu:
	$(PYTHON) benches/cpu/cpu.py --corner $(CORNER) $(if $(NETLIST),--netlist $(NETLIST) --dir build/cpu/$(CORNER)-extracted)

# INTEGRATOR FIGURES AT EVERY CORNER
integrators:
	@for corner in $(CORNERS); do \
	  for block in int1 int2; do \
	    benches/hand_run benches/$$block/ac_fixture.sp $$corner $(RUN)/$$block-$$corner > /dev/null && \
	    printf '%-10s %-5s ' $$corner $$block && \
	    grep -E '^(gain_a|gain_dc|ugf_hz|beta|leak_hz) ' $(RUN)/$$block-$$corner/run.log | awk '{printf "%s %s  ", $$1, $$3}' && echo; \
	  done; \
	done

# BLOCK DECKS AT THE CROSSINGS, OUTSIDE CI
crossings:
	$(PYTHON) benches/crossings/run.py --dir $(RUN)/crossings --out doc/crossings.md

# MODEL AND TRANSISTOR SWEEPS, OUTSIDE CI
# The transistor tone runs take about 100 CPU minutes each, and finished runs in
# build/sweeps are reused.
sweeps: layout
	signoff extract signoff/sinter_pair_int1.toml sp_int1
	$(PYTHON) benches/sweeps/sweeps.py --out doc/sweeps.md --plots doc/plots

# DATASHEET FROM A SIGNOFF RUN
# RUN is build/signoff of a whole CI run, or its sinter_pair folder, and COMMIT the commit
# that CI ran. The record, the plots and the generated tables are remade together.
datasheet:
	@test -n "$(COMMIT)" || { echo "usage: make datasheet RUN=<signoff run folder> COMMIT=<hash>"; exit 2; }
	$(PYTHON) benches/datasheet/collect.py $(RUN) --commit $(COMMIT)
	$(PYTHON) benches/datasheet/plots.py
	$(PYTHON) benches/datasheet/tables.py

# DRAWN FIRST INTEGRATOR
layout:
	$${PYTHON_EXE:-python3} layout/sp_int1.py

clean:
	rm -rf build
