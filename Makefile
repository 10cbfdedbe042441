# tyrian-resonator: build, tests, sign-off and the recorded sweeps.
#   make          build from source: the sequencer's netlist of kit cells, the section's layout and its
#                 extraction for simulation
#   make demo     the whole macro's response at tt: fc, gain, attenuation, power
#   make check    build, the project's tests, `signoff run` on every configuration, the pending list
#   make sweep-duty, make sweep-cnt   the recorded sweeps of design review R1 and R7 (outside CI;
#                 their results are written down in doc/sweeps.md with the run that made them)
#   make crossings  each block's shortest bench and the whole macro's response at the crossings of the
#                 supply, temperature and passive ranges (outside CI; results in doc/crossings.md, its
#                 tables typed out by scripts/crossings_table.py into build/crossings/table.md)
#   make mismatch-wide  psrr and image over 32 mismatch samples of a draw that CI does not use, side
#                 by side at low priority (outside CI; results in doc/psrr.md with the run)
#   make mismatch-start  wake and bias_start over 32 mismatch samples each of draws that CI does not
#                 use (outside CI; results in doc/bias.md with the run)
#   make psrr-draw  psrr_fc on the short deck (the 10.7 MHz supply tone alone, reltol 3e-4) over 32
#                 mismatch samples of a draw that CI does not use (outside CI; results in doc/psrr.md)
#   make layout   the section's layout: build/layout/section.gds and layout/section.png
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build demo test signoff check clean sweep-duty sweep-cnt crossings layout mismatch-wide mismatch-start psrr-draw
all: build
build: build/seq/seq.sp build/layout/section.gds build/extracted/section_sim.spice

# the sequencer: Yosys on the kit's typical Liberty, then typed into one SPICE subcircuit of kit cells
build/seq/seq_synth.v: rtl/seq.sv scripts/seq_synth.tcl
	mkdir -p build/seq
	TMPDIR=/tmp TERM=dumb yosys -q -c scripts/seq_synth.tcl
build/seq/seq.sp: build/seq/seq_synth.v scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py build/seq/seq_synth.v build/seq/seq.sp

demo: build
	$(SIGNOFF) sim signoff/tyrian.toml response --corner tt

test: build
	$(PYTHON) -m pytest -q tests

# every configuration whole; SIGNOFF FAIL (or ERROR) stops make; OPEN and PASS go on
signoff: build
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff

# design review R1: image and gain at 49.8, 50.0, 50.2% clk duty, and 45, 55% to show the cliff (tt)
DUTIES := 0.498,0.5,0.502,0.45,0.55
sweep-duty: build
	mkdir -p build/sweeps
	$(SIGNOFF) sim signoff/tyrian.toml image --corner tt --samples 0 --at duty=$(DUTIES) | tee build/sweeps/duty_image.log
	$(SIGNOFF) sim signoff/tyrian.toml response --corner tt --samples 0 --at duty=$(DUTIES) | tee build/sweeps/duty_response.log

# design review R7: wake against the cnt pins (tt); 8 is the recommended count
COUNTS := 0,1,8,16,26,31
sweep-cnt: build
	mkdir -p build/sweeps
	$(SIGNOFF) sim signoff/tyrian.toml wake --corner tt --samples 0 --at cnt=$(COUNTS) | tee build/sweeps/cnt_wake.log

# the crossings (benches/crossings.toml adds their corners to tyrian.toml's); slow-cold is ss_cold, a
# corner of every CI run
CROSSINGS := ss_hot,ff_lowv,ff_cold,ss_rclow,ff_rchigh
crossings: build
	mkdir -p build/crossings
	$(SIGNOFF) sim benches/crossings.toml tgate ota_loop bias_start clkgen --corner $(CROSSINGS) --out build/crossings/blocks | tee build/crossings/blocks.log
	$(SIGNOFF) sim benches/crossings.toml response --corner $(CROSSINGS) --out build/crossings/response | tee build/crossings/response.log
	$(PYTHON) scripts/crossings_table.py build/crossings/blocks/spec/values.csv build/crossings/response/spec/values.csv > build/crossings/table.md

# design review W10: psrr and image on 32 mismatch samples of another draw (CI draws its 8 with the
# default seed, 0). The draw is named: SEED_HOLLY is signoff's --seed 1225. psrr five samples and image
# three side by side, at low priority, so that it can run beside other work (WIDE_JOBS_PSRR and
# WIDE_JOBS_IMAGE set how many). signoff writes its tables (spec/table.md,
# spec/values.csv) at the end; each sample's run folder (build/wide/<draw>/spec/<bench>/tt_sample_*) holds
# its waveform and plan as soon as it has run, for the post alone (SIGNOFF_DIR=<folder> python3
# benches/post_psrr.py).
SEED_HOLLY := 1225
WIDE_SAMPLES := 32
WIDE_JOBS_PSRR := 5
WIDE_JOBS_IMAGE := 3
mismatch-wide: build
	mkdir -p build/wide
	nice -n 5 $(SIGNOFF) sim signoff/tyrian.toml psrr --corner tt --samples $(WIDE_SAMPLES) --seed $(SEED_HOLLY) -j $(WIDE_JOBS_PSRR) --out build/wide/holly_psrr > build/wide/holly_psrr.log 2>&1 & p=$$!; \
	nice -n 5 $(SIGNOFF) sim signoff/tyrian.toml image --corner tt --samples $(WIDE_SAMPLES) --seed $(SEED_HOLLY) -j $(WIDE_JOBS_IMAGE) --out build/wide/holly_image > build/wide/holly_image.log 2>&1 & q=$$!; \
	wait $$p; a=$$?; wait $$q; b=$$?; cat build/wide/holly_psrr.log build/wide/holly_image.log; test $$a -eq 0 -a $$b -eq 0

# the start-ups on a draw that CI does not use (CI's wake runs at the corners only, without mismatch):
# wake on 32 mismatch samples at tt, the draw SEED_MISTLETOE (signoff's --seed 1226), and bias_start's
# bias_ok on 32 samples of the draw SEED_W9 (--seed 9000001); results in doc/bias.md with the run
SEED_MISTLETOE := 1226
SEED_W9 := 9000001
WIDE_JOBS_WAKE := 6
mismatch-start: build
	mkdir -p build/wide
	nice -n 5 $(SIGNOFF) sim signoff/tyrian.toml wake --corner tt --samples $(WIDE_SAMPLES) --seed $(SEED_MISTLETOE) -j $(WIDE_JOBS_WAKE) --out build/wide/mistletoe_wake | tee build/wide/mistletoe_wake.log
	nice -n 5 $(SIGNOFF) sim signoff/tyrian.toml bias_start --corner tt --samples $(WIDE_SAMPLES) --seed $(SEED_W9) -j $(WIDE_JOBS_WAKE) --out build/wide/w9_bias_start | tee build/wide/w9_bias_start.log

# the psrr_fc row on the short deck (benches/psrr_draw.toml: benches/psrr_fc_short.sp, the 10.7 MHz supply
# tone alone at its two phases, reltol 3e-4) over 32 samples at tt of the draw SEED_WREN (signoff's --seed
# 1227; CI draws with seed 0), seven side by side at low priority; signoff's table and each sample's
# post.log under build/draw/wren; results in doc/psrr.md with the run. The target fails when a sample
# misses a row (signoff sim exits 1), and the log keeps every sample's figures.
SEED_WREN := 1227
DRAW_JOBS := 7
psrr-draw: build
	mkdir -p build/draw
	nice -n 5 $(SIGNOFF) sim benches/psrr_draw.toml psrr_fc_short --corner tt --samples $(WIDE_SAMPLES) --seed $(SEED_WREN) -j $(DRAW_JOBS) --out build/draw/wren | tee build/draw/wren.log

# the section drawn with klayout.db (signed off by signoff/section.toml)
layout: build/layout/section.gds
build/layout/section.gds: layout/section.py
	mkdir -p build/layout
	$(PYTHON) layout/section.py

# the section extracted by signoff (Magic, wiring capacitance; signoff/section.toml), then its drawn
# fingers merged into one instance a device for simulation (the whole macro's benches, signoff/tyrian.toml)
build/extracted/section.spice: build/layout/section.gds $(addprefix cells/,$(addsuffix .sp,section ota cmfb tgate_sig tgate_ref nsw)) signoff/section.toml
	$(SIGNOFF) extract -D simnet= --out build/extract signoff/section.toml section
build/extracted/section_sim.spice: build/extracted/section.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py build/extracted/section.spice build/extracted/section_sim.spice

clean:
	rm -rf build/seq build/signoff build/layout build/extracted build/extract
