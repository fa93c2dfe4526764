# ==============================================================================
# Makefile  build and check pa26
# ==============================================================================

SIGNOFF    ?= signoff
PYTHON     ?= python3
PYTHON_EXE ?= python3
BUILD      := build

CONFIGS := $(wildcard signoff/*.toml)
SAR_SRC := logic/trim_sar.sv logic/trim_sar_cosim.sv

.PHONY: all logic layout figures logic-bench flow chain chain-halfstep iq-mismatch crossed outside test check clean

all: logic layout

# ------------------------------------------------------------------------------
# Search logic for d_cosim
# ------------------------------------------------------------------------------

logic: $(BUILD)/logic/trim_sar.vvp

$(BUILD)/logic/trim_sar.vvp: $(SAR_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(SAR_SRC)

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py $@

figures: doc/figures/core_layout.png

doc/figures/core_layout.png: $(BUILD)/layout/core.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $< $@

# ------------------------------------------------------------------------------
# Benches and checks
# ------------------------------------------------------------------------------

logic-bench:
	sh bench/logic/run.sh

flow:
	sh flow/run.sh

chain: logic
	$(SIGNOFF) sim signoff/pa26.toml chain --corner typ

# The chain at its time step bound and at half of it, at every corner or at
# those named in CORNERS. Outside CI: each corner takes about 15 minutes of
# CPU.
CORNERS ?= typ slow_cold slow_hot fast_cold fast_hot

chain-halfstep: logic
	$(PYTHON) bench/post/halfstep.py --corners $(CORNERS)

# Crossed corners of process, supply and passives, with their own limits.
# Outside CI: the chain alone takes most of an hour at each crossing.
crossed: logic layout
	$(SIGNOFF) run crossed/crossed.toml -j 2

# The 1 ms supply ramp and the held tone at typical, with their own rows.
# Outside CI: the ramp alone takes about 95 minutes.
outside: logic layout
	$(SIGNOFF) run outside/outside.toml -j 2

# The trim bench over 50 fixed-seed mismatch samples at the corners in
# IQ_CORNERS. Outside CI: each corner takes about 30 minutes of CPU.
IQ_CORNERS ?= typ slow_cold slow_hot fast_cold fast_hot

iq-mismatch: logic layout
	@for corner in $(IQ_CORNERS); do \
	  $(SIGNOFF) sim signoff/pa26.toml trim --corner $$corner --samples 50 -j 2 --out $(BUILD)/signoff/iq-mismatch.$$corner || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

check: logic layout test
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
