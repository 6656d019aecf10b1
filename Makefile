# nikel-ring build and checks
PYTHON ?= python3
CONFIG := signoff/nikel-ring.toml
TT := tt_0p70v_25c

.PHONY: survey trim all model test loop-tt behavioural swap plots phase-noise isf-check tuning crossings signoff wires wires-report sizing datasheet speed-grade flow synth-timing startup startup-ramp die-loop pump-gm2 dll-match ip-tt clean

all: model

model: build/model/vco.osdi build/model/ring_vco.osdi build/model/relock_driver.so build/model/nikel_ctrl_cosim.so

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# vlnggen names each library after its first .v file and builds in the current folder. The libraries are
# linked again with -Bsymbolic, because d_cosim loads them with RTLD_GLOBAL and the second one would
# otherwise run the first one's Verilator classes.
define vlnggen
	mkdir -p build/model
	rm -rf build/model/$(1)_obj_dir build/model/$(1).so
	cd build/model && ngspice vlnggen -- $(2) > $(1).log 2>&1 || { cat $(1).log; exit 1; }
	cd build/model && g++ --shared $(1)_obj_dir/verilator_shim.o $(1)_obj_dir/verilated.o \
	  $(1)_obj_dir/verilated_threads.o $(1)_obj_dir/Vlng__ALL.a -pthread -Wl,-Bsymbolic -o $(1).so
endef

build/model/relock_driver.so: model/relock_driver.v
	$(call vlnggen,relock_driver,-Wall $(abspath $<))

build/model/nikel_ctrl_cosim.so: rtl/nikel_ctrl_cosim.v $(wildcard rtl/*.sv rtl/*.svh)
	$(call vlnggen,nikel_ctrl_cosim,--top-module nikel_ctrl_cosim -I$(abspath rtl) \
	  $(abspath rtl/nikel_ctrl_cosim.v) $(abspath $(wildcard rtl/*.sv)))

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
	$(PYTHON) doc/plot_model_vs_schematic.py build/signoff/nikel-ring.sim.loop/spec/loop/$(TT) \
	  doc/model_vs_schematic_tt.png \
	  --title "signoff sim loop --corner $(TT): 100 ps phase step, model against schematic, N = 8"

# Phase noise by source at the typical corner (model estimate); finds band and vctrl with ring runs
phase-noise:
	$(PYTHON) doc/plot_phase_noise.py doc/phase_noise_tt.png --run "make phase-noise"

# Transient check of the estimate's impulse sensitivity with seeded white noise on the ring node, tt (outside CI)
isf-check:
	$(PYTHON) -m nikel.isf_check --corner $(TT) --plot doc/isf_check_tt.png

# Ring frequency against vctrl for every band at tt, ss and ff
tuning:
	$(PYTHON) doc/plot_tuning.py doc/tuning.png

# Shortest deck of each block at the slow-cold and fast-hot crossings, outside CI
crossings:
	$(PYTHON) -m nikel.crossings

# Start-up of the reference path on transistors at the slow and fast corners, both temperatures and both
# supplies with cscale 1.2 (outside CI)
startup:
	$(PYTHON) -m nikel.startup

# Start-up from vdd's ramp at ss, -40 C and 0.665 V with rscale and cscale 1.2: the least hold of rst_n after
# vdd, among the holds tried, for vref to meet the datasheet's start-up figures (outside CI)
STARTUP_RAMP_JOBS ?= 8
startup-ramp:
	$(PYTHON) -m nikel.startup --ramp --workers $(STARTUP_RAMP_JOBS) > doc/startup_ramp_run.txt; status=$$?; \
	  cat doc/startup_ramp_run.txt; exit $$status

# Ring survey over process, temperature and supply, then the trim table from it (outside CI)
survey:
	$(PYTHON) -m nikel.survey

trim:
	$(PYTHON) -m nikel.trim

signoff:
	signoff run $(CONFIG)

# Stock OpenROAD flow on the control logic with both corners judged, then its picture (outside CI)
flow:
	$(PYTHON) benches/flow.py
	flow/picture.sh

# Synthesised logic timed against its constraints, the short check that CI's fault reruns
synth-timing:
	$(PYTHON) benches/synth_timing.py

# Relock from N = 7 to N = 8 on transistors at tt, from the model's state at the release (outside CI)
speed-grade: model
	$(PYTHON) -m nikel.speed_grade --corner $(TT) --plot doc/speed_grade_tt.png

# Pump amplifier margins with the second stage's gm moved from 0.4 to 2.5 times nominal (outside CI)
pump-gm2:
	$(PYTHON) -m nikel.pump_gm2 > doc/pump_gm2_run.txt; status=$$?; cat doc/pump_gm2_run.txt; exit $$status

# The loop bench's closed loop on one mismatch die of the match bench and on the nominal die, outside CI
DIE_CORNER ?= ff_0p735v_m40c
DIE_SEED ?= 4
die-loop:
	$(PYTHON) -m nikel.die_loop --corner $(DIE_CORNER) --seed $(DIE_SEED) \
	  --record doc/die_loop_$(DIE_CORNER)_seed$(DIE_SEED).txt \
	  --command "make die-loop DIE_CORNER=$(DIE_CORNER) DIE_SEED=$(DIE_SEED)"

# Strobe DLL lock at N = 8 on the 20 mismatch seeds and the nominal die at every corner, outside CI
DLL_MATCH_JOBS ?= 6
dll-match:
	$(PYTHON) -m nikel.dll_match --jobs $(DLL_MATCH_JOBS) --record doc/dll_match_run.txt --command "make dll-match"

# The whole IP on transistors at tt: the loop bench's closed loop at N = 8 with the strobe DLL enabled 300 ns
# after the PFD's release, then its picture (outside CI)
ip-tt:
	$(PYTHON) -m nikel.ip_run --corner $(TT) --record doc/ip_tt_run.txt --command "make ip-tt"
	$(PYTHON) doc/plot_ip.py build/ip/$(TT)/loop/loop.txt doc/ip_tt_run.txt doc/dll_tt.png

# Table of the datasheet's electrical characteristics from a signoff run
DATASHEET_VALUES ?= build/signoff/nikel-ring/spec/values.csv
DATASHEET_RUN ?= signoff run $(CONFIG)
datasheet:
	$(PYTHON) -m nikel.datasheet $(DATASHEET_VALUES) --run "$(DATASHEET_RUN)" --output doc/datasheet_table.rst

# Device tables and block sizes from sweeps of the kit, outside CI
sizing:
	$(PYTHON) -m sizing.size

# Every bench at every corner with cwire doubled to 0.30 fF, outside CI
wires: model
	$(PYTHON) -m nikel.wires run --out build/wires

# Table of doubled-load margins against the figures of a signoff run at 0.15 fF
WIRES_BASE ?= build/signoff/nikel-ring/spec/values.csv
WIRES_BASE_NAME ?= signoff run $(CONFIG)
WIRES_DOUBLED_NAME ?= make wires
wires-report:
	$(PYTHON) -m nikel.wires report $(WIRES_BASE) build/wires/spec/values.csv \
	  --base-name "$(WIRES_BASE_NAME)" --doubled-name "$(WIRES_DOUBLED_NAME)"

clean:
	rm -rf build
