PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/channel.toml
TYPICAL := ac func offset noise loops startup supply cmrr drift psrr trim powerdown
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := tt,ss_cold_rc_nominal,ff_hot_vdd_low,ff_hot_rc_high,ss_cold_rc_low,ss_hot_rc_low,tt_vdd_low,tt_vdd_high
CROSSING_BENCHES := bias tia ina vmid vmid_div pulldown trim_dac tail_margin opamp margins ac func loops powerdown

LAYOUTS := opamp ina_res bias

.PHONY: test typical signoff validate clean crossings overload mismatch deps layout extract plots datasheet thd resonance swing trim_dac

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

# the bias cell is drawn with the op-amp script's rows and taps
build/gds/bias.gds: layout/opamp.py

# LVS takes a res_high_po head under rpm as contacted with or without its licon, so heads are counted here
layout: $(LAYOUTS:%=build/gds/%.gds)
	$(PYTHON_EXE) layout/heads.py $^

# EXTRACTION
# The channel simulates the op-amp as Magic extracts it with its parallel fingers merged,
# because ngspice finds no operating point for the channel with 32 separate input fingers.
build/merged/opamp.spice: build/gds/opamp.gds cells/opamp.spice layout/merge_fingers.py
	signoff extract layout/extract.toml opamp
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/opamp.spice $@

extract: build/merged/opamp.spice

plots: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds doc/$${cell}_layout.png 480; done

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

typical: deps layout extract
	@status=0; for bench in $(TYPICAL); do \
		signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; exit $$status

signoff: layout extract
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

crossings:
	signoff sim -j 2 $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS)

overload:
	signoff sim -j 2 $(CROSSINGS) overload tail_margin --corner ss_cold,ff_hot

# one corner a run, so that each row line gives that corner's |mean| + 3 sigma and its range
mismatch:
	signoff sim -j 2 $(CROSSINGS) offset drift trim --corner ss_cold --samples 30
	signoff sim -j 2 $(CROSSINGS) offset drift trim --corner ff_hot --samples 30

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
