# Doowell channel build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_SC := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3

CELLS := sampler bias follower strongarm_core strongarm_logic phasegen alarm
SIM_NETLISTS := $(CELLS:%=build/sim/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
KIT_CELLS := sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_1

XSCHEM = mkdir -p "$$HOME/.xschem" && xschem --rcfile $(XSCHEMRC) -n -s -q -x

.PHONY: all netlists cosim test channel clean crossings detection-map strike-calibration datasheet plots
all: netlists build/lib/kitcells.spice cosim layout

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS)

# NETLISTS
# The simulation netlist keeps the estimated wire loads, the LVS netlist drops them (lvs_ignore).
build/sim/%.spice: cells/%.sch
	@mkdir -p build/sim
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/sim -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/lvs/%.spice: cells/%.sch
	@mkdir -p build/lvs
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1; set lvs_netlist 1' -o build/lvs -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# KIT CELLS FOR THE BENCH FIXTURES
build/lib/kitcells.spice: $(KIT_SC) scripts/kit_cells.py
	@mkdir -p build/lib
	$(PYTHON) scripts/kit_cells.py $(KIT_SC) $(KIT_CELLS) > $@

# CALIBRATOR FOR D_COSIM
# ivlng drives the first root module it finds, so the wrapper is named as the only root.
IVERILOG ?= iverilog
COSIM_SOURCES := rtl/calibrator_cosim.sv rtl/calibrator.sv

cosim: build/cosim/calibrator.vvp

build/cosim/calibrator.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -s calibrator_cosim -o $@ $(COSIM_SOURCES)

clean:
	rm -rf build

# TESTS AND THE MAIN RUN
test: build/cosim/calibrator.vvp
	$(PYTHON) -m pytest -q tests

channel: all
	signoff sim signoff/doowell.toml channel --corner tt

# STRIKE DURING CALIBRATION
# The channel at tt with a 40 uA strike of 100 ns at two cycles of calibration, beside the plain deck, outside CI.
STRIKE_CYCLES := 13 20

strike-calibration: all
	$(PYTHON) scripts/strike_decks.py build/strike --cycles $(STRIKE_CYCLES)
	signoff sim benches/strike.toml channel $(STRIKE_CYCLES:%=strike_%) --corner tt -j 3 \
	  --out build/strike/runs > build/strike/strike.log 2>&1; status=$$?; cat build/strike/strike.log; exit $$status

# CROSSINGS
# Channel and strongarm once at each corner of benches/crossings.toml, outside CI.
CROSSING_CORNERS := ff_low_hot,ss_high_cold,sf,fs,ss_cold_rc_low
CROSSING_CORES ?= 5

crossings: all
	signoff sim benches/crossings.toml channel strongarm --corner $(CROSSING_CORNERS) -j $(CROSSING_CORES) \
	  --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# LAYOUT
# The strongarm core is drawn by one Magic script. The GDS is built here and never committed.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: build/layout/strongarm_core.gds

build/layout/strongarm_core.gds: layout/strongarm_core.tcl
	@mkdir -p build/layout
	LAYOUT_OUT=build/layout/strongarm_core magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > build/layout/strongarm_core.log 2>&1
	@grep -q "Generating output for cell strongarm_core" build/layout/strongarm_core.log || \
	  { tail -20 build/layout/strongarm_core.log; rm -f $@; exit 1; }

layout-png: doc/strongarm_core_layout.png

doc/strongarm_core_layout.png: build/layout/strongarm_core.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@

# DATASHEET
# The results table and the plots come from recorded runs. RUN is a signoff run folder of the channel,
# and COMMIT names its commit when the folder lies outside the checkout that made it.
RUN ?= build/signoff/doowell
COMMIT ?=
COMMIT_OPTION = $(if $(COMMIT),--commit $(COMMIT))

datasheet:
	$(PYTHON) scripts/datasheet.py $(RUN) $(COMMIT_OPTION)

plots: layout-png
	$(PYTHON) scripts/plot_threshold.py $(RUN) doc/threshold.png $(COMMIT_OPTION)
	$(PYTHON) scripts/plot_detection.py $(DETECTION_RUN)/detection/detection.csv $(RUN) doc/detection_map.png \
	  $(COMMIT_OPTION)
	$(PYTHON) scripts/plot_calibration.py doc/calibration_trace.png

# DETECTION MAP
# The model over pulse width at each corner, outside CI. The model bench runs once into DETECTION_RUN
# unless that run is already recorded there, and the map is swept from it and drawn with the
# transistor figures of RUN.
DETECTION_RUN ?= build/detection-map
DETECTION_CORNERS ?= tt,ss_cold,ff_hot

detection-map: all
	@if [ ! -d $(DETECTION_RUN)/spec/model ]; then \
	  signoff sim signoff/doowell.toml model --corner $(DETECTION_CORNERS) -j 2 --out $(DETECTION_RUN) \
	    > $(DETECTION_RUN).log 2>&1; cat $(DETECTION_RUN).log; fi
	$(PYTHON) -m doowell.detection $(DETECTION_RUN)
	$(PYTHON) scripts/plot_detection.py $(DETECTION_RUN)/detection/detection.csv $(RUN) doc/detection_map.png \
	  $(COMMIT_OPTION)
