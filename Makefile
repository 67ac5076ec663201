PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

CELLS := pa_driver pa_stack pa_bias det_env test_mux
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
RTL_IMAGES := $(BUILD)/rtl/test_ctrl_pins.so
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := $(filter-out draw bands,$(basename $(notdir $(wildcard layout/*.tcl))))
GDS := $(LAYOUTS:%=$(BUILD)/layout/%.gds)
PEX := $(LAYOUTS:%=$(BUILD)/pex/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist rtl layout pex rcx model unit logic signoff test characterise calibrate loadline resistance ground rugged plots clean
all: netlist rtl layout pex model

netlist: $(NETLISTS)

# xschem wants its user folder, and parallel runs need the undo buffer in memory
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

rtl: $(RTL_IMAGES)

layout: $(GDS)

# each script draws its cell in a fresh magic and writes CELL.gds where it runs
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl layout/bands.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -f $@ || { tail -40 $(@D)/$*.log; echo "layout of $* wrote no gds"; exit 1; }

pex: $(PEX)

# the sign-off tool's own extraction of each drawn block, matched against
# its schematic, capacitance only and with parallel fingers merged for the
# chip-level benches, whatever the block's own configuration extracts
$(BUILD)/pex/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice pex/merge.tcl
	signoff extract -D parasitics=c signoff/$*.toml $*
	@mkdir -p $(@D)
	tclsh pex/merge.tcl $(BUILD)/extracted/$*.spice $@

# the stack and driver with wire resistance and every finger apart, as
# their own configurations extract them, for make resistance
RCX := $(BUILD)/rcx/pa_stack.spice $(BUILD)/rcx/pa_driver.spice
rcx: $(RCX)

$(BUILD)/rcx/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice
	signoff extract signoff/$*.toml $* --to $(@D) --out $(BUILD)/signoff/rcx.$*

# d_cosim library through ngspice's vlnggen, built in its own folder because
# the script refuses to run beside header files and names its output from a
# .v source only
$(BUILD)/rtl/test_ctrl_pins.so: rtl/test_ctrl_pins.sv rtl/test_ctrl.sv
	@rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice -- vlnggen $(addprefix $(CURDIR)/,$^) < /dev/null > vlnggen.log 2>&1
	@test -f $(BUILD)/rtl/.so || { cat $(BUILD)/rtl/vlnggen.log; exit 1; }
	mv $(BUILD)/rtl/.so $@

model: $(BUILD)/model/foghorn_drive.osdi

$(BUILD)/model/foghorn_drive.osdi: model/foghorn_drive.va
	@mkdir -p $(@D)
	openvaf $< -o $@

unit:
	tclsh tests/cases/make_cases.tcl $(BUILD)/tests/cases
	tclsh tests/all.tcl

logic:
	tclsh verif/run_logic.tcl

# the configurations run side by side, each into its own log, which is
# printed whole once all have ended
signoff: all
	@mkdir -p $(BUILD)/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(BUILD)/logs/$$name.log 2>&1; echo $$? > $(BUILD)/logs/$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat $(BUILD)/logs/$$name.log; \
	  test "$$(cat $(BUILD)/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

test: unit logic signoff

characterise: all
	tclsh meas/characterise.tcl

calibrate: all
	tclsh meas/calibrate.tcl

loadline: all
	tclsh meas/loadline.tcl

resistance: all rcx
	tclsh meas/resistance.tcl

ground: all
	tclsh meas/ground.tcl

rugged: all
	tclsh meas/ruggedness.tcl

# datasheet plots: layout views through the python that has klayout, and
# curves by gnuplot from the records of make characterise and make calibrate
plots: layout
	$(PYTHON_EXE) doc/plots/layout.py $(BUILD)/layout doc/plots
	tclsh doc/plots/plots.tcl doc $(BUILD)/characterise/model/spec/model/tt/acpr_spectrum.txt doc/plots

clean:
	rm -rf $(BUILD)
