# celsiusflat-vga: one Makefile for the whole IP. Run from the project root.
#   make sim CORNER=typ                         whole VGA: gain of every code, AC sweep of every code
#   make sim CORNER=slow TEMP=-40 VDD=2.375     the same at one corner (CORNER: typ, slow, fast)
#   make mc                                     output offset over 30 fixed mismatch seeds (typ)
#   make test                                   tcltest, the decoder bench, then sign-off
#   make netlist rtl                            xschem netlists of the leaf cells; the decoder for Icarus
#   make bench BENCH=vce CORNER=slow TEMP=125   one bench at one corner
#   make layout drc lvs pex                     the drawn core, its PNG, and its checks
#   make logic                                  the decoder through the OpenROAD flow (build/logic), its PNG
#   make datasheet                              doc/datasheet.md and its plots from the last sign-off run
#   make crossings                              gain, vce, ac and startup at the six crossings (doc/crossings.md)
#   make model CORNER=slow                      fit the Verilog-A model and compare it with the transistors
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

CORNER ?= typ
TEMP ?= 27
VDD_typ := 2.5
VDD_slow := 2.375
VDD_fast := 2.625
DVDD_typ := 1.2
DVDD_slow := 1.08
DVDD_fast := 1.32
ifeq ($(filter $(CORNER),typ slow fast),)
$(error CORNER must be typ, slow or fast (got '$(CORNER)'))
endif
VDD ?= $(VDD_$(CORNER))
DVDD ?= $(DVDD_$(CORNER))
SIM := CORNER=$(CORNER) TEMP=$(TEMP) VDD=$(VDD) DVDD=$(DVDD) flow/sim.sh
# Each bench's post or command, as signoff/celsiusflat_vga.toml gives them
GAIN_CMD := 'bash benches/gain.sh && tclsh meas/steps.tcl "$$SIGNOFF_DIR/gain.dat"'
AC_CMD = "bash benches/fixed_code.sh ac $(1) 'tclsh meas/bandwidth.tcl \"\$$SIGNOFF_DIR/ac.dat\"'"

TOOLS := ngspice iverilog xschem tclsh signoff openvaf
missing := $(strip $(foreach t,$(TOOLS),$(if $(shell command -v $(t) 2>/dev/null),,$(t))))
tools:
	@if [ -n "$(missing)" ]; then echo "make: missing tool(s): $(missing) (see README, 'Tools')" >&2; exit 1; fi
	@if [ -z "$${PDK_ROOT:-}" ] || [ ! -d "$$PDK_ROOT/ihp-sg13g2" ]; then echo "make: PDK_ROOT must name a folder holding ihp-sg13g2" >&2; exit 1; fi

CELLS := vga_core vga_unit vga_follower vga_bias vga_por vga_pulldown
NETLISTS := $(CELLS:%=netlist/%.spice) netlist/vga_core.lvs.spice
VVP := build/rtl/vga_decoder.vvp
OSDI := build/model/celsiusflat_vga.osdi

.PHONY: all tools netlist rtl sim bench mc crossings test signoff layout drc lvs pex logic model datasheet clean
all: netlist spice/vga_ctrl.spice rtl $(OSDI) benches/prbs7.spice tests/cases/eye/prbs7_ideal.dat

netlist: $(NETLISTS)
netlist/%.spice: xschem/%.sch flow/netlist.sh | tools
	sh flow/netlist.sh $*
netlist/%.lvs.spice: xschem/%.sch flow/netlist.sh | tools
	sh flow/netlist.sh $* lvs
netlist/vga_core.spice netlist/vga_core.lvs.spice: xschem/vga_input.sch xschem/vga_input.sym xschem/vga_gaincell.sch xschem/vga_gaincell.sym
netlist/vga_unit.spice netlist/vga_follower.spice netlist/vga_bias.spice netlist/vga_por.spice netlist/vga_pulldown.spice: netlist/%.spice: xschem/%.sym

spice/vga_ctrl.spice: spice/vga_ctrl.tcl
	tclsh spice/vga_ctrl.tcl

rtl: $(VVP)
$(VVP): rtl/vga_decoder.sv | tools
	mkdir -p build/rtl
	iverilog -g2012 -s vga_decoder_cosim -o $@ $<

# The main job: gain of all 16 codes at their operating points, then the AC sweep of each code.
sim: all
	$(SIM) command gain $(GAIN_CMD)
	for c in $$(seq 0 15); do \
	  $(SIM) command ac_c$$c $(call AC_CMD,$$c) \
	    | sed "s/^/code $$c: /"; \
	done

bench: all
	@[ -n "$(BENCH)" ] || { echo "make bench: name one, BENCH=gain|gain_lowcm|ac|thd|noise|power|vce|mc|loop|drift|startup" >&2; exit 1; }
	case $(BENCH) in \
	  gain) $(SIM) command gain $(GAIN_CMD) ;; \
	  gain_lowcm) $(SIM) command gain_lowcm 'bash benches/gain.sh vcm_off=-0.1 && tclsh meas/steps.tcl "$$SIGNOFF_DIR/gain.dat"' ;; \
	  thd) $(SIM) command thd "bash benches/fixed_code.sh thd 15 'tclsh meas/thd.tcl \"\$$SIGNOFF_DIR/tran.dat\" 1e9'" ;; \
	  power) $(SIM) deck power ;; \
	  vce) $(SIM) command vce 'bash benches/vce.sh' ;; \
	  loop) $(SIM) command loop 'bash benches/loop.sh' ;; \
	  ac) $(SIM) command ac $(call AC_CMD,15) ;; \
	  noise|mc) $(SIM) command $(BENCH) 'bash benches/fixed_code.sh $(BENCH) 15' ;; \
	  drift) $(SIM) command drift 'bash benches/drift.sh' ;; \
	  startup) $(SIM) command startup 'bash benches/startup.sh' ;; \
	  *) echo "make bench: no bench '$(BENCH)'" >&2; exit 1 ;; \
	esac

# Output offset at code 15 over 30 fixed mismatch seeds, typical corner.
mc: all
	for s in $$(seq 1 30); do SEED=$$s $(SIM) command mc 'bash benches/fixed_code.sh mc 15'; done \
	  | awk '/^out_offset_mv/ { x = $$3; n++; s += x; q += x*x; print "seed " n ": " x " mV" } \
	         END { if (n != 30) { print "make mc: " n " of 30 seeds ran" > "/dev/stderr"; exit 1 } \
	               m = s/n; printf "out_offset_mv mean = %.4g\nout_offset_mv sigma = %.4g\n", m, sqrt((q - n*m*m)/(n-1)) }'

# Outside CI: the four shortest benches at the six crossings of process, passives,
# temperature and supply that no corner covers; writes doc/crossings.md.
crossings: all layout
	bash flow/crossings.sh

# Both configurations side by side, each logged to build/ci/ and timed.
CONFIGS := celsiusflat_vga vga_core
test: all layout
	tclsh meas/tests/all.tcl
	bash benches/decoder.sh | tail -n 3
	@echo "Open items, signoff/pending (each row: key, reason):"; cat signoff/pending
	@mkdir -p build/ci; pids=""; \
	for c in $(CONFIGS); do \
	  ( start=$$(date +%s); rc=0; signoff run signoff/$$c.toml > build/ci/$$c.log 2>&1 || rc=$$?; \
	    echo "$$c: signoff run exit $$rc, wall time $$(( $$(date +%s) - start )) s" > build/ci/$$c.time; exit $$rc ) & \
	  pids="$$pids $$!"; \
	done; \
	rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(CONFIGS); do echo "=== signoff run signoff/$$c.toml"; cat build/ci/$$c.log; done; \
	cat $(CONFIGS:%=build/ci/%.time); exit $$rc

signoff: test

# The drawn core: layout/vga_core.tcl draws the kit PCells (layout/pcells.py), places and
# wires them in Magic; then its PNG.
LAYOUT := build/layout
MAGIC := magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PNG := layout/png.py
layout: | tools
	@command -v magic >/dev/null && command -v klayout >/dev/null || { echo "make layout: magic and klayout are needed" >&2; exit 1; }
	@[ -n "$${PYTHON_EXE:-}" ] || { echo "make layout: PYTHON_EXE must name the kit's Python (KLayout PCells)" >&2; exit 1; }
	mkdir -p $(LAYOUT)
	$(MAGIC) layout/vga_core.tcl > $(LAYOUT)/magic.log 2>&1 || { cat $(LAYOUT)/magic.log >&2; exit 1; }
	@# Magic leaves a script that stops on an error with exit status 0
	grep -E '^(wiring|vga_core):' $(LAYOUT)/magic.log || { tail -n 20 $(LAYOUT)/magic.log >&2; echo "make layout: layout/vga_core.tcl stopped (see $(LAYOUT)/magic.log)" >&2; exit 1; }
	@[ -s $(LAYOUT)/vga_core.gds ] && [ -s $(LAYOUT)/wiring.txt ] || { echo "make layout: Magic wrote no GDS or wiring file (see $(LAYOUT)/magic.log)" >&2; exit 1; }
	klayout -zz -r $(LAYOUT_PNG) -rd gds=$(LAYOUT)/vga_core.gds -rd png=doc/vga_core_layout.png

drc lvs pex: | tools
	@[ -s $(LAYOUT)/vga_core.gds ] || { echo "make $@: no $(LAYOUT)/vga_core.gds; run make layout first" >&2; exit 1; }
	signoff run signoff/vga_core.toml --only $@ | tee build/$@.log
	@if grep -q '^SIGNOFF FAIL\|^SIGNOFF ERROR' build/$@.log; then echo "make $@: vga_core failed $@ (build/$@.log)" >&2; exit 1; fi

# The decoder through the kit's OpenROAD flow, slow and fast with a 5 % derate, its routed
# netlist against the RTL, then its picture.
LOGIC := build/logic
logic: | tools
	@for t in yosys openroad klayout; do command -v $$t >/dev/null || { echo "make logic: $$t is needed" >&2; exit 1; }; done
	@[ -n "$${FLOW_HOME:-}" ] || { echo "make logic: FLOW_HOME must name the OpenROAD flow" >&2; exit 1; }
	bash flow/logic.sh $(LOGIC)
	klayout -zz -r $(LAYOUT_PNG) -rd gds=$(LOGIC)/results/ihp-sg13g2/vga_decoder/base/6_final.gds -rd png=doc/vga_decoder_layout.png

# The Verilog-A model (OpenVAF) and the eye benches' PRBS7 source; make model fits the
# model at the corner and compares it with the transistors at -40, 27 and 125 C.
$(OSDI): model/celsiusflat_vga.va | tools
	mkdir -p build/model
	openvaf $< -o $@
benches/prbs7.spice: benches/prbs7.tcl
	tclsh $< spice > $@
tests/cases/eye/prbs7_ideal.dat: benches/prbs7.tcl
	tclsh $< case > $@
model: all
	$(SIM) command model 'bash benches/model.sh gain'

# The datasheet from the last sign-off run of both configurations (build/signoff).
datasheet: | tools
	@command -v gnuplot >/dev/null || { echo "make datasheet: gnuplot is needed for the plots" >&2; exit 1; }
	tclsh flow/datasheet.tcl $(CURDIR)

clean:
	rm -rf build
