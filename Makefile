PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/channel.toml
TYPICAL := ac func offset noise loops startup supply cmrr drift psrr trim trim_dac_sweep powerdown cal
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := tt,ss_cold_rc_nominal,ff_hot_vdd_low,ff_hot_rc_high,ss_cold_rc_low,ss_hot_rc_low,tt_vdd_low,tt_vdd_high
CROSSING_BENCHES := bias tia ina vmid vmid_div pulldown trim_dac tail_margin opamp margins ac func loops powerdown

LAYOUTS := opamp ina_res bias tia_fb pulldown vmid_div trim_dac cal_cmp
WIRED := opamp tia_fb trim_dac pulldown ina_res cal_cmp

.PHONY: test typical signoff validate clean crossings overload mismatch deps layout extract plots datasheet thd resonance swing trim_dac logic logic_bench flow

# SET-UP
# pip runs once a clone, then only when this file changes
build/deps.stamp: Makefile
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy pytest
	$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || \
		$(PYTHON_EXE) -m pip install -q --disable-pip-version-check --root-user-action=ignore klayout
	mkdir -p build && touch $@

deps: build/deps.stamp

# LAYOUT
build/gds/%.gds: layout/%.py build/deps.stamp
	$(PYTHON_EXE) layout/$*.py

# these cells are drawn with the op-amp script's rows, taps, resistor and plates
build/gds/bias.gds build/gds/tia_fb.gds build/gds/pulldown.gds build/gds/vmid_div.gds build/gds/trim_dac.gds build/gds/cal_cmp.gds: layout/opamp.py
build/gds/trim_dac.gds: cells/trim_dac.spice cells/trim_dac.py

# LVS takes a res_high_po head under rpm as contacted with or without its licon, so heads are counted here
layout: $(LAYOUTS:%=build/gds/%.gds) build/gds/channel.gds build/lef/channel.lef
	$(PYTHON_EXE) layout/heads.py $(LAYOUTS:%=build/gds/%.gds)

# THE WHOLE CHANNEL
# The top cell places every leaf; its schematic is the channel's wiring levels without their
# estimated wire loads, and its LEF comes from its GDS.
build/gds/channel.gds: layout/channel.py $(LAYOUTS:%=build/gds/%.gds)
	$(PYTHON_EXE) layout/channel.py

build/lef/channel.lef: build/gds/channel.gds layout/lef.py
	$(PYTHON_EXE) layout/lef.py

build/schematic/channel.spice: layout/schematic.py cells/channel.spice cells/tia.spice cells/ina.spice cells/vmid.spice
	$(PYTHON) layout/schematic.py

# EXTRACTION
# The channel simulates the op-amp as Magic extracts it with its parallel fingers merged,
# because ngspice finds no operating point for the channel with 32 separate input fingers.
# The whole channel is merged the same way. The wiring bench takes the leaves' own extractions
# off the channel's.
build/extracted/%.spice: build/gds/%.gds cells/%.spice layout/extract.toml
	signoff extract layout/extract.toml $*

build/extracted/channel.spice: build/schematic/channel.spice $(LAYOUTS:%=cells/%.spice)

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py $< $@

extract: build/merged/opamp.spice build/merged/trim_dac.spice build/merged/channel.spice $(WIRED:%=build/extracted/%.spice)

plots: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds doc/$${cell}_layout.png 480; done
	$(PYTHON_EXE) layout/plot.py build/gds/channel.gds doc/channel_layout.png 960

# LOGIC
# The calibration bench loads trim_sar, compiled by Icarus, into ngspice's d_cosim.
build/logic/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

logic: build/logic/trim_sar.vvp

# trim_sar's testbench on the RTL and on the flow's own synthesis, and the stock OpenROAD flow
logic_bench:
	$(PYTHON) benches/logic.py

flow:
	flow/trim_sar.sh

# DATASHEET
build/plot_deps.stamp: Makefile
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore matplotlib
	mkdir -p build && touch $@

datasheet: build/deps.stamp build/plot_deps.stamp
	$(PYTHON) doc/plots.py

test: deps validate
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

validate:
	for config in signoff/*.toml benches/crossings.toml; do signoff validate $$config || exit 1; done

typical: deps layout extract logic
	@status=0; for bench in $(TYPICAL); do \
		signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; exit $$status

signoff: layout extract logic
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

crossings:
	signoff sim -j 2 $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS)

overload:
	signoff sim -j 2 $(CROSSINGS) overload tail_margin --corner ss_cold,ff_hot

# one corner a run, so that each row line gives that corner's |mean| + 3 sigma and its range
mismatch: logic
	signoff sim -j 2 $(CROSSINGS) offset drift trim cal --corner ss_cold --samples 30
	signoff sim -j 2 $(CROSSINGS) offset drift trim cal --corner ff_hot --samples 30

swing:
	signoff sim -j 2 $(CROSSINGS) swing --corner tt,ss_cold,ff_hot,ff_hot_vdd_low

# the tree and EN switch against Rt with the tap at mid-supply, at ss, 1.62 V and -40 C
trim_dac:
	signoff sim $(CROSSINGS) trim_dac --corner ss_cold

# datasheet runs on the extracted core, which no row uses, so CI leaves them out
thd:
	signoff sim $(CONFIG) thd --corner tt

resonance:
	signoff sim $(CONFIG) resonance --corner tt

clean:
	rm -rf build
