# nikel-ring build and checks
PYTHON ?= python3
CONFIG := signoff/nikel-ring.toml
TT := tt_0p70v_25c

.PHONY: all model test loop-tt behavioural swap plots signoff clean

all: model

model: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf $< -o $@

test: model
	$(PYTHON) -m pytest -q tests

# Closed loop on transistors at the typical corner, as signoff runs it
loop-tt:
	signoff sim $(CONFIG) loop --corner $(TT)

behavioural: model
	$(PYTHON) model/run_behavioural.py

# Swap stages at the typical corner; the start point comes from the loop bench's ring runs
SWAP_START ?= 5 0.3657 5.627e9
swap: model
	$(PYTHON) model/swap.py --start $(SWAP_START)

# Plot the run that loop-tt left
plots:
	$(PYTHON) doc/plot_lock.py build/signoff/nikel-ring.sim.loop/spec/loop/$(TT)/loop/loop.txt doc/lock_tt.png \
	  --title "signoff sim loop --corner $(TT): closed loop on transistors, N = 8 (schematic)"

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
