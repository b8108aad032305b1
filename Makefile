# alacrity-null: build and check targets. `make cal` is the main job (whole-circuit calibration
# at typical); `make test` runs the unit tests and the sign-off.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/alacrity.toml
VVP := build/alacrity_cosim.vvp
RTL := rtl/alacrity_ctrl.sv rtl/alacrity_cosim.sv

.PHONY: all rtl cal sim test unit signoff clean

all: rtl

# The controller, compiled for ngspice's d_cosim (Icarus).
rtl: $(VVP)
$(VVP): $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

# The main job: the whole circuit calibrating itself at the typical corner.
cal: rtl
	$(SIGNOFF) sim $(CONFIG) cal --corner typical --out build/cal

# One bench at typical while designing: make sim BENCH=trim
sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner typical --out build/sim-$(BENCH)

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# Unit tests, then the sign-off on each configuration in signoff/.
test: rtl unit signoff

clean:
	rm -rf build
