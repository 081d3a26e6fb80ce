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
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE      := $(BUILD)/core/leerx_core.spice
MACRO     := $(BUILD)/macro/leerx_open.spice

# Every script in layout/ but the primitives draws one cell. The macro
# leerx_open places the others, so it is drawn last.
DRAWN     := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS   := $(DRAWN:%=$(BUILD)/layout/%.gds)

.PHONY: all netlists core macro layout layout-png model test signoff characterise loop-sweep blocker-sweep crossings \
        model-sweep frontier datasheet-curves datasheet loop-budget nf-mismatch-ss-hot clean

all: netlists core macro layout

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

# The drawn core is checked against one file that holds it and its leaves.
core: $(CORE)

$(CORE): $(BUILD)/xschem/leerx_cg.spice $(BUILD)/xschem/leerx_slice.spice \
         $(BUILD)/xschem/leerx_tia.spice spice/leerx_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# The macro leerx_open is checked against the whole circuit below bufin,
# without the wire loads that leerx.spice estimates for the undrawn top
# level, since the macro's extraction carries them.
macro: $(MACRO)

$(MACRO): $(NETLISTS) spice/leerx_core.spice spice/leerx.spice
	@mkdir -p $(@D)
	cat $^ | sed -e '/^cbout /d' -e '/^cbranch /d' > $@

# -----------------------------------------------------------------------------
# Layout of the core
# -----------------------------------------------------------------------------

layout: $(LAYOUTS)

# Each cell is drawn in an empty folder of its own, since a .mag left from an
# earlier run would be loaded with its old labels.
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 < /dev/null
	@test -s $(BUILD)/layout/$*/$*.gds || { tail -20 $(BUILD)/layout/$*/magic.log; exit 1; }
	mv $(BUILD)/layout/$*/$*.gds $@

$(BUILD)/layout/leerx_open.gds: $(filter-out $(BUILD)/layout/leerx_open.gds,$(LAYOUTS))

layout-png: $(LAYOUTS)
	@for cell in $(DRAWN); do \
	    $(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done
	$(PYTHON_EXE) scripts/pin_map.py $(BUILD)/layout/leerx_open.gds doc/leerx_open_pins.png

# -----------------------------------------------------------------------------
# Verilog-A model
# -----------------------------------------------------------------------------

model: $(BUILD)/model/leerx.osdi

$(BUILD)/model/leerx.osdi: model/leerx.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# Python packages of the measurement module, the model fit and the plots
REQUIREMENTS := $(BUILD)/requirements.stamp

$(REQUIREMENTS): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r $<
	@touch $@

test: $(REQUIREMENTS) netlists
	$(PYTHON) -m pytest -q tests

# The whole circuit's configuration runs beside the block configurations,
# which hold four runs each and would leave cores idle one after another.
# It takes every core, since its planted faults run alone at its end. Its
# report is printed when both are done. Every configuration runs even where
# one fails, and the target fails where any did.
MAIN_JOBS  := $(shell nproc)
SIDE_JOBS  := $(if $(filter 1 2,$(MAIN_JOBS)),1,2)

signoff: netlists core macro layout model
	@mkdir -p $(BUILD)
	@status=0; start=$$(date +%s); \
	{ signoff run signoff/leerx.toml -j $(MAIN_JOBS); code=$$?; \
	  echo "signoff/leerx.toml: $$(( $$(date +%s) - start )) s"; exit $$code; } \
	    > $(BUILD)/signoff-leerx.log 2>&1 & main=$$!; \
	for config in $(filter-out signoff/leerx.toml,$(CONFIGS)); do \
	    begin=$$(date +%s); \
	    signoff run $$config -j $(SIDE_JOBS) || status=1; \
	    echo "$$config: $$(( $$(date +%s) - begin )) s"; \
	done; \
	wait $$main || status=1; \
	cat $(BUILD)/signoff-leerx.log; \
	exit $$status

# Every bench runs even where a row is missed. The target fails where a run
# gave no value (a crash or a failed measure).
characterise: $(REQUIREMENTS) netlists core layout
	@rm -f $(BUILD)/characterise.log
	@for bench in ac noise reject blocker loop replica tia startup notch function; do \
	    signoff sim signoff/leerx.toml $$bench --corner tt --samples 0 \
	        --out $(BUILD)/characterise/$$bench | tee -a $(BUILD)/characterise.log; \
	done
	@! grep -q "not measured" $(BUILD)/characterise.log

loop-sweep: netlists core
	$(PYTHON) scripts/loop_sweep.py --out results/loop_sweep.csv

# Blocker EMF from -18 to -8 dBm in 50 ohm, at tt and ss_hot
BLOCKER_EMF  := 0.0797,0.1262,0.1589,0.2000,0.2518
BLOCKER_JOBS ?= 2

blocker-sweep: netlists core layout
	signoff sim signoff/leerx.toml blocker --corner tt,ss_hot --at emf_blocker=$(BLOCKER_EMF) -j $(BLOCKER_JOBS) \
	    --out $(BUILD)/blocker-sweep > $(BUILD)/blocker-sweep.log || true
	{ echo "# Written by make blocker-sweep; every block extracted, signoff sim of the blocker bench."; \
	  echo "# The netlist column reads schematic for every figure of this models configuration, although every block ran extracted."; \
	  echo "# Every run's summary, failed runs too:"; \
	  grep '^blocker ' $(BUILD)/blocker-sweep.log | sed 's/^/# /'; \
	  cat $(BUILD)/blocker-sweep/spec/values.csv; } > results/blocker_sweep.csv

# Each block's shortest bench at the corner crossings of scripts/crossings.toml,
# run once outside CI. Rows missed there are written down, not failed.
CROSSING_JOBS ?= 2

crossings: netlists core layout
	$(PYTHON) scripts/crossings.py --out $(BUILD)/crossings --csv results/crossings.csv --jobs $(CROSSING_JOBS)

# The NF rows' 16 mismatch samples again at ss_hot, where the NF margin is
# thinnest. Run once outside CI and recorded, failed samples too.
MISMATCH_JOBS ?= 4

nf-mismatch-ss-hot: netlists core layout
	signoff sim signoff/leerx.toml noise --corner ss_hot --samples 16 -j $(MISMATCH_JOBS) \
	    --out $(BUILD)/nf-mismatch-ss-hot > $(BUILD)/nf-mismatch-ss-hot.log 2>&1 || true
	{ echo "# Written by make nf-mismatch-ss-hot (signoff sim signoff/leerx.toml noise --corner ss_hot --samples 16)."; \
	  echo "# Every block extracted; signoff's netlist column reads schematic for every figure of this models configuration."; \
	  echo "# signoff sim also runs a row's own at settings (nf_full_ff_hot) at ss_hot; those runs are left out."; \
	  echo "# Row summaries, failed runs too:"; \
	  grep '^row ' $(BUILD)/nf-mismatch-ss-hot.log | grep -v ' at [^;]*=' | sed 's/^/# /'; \
	  awk -F, '$$2 !~ /=/' $(BUILD)/nf-mismatch-ss-hot/spec/values.csv; } > results/nf_mismatch_ss_hot.csv

clean:
	rm -rf $(BUILD)

# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

# The curve benches run outside CI, the ac and noise curves with the core
# extracted. Each signoff sim empties its own folder first.
DATASHEET := $(BUILD)/datasheet

datasheet-curves: netlists core layout
	@mkdir -p $(DATASHEET)
	signoff sim scripts/datasheet.toml curves_ac --corner tt -j 1 \
	    --out $(DATASHEET)/curves_ac > $(DATASHEET)/curves_ac.log 2>&1 || { cat $(DATASHEET)/curves_ac.log; exit 1; }
	signoff sim scripts/datasheet.toml curves_noise --corner tt -j 1 \
	    --out $(DATASHEET)/curves_noise > $(DATASHEET)/curves_noise.log 2>&1 || { cat $(DATASHEET)/curves_noise.log; exit 1; }
	signoff sim scripts/datasheet.toml curves_notch --corner tt,ss_hot,ff_cold -j 2 \
	    --out $(DATASHEET)/curves_notch > $(DATASHEET)/curves_notch.log 2>&1 || { cat $(DATASHEET)/curves_notch.log; exit 1; }
	@cat $(DATASHEET)/curves_ac.log $(DATASHEET)/curves_noise.log $(DATASHEET)/curves_notch.log

# The table reads the last whole sign-off runs in build/signoff.
datasheet:
	$(PYTHON) scripts/datasheet_plots.py --runs $(DATASHEET) --doc doc
	$(PYTHON) scripts/datasheet_table.py --out doc/datasheet_table.rst

# -----------------------------------------------------------------------------
# Model sweep and rejection frontier
# -----------------------------------------------------------------------------

# Both run outside CI on the model fitted at each corner. signoff's own exit
# status is not used, because a failed point stays in its corner's CSV as a
# row. The gather fails where a corner left no CSV.
MODEL_CORNERS := tt,ss_hot,ff_cold

model-sweep: netlists core layout
	signoff sim scripts/model.toml model_sweep --corner $(MODEL_CORNERS) -j 3 \
	    --out $(BUILD)/model-sweep > $(BUILD)/model-sweep.log 2>&1 || true
	$(PYTHON) -m model.characterise gather sweep --runs $(BUILD)/model-sweep --corners $(MODEL_CORNERS) \
	    --log $(BUILD)/model-sweep.log --out results/model_sweep.csv \
	    --made-by "make model-sweep (signoff sim scripts/model.toml model_sweep --corner $(MODEL_CORNERS) -j 3)"
	$(PYTHON) scripts/model_sweep_plot.py results/model_sweep.csv doc/model_sweep.png

# The held rows aim at the model's g a at tt, which model_ga reads from the
# tt fit first and --at hands to every corner. The gather also fails where a
# corner ran without that target. --at frontier_trial=1 trims the grid for a
# trial run and is never set here.
frontier: netlists core layout
	signoff sim scripts/model.toml model_ga --corner tt -j 1 \
	    --out $(BUILD)/frontier-ga > $(BUILD)/frontier-ga.log 2>&1 || true
	@ga_tt=$$($(PYTHON) -m model.characterise target --runs $(BUILD)/frontier-ga) \
	    || { cat $(BUILD)/frontier-ga.log; exit 1; }; \
	run="signoff sim scripts/model.toml model_frontier --corner $(MODEL_CORNERS) --at ga_tt=$$ga_tt -j 3"; \
	echo "$$run"; \
	$$run --out $(BUILD)/frontier > $(BUILD)/frontier.log 2>&1; \
	$(PYTHON) -m model.characterise gather frontier --runs $(BUILD)/frontier --corners $(MODEL_CORNERS) \
	    --log $(BUILD)/frontier.log --out results/rejection_frontier.csv --made-by "make frontier ($$run)"
	$(PYTHON) scripts/frontier_plot.py results/rejection_frontier.csv doc/rejection_frontier.png

# -----------------------------------------------------------------------------
# Loop budget and the factors of g a
# -----------------------------------------------------------------------------

# The benches run outside CI with the core extracted. Every ratio is taken
# to tt, so the first run must hold it. A later run merges its corners into
# both tables, as make loop-budget BUDGET_CORNERS=sf,fs does. The loop bench
# runs beside them because the gather holds the budget's least margin against
# its pm_full_deg. It goes first, being the longest.
BUDGET_CORNERS ?= tt,ss_hot,ff_cold
BUDGET_JOBS    ?= 2
BUDGET_RUNS    ?= $(BUILD)/loop-budget
BUDGET_SIM     := signoff sim scripts/budget.toml loop budget budget_tia --corner $(BUDGET_CORNERS) --samples 0

loop-budget: netlists core layout
	@mkdir -p $(dir $(BUDGET_RUNS))
	$(BUDGET_SIM) -j $(BUDGET_JOBS) --out $(BUDGET_RUNS) > $(BUDGET_RUNS).log 2>&1 \
	    || { cat $(BUDGET_RUNS).log; exit 1; }
	@cat $(BUDGET_RUNS).log
	$(PYTHON) -m leerx.budget gather --runs $(BUDGET_RUNS) --corners $(BUDGET_CORNERS) \
	    --made-by "make loop-budget BUDGET_CORNERS=$(BUDGET_CORNERS) ($(BUDGET_SIM))"
