# Semkeep build and checks

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/semkeep.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := $(addprefix build/layout/,semkeep_sense.gds semkeep_column.gds semkeep_column_x3.gds)
CORNER ?= tt

.PHONY: all build tables decks macro layout rules generate pattern sim test pytest signoff sdc_check clean crossings crossing_matrix plots offset300 retention_mismatch retention_long read_access_mismatch bank_checkerboard bank_replica_plot model-params refresh_record refresh_flow datasheet-plots input_timing trim_compare

all: pattern

# generated views, rebuilt under build/ and compared with the committed copies by signoff
build: tables decks macro layout

tables:
	$(PYTHON) sizing/gmid.py --out build/sizing/tables --jobs $(JOBS)

decks:
	$(PYTHON) benches/make_decks.py --out build/decks
	$(PYTHON) benches/make_bank_decks.py --out build/decks

macro:
	$(PYTHON) cells/make_macro.py --out build/cells

# drawn column, its latch and three abutting columns, as GDS under build/layout
layout:
	$(PYTHON) layout/semkeep_column.py --out build/layout

# pictures of the drawn column for the README, committed with this script
plots: layout
	$(PYTHON) layout/plot_layout.py --gds build/layout --out doc

# our own measure of LU.b and the wide-line spacing rules on every drawn cell
rules: layout
	$(PYTHON) layout/rule_checks.py $(GDS)

# regenerate the committed copies after a change to a generator or a block's ports
generate:
	$(PYTHON) sizing/gmid.py --out sizing/tables --jobs $(JOBS)
	$(PYTHON) benches/make_decks.py
	$(PYTHON) benches/make_bank_decks.py
	$(PYTHON) cells/make_macro.py

# the whole macro writes and reads checkerboard and its inverse at one corner
pattern:
	signoff sim $(CONFIG) pattern --corner $(CORNER)
	cat build/signoff/semkeep.sim.pattern/spec/table.md

# any bench at any corner: make sim BENCH=column_read CORNER=ff_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, each run whole and all at once; each log is printed when all have ended
# The drawn column's configuration then runs beside the macro's first runs rather than after its
# last, which saved about three minutes of wall time in the clean-clone CI run of 35f2279.
signoff: build
	mkdir -p build/logs
	status=0; pids=""; \
	for config in $(CONFIGS); do signoff run $$config > build/logs/$$(basename $$config .toml).txt 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).txt; done; exit $$status

# the refresh controller's SDC against the slowest clock to Q of the sign-off run
sdc_check:
	$(PYTHON) flow/sdc_check.py flow/semkeep_refresh.sdc build/signoff/semkeep/spec/column_read build/signoff/semkeep_column/spec/neighbours

test: build pytest rules signoff sdc_check

clean:
	rm -rf build

# long mismatch runs, outside CI
offset300:
	signoff sim $(CONFIG) offset --corner ff_hot --samples 300

retention_mismatch:
	signoff sim benches/mismatch/mismatch.toml retention --corner ff_hot --at vdd=1.32 --at reads=90

# the retention curve at ff_hot and 1.32 V past its crossing, 90 reads on one transient, outside CI
retention_long:
	signoff sim $(CONFIG) retention --corner ff_hot --at vdd=1.32 --at reads=90 -j 1
	grep -h 't_retention_us\|signal_mv\|retention_lower_bound' build/signoff/semkeep.sim.retention/spec/retention/*/post.log

# checkerboard and its inverse written and read on all 64 rows of the bank at tt, outside CI
# in four runs of 16 rows at once, each about an hour of one core
bank_checkerboard:
	for run in 0 1 2 3; do signoff sim $(CONFIG) bank_checkerboard_$$run --corner tt --at temp=27 -j 1 > build/bank_checkerboard_$$run.log 2>&1 & done; wait
	grep -H 'bits_correct\|bits_wrong\|desel_' build/signoff/semkeep.sim.bank_checkerboard_*/spec/bank_checkerboard_*/*/run.log

# the datasheet's picture of the replica timing, one read at the slowest and the fastest corner
bank_replica_plot:
	signoff sim $(CONFIG) bank_replica_wave --corner ss_cold --at temp=0 -j 1 --out build/sim_wave_ss_cold
	signoff sim $(CONFIG) bank_replica_wave --corner ff_hot --at temp=85 -j 1 --out build/sim_wave_ff_hot
	$(PYTHON) doc/plot_replica.py --build build --out doc/bank_replica_timing.png

# read access of one drawn column over 30 mismatch samples, at ss_cold and at ss, 1.08 V, 85 C
read_access_mismatch: layout
	signoff sim benches/mismatch/read_access_mismatch.toml column_access -j 2
	cat build/signoff/read_access_mismatch.sim.column_access/spec/table.md

# shortest bench of each block at the crossings, outside CI; CORNERS="ss_hot ff_cold" runs some
crossings:
	benches/crossings/run.sh

# column_read at the twenty corners of the crossing matrix, outside CI. Each half is run at its own
# temperature with --at, because --corner alone also runs every row's 85 C point at each corner.
MATRIX_JOBS ?= 4
crossing_matrix: layout
	for temp in 0 85; do \
	  signoff sim benches/crossings/matrix.toml column_read --corner $$(sed -n "s/^name = \"\(.*_$${temp}c_[0-9]*\)\"/\1/p" benches/crossings/matrix.toml | paste -sd,) \
	    --at temp=$$temp -j $(MATRIX_JOBS) --out build/crossing_matrix_$$temp || exit 1; \
	done

# model parameters for the controller's benches, from the model bench's block runs at tt and ff_hot;
# the files in model/params are generated and committed
MODEL_RUNS := build/signoff/semkeep.sim.model/spec/model
model-params: layout
	mkdir -p model/params
	for corner in tt ff_hot; do \
	  signoff sim $(CONFIG) model --corner $$corner && \
	  cp $(MODEL_RUNS)/$$corner/parameters.txt model/params/$$corner.txt || exit 1; \
	done

# 10 ms of traffic through the refresh controller with the model at ff_hot, outside CI
refresh_record:
	$(PYTHON) rtl/refresh_bench.py --params model/params/ff_hot.txt --record-ms 10 --period-ns 10 --vdd 1.32 --vwl 2.6 --vref 1.07

# the stock OpenROAD flow on the refresh controller, and its slack and violation figures
refresh_flow:
	flow/run_flow.sh
	$(PYTHON) benches/pick/flow_pick.py build/flow

# the datasheet's plots, from the run folders of a whole sign-off run
datasheet-plots:
	$(PYTHON) doc/make_plots.py --signoff build/signoff --out doc

# input setup and hold against CLK at the five corners, one at a time, outside CI
input_timing:
	signoff sim benches/input_timing/input_timing.toml input_timing --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 1
	cat build/signoff/input_timing.sim.input_timing/spec/table.md

# column_read on the whole macro and on the trimmed one at tt and at ss, 1.08 V, 85 C, one run at a
# time. Only the copies at reltol 1e-4 are held to 1% in access and clock to Q, because at the decks'
# own tolerance the SAE flop's clock to Q moves by about 10 ps with the time steps that the rest of the
# netlist sets. The committed decks' figures are printed for the record.
TRIM_POINTS := tt:27 ss_cold:85
TRIM_CONFIG := benches/trim_compare/trim_compare.toml
TRIM_RUNS := $(CONFIG):column_read $(CONFIG):column_read_trim \
  $(TRIM_CONFIG):column_read_tight $(TRIM_CONFIG):column_read_trim_tight
trim_compare: layout
	rm -rf build/trim_compare
	$(PYTHON) benches/trim_compare.py decks build/trim_compare/decks
	status=0; \
	for point in $(TRIM_POINTS); do \
	  corner=$${point%:*}; temp=$${point#*:}; \
	  for run in $(TRIM_RUNS); do \
	    config=$${run%:*}; bench=$${run#*:}; \
	    signoff sim $$config $$bench --corner $$corner -j 1 --samples 0 --at temp=$$temp \
	      --out build/trim_compare/$${corner}_$$temp/$$bench || status=1; \
	  done; \
	done; \
	$(PYTHON) benches/trim_compare.py compare \
	  $(foreach point,$(TRIM_POINTS),build/trim_compare/$(subst :,_,$(point))) || status=1; \
	exit $$status
