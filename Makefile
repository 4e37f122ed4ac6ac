# ------------------------------------------------------------------------------
# Makefile    build, loop run and checks of the synthesiser
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL     := rtl/mash111.sv rtl/mod_encoder.sv rtl/quiltra_mod.sv
CTRL    := rtl/quiltra_sync.sv rtl/quiltra_reset_sync.sv rtl/quiltra_gain.sv \
           rtl/quiltra_lock.sv rtl/quiltra_watchdog.sv rtl/quiltra_regs.sv \
           rtl/quiltra_seq.sv $(RTL) rtl/quiltra_ctrl.sv
MODEL   := model/rnm/params_design.svh $(sort $(wildcard model/rnm/*_rnm.sv))
COSIM   := build/rtl/quiltra_mod_cosim.vvp
BENCH   := build/rtl/tb_quiltra_mod.vvp
LOGIC   := build/logic/tb_quiltra_logic.vvp
RESET   := build/logic/tb_quiltra_reset.vvp
WATCHDOG := build/logic/tb_quiltra_watchdog.vvp
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: all setup rtl mod-bench logic-bench reset-test watchdog-test loop crossings divider-fmax drift-budget \
        model-characterise check signoff \
        pytest clean

all: rtl

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	@command -v patch >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q patch; }
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	@for tool in $(SIGNOFF) ngspice iverilog vvp verilator; do \
	    command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: $(COSIM) $(BENCH) $(RESET) $(WATCHDOG)

$(COSIM): $(RTL) rtl/quiltra_mod_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s quiltra_mod_cosim -o $@ $^

$(BENCH): $(RTL) tb/tb_quiltra_mod.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_quiltra_mod -o $@ $^

mod-bench: $(BENCH)
	vvp -n $(BENCH)

# The logic bench closes its loops around the core model at design values.
# Cases in tests/cases/logic_misses.txt are reported but not counted.
$(LOGIC): $(MODEL) $(CTRL) tb/tb_quiltra_logic.sv
	mkdir -p $(@D)
	$(IVERILOG) -s tb_quiltra_logic -o $@ $^

logic-bench: $(LOGIC)
	vvp -n $(LOGIC) +misses=tests/cases/logic_misses.txt

$(RESET): $(CTRL) tb/tb_quiltra_reset.sv
	mkdir -p $(@D)
	$(IVERILOG) -s tb_quiltra_reset -o $@ $^

reset-test: $(RESET)
	vvp -n $(RESET)

# Outage or pull-out verdict over sweeps of divider period and phase
$(WATCHDOG): rtl/quiltra_sync.sv rtl/quiltra_reset_sync.sv rtl/quiltra_watchdog.sv tb/tb_quiltra_watchdog.sv
	mkdir -p $(@D)
	$(IVERILOG) -s tb_quiltra_watchdog -o $@ $^

watchdog-test: $(WATCHDOG)
	vvp -n $(WATCHDOG)

# ------------------------------------------------------------------------------
# Closed loop at the typical corner
# ------------------------------------------------------------------------------

# The whole loop on transistors, about 40 minutes of CPU, outside CI
loop: rtl
	QUILTRA_LOOP_STAGE=transistor $(SIGNOFF) sim signoff/quiltra.toml loop --corner tt --out build/sweeps/loop
	mkdir -p doc/plots
	cp build/sweeps/loop/spec/loop/tt/lock_transient.png doc/plots/lock_transient.png

# ------------------------------------------------------------------------------
# Block benches at the range crossings, outside CI
# ------------------------------------------------------------------------------

crossings:
	$(PYTHON) benches/crossings.py --jobs 2 --doc doc/crossings.rst

# Divider frequency sweep at the signoff corners, outside CI
divider-fmax:
	$(SIGNOFF) sim signoff/sweeps/quiltra_sweeps.toml divider_fmax --corner tt,ss_hot,ff_cold \
	    --samples 0 -j 2 --out build/sweeps/divider_fmax

# The model bench's oscillator decks and divider search at the signoff
# corners, recorded in model/characterisation/, outside CI. The model bench
# fails while a record differs from the decks and cells it would run.
model-characterise:
	QUILTRA_MODEL_CHARACTERISE=1 $(SIGNOFF) sim signoff/quiltra.toml model --corner tt,ss_hot,ff_cold \
	    -j 3 --out build/sweeps/model_characterise

# vctrl drift in lock from -40 to 125 C on the vco bench, outside CI
drift-budget:
	$(PYTHON) model/drift_budget.py --out build/drift $(DRIFT_FLAGS)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# pytest runs beside signoff, whose runs leave cores idle near their end
check: rtl
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) -s signoff; signed=$$?; \
	wait $$tests; tested=$$?; \
	echo "== $(PYTHON) -m pytest -q tests"; cat build/pytest.log; \
	test $$signed -eq 0 && test $$tested -eq 0

signoff: rtl
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pytest: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
