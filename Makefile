# ==============================================================================
# Makefile  GUMTIA build, benches, tables and tests
# ==============================================================================
CONFIG  ?= signoff/gumtia.toml
CORNER  ?= tt
BENCH   ?= ac
PYTHON  ?= python3
JOBS    ?= 4
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

OPENVAF ?= openvaf

.PHONY: all model bench poles plots tables layout picture crossings margins mismatch wiresweep eyes
.PHONY: noisebudget powerbudget psrr overload modecost test signoff clean

# ------------------------------------------------------------------------------
# Whole receiver at typical
# ------------------------------------------------------------------------------
# Every target that simulates the drawn core builds its layout first, and the
# model where a bench runs it. The margins and the noise budget run from the
# schematics and need neither.
all: layout
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) link --corner tt

# Behavioural model, compiled for ngspice
model: build/gumtia.osdi

build/gumtia.osdi: model/gumtia.va
	mkdir -p build
	$(OPENVAF) model/gumtia.va -o $@

bench: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Pole list of the main loop from the loop bench's response
poles: layout
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) tools/poles.py --order 5 --from-hz 2e6 build/signoff/gumtia.sim.loop/spec/loop/$(CORNER)/loop.txt

# Datasheet curves, written to doc/ from fresh runs
plots: layout
	signoff sim $(CONFIG) ac -j 2
	signoff sim $(CONFIG) noise -j 2
	signoff sim $(CONFIG) eye --corner tt
	signoff sim $(CONFIG) dcstep --corner tt --samples 0
	signoff sim $(CONFIG) startup --corner tt --at ramp=1u
	$(PYTHON) tools/plots.py receiver \
	  --ac      build/signoff/gumtia.sim.ac/spec/ac \
	  --eye     build/signoff/gumtia.sim.eye/spec/eye/tt/eye.txt \
	  --noise   build/signoff/gumtia.sim.noise/spec/noise \
	  --step    build/signoff/gumtia.sim.dcstep/spec/dcstep/tt/dcstep.txt \
	  --startup build/signoff/gumtia.sim.startup/spec/startup/tt_ramp_1u/startup.txt

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------
tables:
	$(PYTHON) tools/devsweep.py --corner $(CORNER) --out build/tables/$(CORNER)
	$(PYTHON) tools/tables.py --data build/tables/$(CORNER) --out build/tables/$(CORNER)

# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------
layout:
	$(PYTHON) layout/core.py --out build/gds

# Picture of the drawn core for the documents, through KLayout's Python module
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py --gds build/gds --out doc/core_layout.png

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
CROSSINGS := ss_cold_1v62_low ss_hot_1v62_low ss_cold_1v98_low ss_cold_1v98_high ss_hot_1v98_low \
             ss_hot_1v98_high ff_cold_1v62_low ff_cold_1v62_high ff_hot_1v62_low ff_hot_1v62_high \
             ff_cold_1v98_high ff_hot_1v98_high
CORNERS   := tt ss_cold ss_hot ff_cold ff_hot
STEP_SAMPLES  ?= 100
POWER_SAMPLES ?= 30

# Every row at the five corners and the twelve crossings
crossings: layout model
	signoff run crossings/gumtia_crossings.toml --only spec -j $(JOBS) --out build/crossings

# Smallest Vds - Vdsat of each block at every corner and crossing, with the
# diode-connected devices in a table of their own
margins:
	rm -rf build/margins
	for corner in $(CORNERS) $(CROSSINGS); do \
	  signoff sim crossings/gumtia_crossings.toml margins --corner $$corner --schematic --out build/margins/run || exit 1; \
	  cp build/margins/run/spec/margins/$$corner/margins.txt build/margins/$$corner.txt; \
	done
	$(PYTHON) tools/margins.py --table $(foreach corner,$(CORNERS) $(CROSSINGS),build/margins/$(corner).txt)

# Input-referred noise by block and device at one corner
noisebudget:
	rm -rf build/noisebudget
	signoff sim crossings/gumtia_crossings.toml noisebudget --corner $(CORNER) --schematic --out build/noisebudget
	cat build/noisebudget/spec/noisebudget/$(CORNER)/noisebudget.txt

# Supply current and power by block at one corner, the drawn cells extracted
# unless SCHEMATIC=1
powerbudget: layout
	rm -rf build/powerbudget
	signoff sim crossings/gumtia_crossings.toml powerbudget --corner $(CORNER) \
	  $(if $(SCHEMATIC),--schematic) --out build/powerbudget
	cat build/powerbudget/spec/powerbudget/$(CORNER)/powerbudget.txt

# Main loop margin with 15 fF more on one route at a time
wiresweep: layout
	for wire in wire_in wire_o1 wire_o2 wire_fb; do \
	  signoff sim $(CONFIG) loop --corner tt,ss_cold --at $$wire=0,15f --out build/wiresweep/$$wire -j $(JOBS) | grep '^loop' || exit 1; \
	done

# Ambient step in both directions with 100 mismatch samples at tt and ss_cold,
# and power with 30 at tt. Ten samples of the step at the two lowest-input
# crossings, of the 125 uA low-gain step at ss_cold and the lowest-input
# crossing, and of the 1 us start-up at ss_cold. A missed row makes a
# simulation exit non-zero, and the statistics are wanted all the same; a
# sample with no figures fails them.
LOW_INPUT      := ss_cold_1v62_low,ss_hot_1v62_low
SHORT_SAMPLES  ?= 10
mismatch: layout
	rm -rf build/mismatch
	-signoff sim $(CONFIG) dcstep --corner tt,ss_cold --samples $(STEP_SAMPLES) \
	  --at lg=0 --at ambient=50u --out build/mismatch/normal/dcstep -j $(JOBS)
	-signoff sim $(CONFIG) power --corner tt --samples $(POWER_SAMPLES) --at lg=0 \
	  --out build/mismatch/normal/power -j $(JOBS)
	-signoff sim crossings/gumtia_crossings.toml dcstep --corner $(LOW_INPUT) \
	  --samples $(SHORT_SAMPLES) --at lg=0 --at ambient=50u --out build/mismatch/crossings/dcstep -j $(JOBS)
	-signoff sim crossings/gumtia_crossings.toml dcstep --corner ss_cold,ss_cold_1v62_low \
	  --samples $(SHORT_SAMPLES) --at lg=1 --at ambient=125u --out build/mismatch/lowgain/dcstep -j $(JOBS)
	-signoff sim $(CONFIG) startup --corner ss_cold --samples $(SHORT_SAMPLES) --at ramp=1u \
	  --at pd_hold=0 --out build/mismatch/normal/startup -j $(JOBS)
	$(PYTHON) tools/mismatch.py build/mismatch/normal/dcstep/spec/dcstep \
	  build/mismatch/normal/power/spec/power build/mismatch/crossings/dcstep/spec/dcstep \
	  build/mismatch/lowgain/dcstep/spec/dcstep build/mismatch/normal/startup/spec/startup \
	  --samples $(STEP_SAMPLES) $(POWER_SAMPLES) $(SHORT_SAMPLES) $(SHORT_SAMPLES) $(SHORT_SAMPLES)

# Main-loop margin, bandwidth and Zt with and without the mode devices at every
# corner and crossing, on the schematics
modecost:
	$(PYTHON) tools/modecost.py --out build/modecost --jobs $(JOBS)

# Differential output per volt of supply ripple under the step row's ten
# fixed-seed mismatch samples, at tt and ss_cold in both gains
PSRR_SAMPLES ?= 10
psrr: layout
	rm -rf build/psrr
	signoff sim crossings/gumtia_crossings.toml psrr --corner tt,ss_cold --samples $(PSRR_SAMPLES) \
	  --at lg=0,1 --out build/psrr -j $(JOBS)
	$(PYTHON) tools/characterise.py psrr build/psrr/spec/psrr --samples $(PSRR_SAMPLES) \
	  --plot doc/psrr.png

# Eye opening against input amplitude, 10 to 400 uA pp per input, in both
# gains. A closed eye fails the eye rows, and the curve is wanted all the same.
OVERLOAD_AMPLITUDES ?= 5u,10u,25u,50u,100u,200u
overload: layout
	rm -rf build/overload
	-signoff sim crossings/gumtia_crossings.toml eye --corner tt,ss_cold,ff_hot \
	  --at amplitude=$(OVERLOAD_AMPLITUDES) --at lg=0,1 --out build/overload -j $(JOBS)
	$(PYTHON) tools/characterise.py overload build/overload/spec/eye --plot doc/overload.png

# PRBS15 eyes, BER estimate and sensitivity of the model at the five corners.
# Every step runs even after a failed one, so that the table shows each
# corner's failure, and the target fails at the end.
eyes: model layout
	status=0; \
	signoff sim $(CONFIG) model --out build/eyes/model -j $(JOBS) || status=1; \
	signoff sim $(CONFIG) eye --corner tt --out build/eyes/transistor || status=1; \
	$(PYTHON) tools/eyes.py --model build/eyes/model \
	  --transistor build/eyes/transistor/spec/eye/tt/eye.txt --out build/eyes || status=1; \
	$(PYTHON) tools/plots.py eyes --prbs15 build/eyes/tt/prbs15.txt \
	  --prbs7 build/eyes/tt/prbs7.txt \
	  --transistor build/eyes/transistor/spec/eye/tt/eye.txt || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout model
	signoff run $(CONFIG)

clean:
	rm -rf build
