# =============================================================================
# Makefile    leerx build, tests and characterisation
# =============================================================================

CELLS     := leerx_cg leerx_slice leerx_tia leerx_buffer leerx_replica leerx_bias leerx_bank
BUILD     := build
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON    ?= python3
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

NETLISTS  := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists test signoff characterise loop-sweep blocker-sweep clean

all: netlists

# -----------------------------------------------------------------------------
# Schematic netlists
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# The top .subckt line is restored so that the netlist also runs in plain
# ngspice. The undo setting keeps parallel xschem runs from failing.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $*.raw.spice $*.sch
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Every bench runs even where a row is missed. The target fails where a run
# gave no value (a crash or a failed measure).
characterise: netlists
	@rm -f $(BUILD)/characterise.log
	@for bench in ac noise reject blocker loop replica tia startup notch function; do \
	    signoff sim signoff/leerx.toml $$bench --corner tt --samples 0 \
	        --out $(BUILD)/characterise/$$bench | tee -a $(BUILD)/characterise.log; \
	done
	@! grep -q "not measured" $(BUILD)/characterise.log

loop-sweep: netlists
	$(PYTHON) scripts/loop_sweep.py --out results/loop_sweep.csv

# Blocker EMF from -18 to -8 dBm in 50 ohm, at tt and ss_hot
BLOCKER_EMF := 0.0797,0.1262,0.1589,0.2000,0.2518

blocker-sweep: netlists
	signoff sim signoff/leerx.toml blocker --corner tt,ss_hot --at emf_blocker=$(BLOCKER_EMF) \
	    --out $(BUILD)/blocker-sweep > $(BUILD)/blocker-sweep.log || true
	{ echo "# Written by make blocker-sweep; schematic, signoff sim of the blocker bench."; \
	  echo "# Every run's summary, failed runs too:"; \
	  grep '^blocker ' $(BUILD)/blocker-sweep.log | sed 's/^/# /'; \
	  cat $(BUILD)/blocker-sweep/spec/values.csv; } > results/blocker_sweep.csv

clean:
	rm -rf $(BUILD)
