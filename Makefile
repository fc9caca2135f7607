SHELL := bash
PYTHON ?= python3
# each whole-macro ngspice run holds about 2.9 GiB, so the seven whole-macro runs of the macro bench fit at once in 23 GiB
SIGNOFF_JOBS ?= 7
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED_CELLS := cells/tayro_group.sp cells/tayro_macro.sp cells/tayro_slice.sp cells/tayro_probed.sp
PERIPHERY_CELLS := cells/tayro_timing.sp cells/tayro_row_decoder.sp
STIMULUS := $(foreach bench,macro energy column read power startup standby demo,tests/cases/$(bench).stim.sp tests/cases/$(bench).expect.json)

.PHONY: all netlists stimulus demo test pytest signoff r5 energy-sweep column margins startup macro-1v5 crossings clean

all: netlists stimulus ctrl

include mk/ctrl.mk

netlists: $(GENERATED_CELLS) $(PERIPHERY_CELLS)

$(GENERATED_CELLS) &: scripts/gen_netlists.py $(foreach cell,bitcell precharge write_mux sense_amp recycler drivers row_decoder timing,cells/tayro_$(cell).sp)
	$(PYTHON) scripts/gen_netlists.py

$(PERIPHERY_CELLS) &: scripts/gen_periphery.py
	$(PYTHON) scripts/gen_periphery.py

stimulus: $(STIMULUS)

$(STIMULUS) &: scripts/gen_stimulus.py
	$(PYTHON) scripts/gen_stimulus.py

demo: all
	signoff sim benches/long.toml demo --corner tt

test: all pytest ctrl-test ctrl-test-gates signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

r5: all
	mkdir -p build/r5
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/r5/.spiceinit
	cd build/r5 && ngspice -b $(CURDIR)/benches/r5_onres.sp | tee r5.log | grep -E '^[a-z_0-9]+ += '

# one group on its own line drivers at tt, each configuration with recycling and in the baseline, outside CI
energy-sweep: all
	$(PYTHON) scripts/energy_sweep.py -j 6

clean:
	rm -rf build

# long benches, outside CI: mismatch samples of the critical slice at ff and fs (the ss samples of the locked rows
# run in CI), the word line against WD and S1 at every corner at 10% of the supply, the start-up from empty tanks,
# and the whole macro at 1.5 V
column: all
	signoff sim -j $(SIGNOFF_JOBS) benches/long.toml column --corner ff --samples 20 --at vdd=1.98 --at temp=85
	signoff sim -j $(SIGNOFF_JOBS) benches/long.toml column --corner fs --samples 20 --at vdd=1.62 --at temp=-40

margins: all
	for corner in tt ss ff sf fs; do signoff sim benches/long.toml margins --corner $$corner || exit 1; done

startup: all
	signoff sim -j $(SIGNOFF_JOBS) benches/long.toml startup

macro-1v5: all
	signoff sim -j 2 benches/long.toml macro --corner tt --at vdd=1.5 --at temp=-40,85

# crossings of the locked corners, outside CI: the column and read benches once each at every crossing,
# without mismatch, all column runs before the read runs (make -j2 crossings runs two at once)
CROSSINGS := ss_cold ff_low_hot sf_cold fs_hot ss_passives_low ff_passives_high
CROSSING_COLUMN_RUNS := $(CROSSINGS:%=crossings-column-%)
CROSSING_READ_RUNS := $(CROSSINGS:%=crossings-read-%)

# a row's own supply and temperatures replace a corner's: the read rows' (-40 and 85 C), and the column bench's
# only row without samples, the 1.5 V stretch row, so each run is given its crossing's supply and temperature
crossing_temp.ss_cold := -40
crossing_temp.ff_low_hot := 85
crossing_temp.sf_cold := -40
crossing_temp.fs_hot := 85
crossing_temp.ss_passives_low := -40
crossing_temp.ff_passives_high := 85
crossing_vdd.ss_cold := 1.62
crossing_vdd.ff_low_hot := 1.62
crossing_vdd.sf_cold := 1.62
crossing_vdd.fs_hot := 1.62
crossing_vdd.ss_passives_low := 1.62
crossing_vdd.ff_passives_high := 1.98

.PHONY: $(CROSSING_COLUMN_RUNS) $(CROSSING_READ_RUNS)

crossings: all
	@status=0; \
	$(MAKE) --no-print-directory -k -O $(CROSSING_COLUMN_RUNS) || status=1; \
	$(MAKE) --no-print-directory -k -O $(CROSSING_READ_RUNS) || status=1; \
	exit $$status

$(CROSSING_COLUMN_RUNS): crossings-column-%:
	@mkdir -p build/signoff
	set -o pipefail; signoff sim -j 1 benches/crossings.toml column --corner $* --samples 0 \
		--at vdd=$(crossing_vdd.$*) --at temp=$(crossing_temp.$*) \
		--out build/signoff/crossings_column_$* 2>&1 | tee build/signoff/crossings_column_$*.log

$(CROSSING_READ_RUNS): crossings-read-%:
	@mkdir -p build/signoff
	set -o pipefail; signoff sim -j 1 benches/crossings.toml read --corner $* --samples 0 --at temp=$(crossing_temp.$*) \
		--out build/signoff/crossings_read_$* 2>&1 | tee build/signoff/crossings_read_$*.log
