# ---------------------------------------------------------------------------
# Makefile  tacrx simulation, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
# the kit PCells need the klayout module: $(PYTHON_EXE) where it is set
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
JOBS    ?= 4

.PHONY: sim mismatch test pytest signoff tables bench compression crossings lock-range supply-model wake datasheet layout layout-plot clean

# nominal receiver at one corner: both ends of the LO range, both LO levels, no samples
sim: layout
	signoff sim signoff/tacrx.toml rx --corner $(CORNER) --samples 0 -j $(JOBS)

# rx and supply rows under mismatch at tt, with their nominal runs
mismatch: layout
	signoff sim signoff/tacrx.toml rx supply --corner tt -j $(JOBS) --out build/signoff/mismatch

# one bench at one corner: make bench BENCH=lna CORNER=ss_cold
bench: layout
	signoff sim signoff/tacrx.toml $(BENCH) --corner $(CORNER) -j $(JOBS)

# tests, then every sign-off configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# core layout: kit PCells one at a time, then the gdstk script
layout:
	mkdir -p build/gds/pcells
	for name in $$($(PYTHON) layout/tacrx_core.py --pcells); do \
		$(KLAYOUT_PYTHON) layout/pcells.py $$name build/gds/pcells/$$name.gds || exit 1; \
	done
	$(PYTHON) layout/tacrx_core.py

# layout plot for the core note (generated, committed)
layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/gds/tacrx_core.gds doc/plots/tacrx_core_layout.png

# device tables (generated, committed)
tables:
	$(PYTHON) -m tacrx.hbt --out doc/hbt_tables.csv --vce-out doc/hbt_ft_vce.csv --plot doc/plots/hbt_ft.png

# rx at 10 dB more drive (-40 dBm), against the -50 dBm of the rows
compression: layout
	signoff sim signoff/tacrx.toml rx --corner tt --samples 0 --at flo=11.45e9 --at rf_emf=6.325e-3 --at lo_emf=0.6 -j 1 --out build/signoff/compression

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: layout
	signoff sim crossings/tacrx_crossings.toml lna div op bias mixgm rx -j $(JOBS) --out build/signoff/crossings

# model supply rejection against the supply deck on the same 10 seeds, one LO
# of each band at 0.3 V, outside CI. The comparison fails on any run that
# printed no figure, so a sim that reports a missed row does not stop it.
SUPPLY_AT  := --at flo=10.5e9,11.55e9 --at lo_emf=0.3
SUPPLY_OUT ?= build/signoff/supply-model-$(shell git rev-parse --short HEAD)
supply-model: layout
	-signoff sim signoff/tacrx.toml supply --corner tt --samples 10 $(SUPPLY_AT) -j $(JOBS) --out $(SUPPLY_OUT)-deck
	-signoff sim signoff/tacrx.toml model_supply --corner tt --samples 10 $(SUPPLY_AT) -j $(JOBS) --out $(SUPPLY_OUT)-model
	$(PYTHON) -m tacrx.supply_compare $(SUPPLY_OUT)-deck $(SUPPLY_OUT)-model

# divider and chain started from power-down with the LO running, outside CI.
# The divider runs at each end of the span at its corner, both LO levels,
# and the chain at tt beside the rx deck, each under the same two mismatch
# samples, because no latch split is held. A run may fail and the rest go
# on, so the last step fails on any run that printed no figure.
WAKE_COMMIT := $(shell git rev-parse --short HEAD)
WAKE_DIV    := ss:ss_cold:11.70e9:0.3 ff:ff_hot:10.30e9:0.3 ss:ss_cold:11.70e9:0.6 ff:ff_hot:10.30e9:0.6
wake: layout
	-for point in $(WAKE_DIV); do \
		set -- $$(echo $$point | tr : ' '); \
		signoff sim signoff/tacrx.toml wake_div --corner $$2 --samples 2 --at flo=$$3 --at lo_emf=$$4 \
			-j $(JOBS) --out build/signoff/wake-div-$$1-$$(echo $$4 | tr -d .)-$(WAKE_COMMIT); \
	done
	-signoff sim signoff/tacrx.toml rx rx_wake --corner tt --samples 2 --at flo=11.45e9 \
		--at flo_mid=11.55e9 --at lo_emf=0.6 -j $(JOBS) --out build/signoff/wake-rx-tt-$(WAKE_COMMIT)
	@status=0; \
	for log in build/signoff/wake-div-*-$(WAKE_COMMIT)/spec/wake_div/*/run.log; do \
		grep -q '^start_ns = [-0-9]' $$log && grep -q '^ratio = [0-9]' $$log || { echo "no figure in $$log"; status=1; }; \
		echo "$$log" | sed 's,.*/spec/wake_div/,,; s,/run.log,,'; grep -h '^\(ratio\|start_ns\|full_ns\|swing_mv\) = ' $$log; \
	done; \
	for log in build/signoff/wake-rx-tt-$(WAKE_COMMIT)/spec/*/*/post.log; do \
		grep -q '^gain_db = [0-9]' $$log || { echo "no figure in $$log"; status=1; }; \
		echo "$$log" | sed 's,.*/spec/,,; s,/post.log,,'; grep -h '^gain\(_i\|_q\)*_db = ' $$log; \
	done; \
	exit $$status

# datasheet tables and curves from one whole sign-off run and its model runs,
# named by the run and its commit (generated, committed):
# make datasheet RUN=build/signoff/tacrx NAME=CI-1ca7f8a
RUN  ?= build/signoff/tacrx
NAME ?=
datasheet:
	$(PYTHON) -m tacrx.datasheet $(RUN) doc/plots doc/datasheet_tables.rst --config signoff/tacrx.toml --readme README.md --name "$(NAME)"

# divider lock range at 0.3 V LO, 9.5 to 12.5 GHz, outside CI. Points
# beyond the span are meant to find the edge, so a missed row there is the
# record and does not stop the sweep; the ratio of every point is listed.
LOCK_LO := 9.5e9,9.75e9,10e9,10.25e9,10.5e9,10.75e9,11e9,11.25e9,11.5e9,11.75e9,12e9,12.25e9,12.5e9
lock-range: layout
	for corner in ss_cold ff_hot; do \
		signoff sim signoff/tacrx.toml div --corner $$corner --samples 0 --at flo=$(LOCK_LO) \
			--at lo_emf=0.3 --at split=0.2 --at esd=0 -j $(JOBS) --out build/signoff/lock-range-$$corner; \
		test -s build/signoff/lock-range-$$corner/spec/values.csv || exit 1; \
	done
	grep -h '^divider_range,' build/signoff/lock-range-*/spec/values.csv | cut -d, -f2,3

clean:
	rm -rf build
