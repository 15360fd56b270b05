CONFIG := signoff/mimet.toml
VENV := build/venv
CORNER ?= tt

export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export MPLCONFIGDIR := $(abspath build/mpl)
export NUMBA_CACHE_DIR := $(abspath build/numba)

.PHONY: setup lane test channel channel-check netlists netlists-build signoff bench comparator-full serializer crossed chain-cases plots margins flow layout-png clean

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: setup
	python3 -m pytest -q tests

channel: setup
	python3 -m mimet.channel

channel-check: setup
	python3 -m mimet.channel --check

signoff: setup
	signoff run $(CONFIG)

# leaf-cell netlists from their xschem schematics: committed beside them, and built afresh for
# sign-off to compare
netlists:
	python3 -m mimet.schematics

netlists-build:
	python3 -m mimet.schematics --out build/netlists

# one block bench at one corner: make bench BENCH=mux CORNER=ss
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the comparator over every characterised trim code at each corner, nominal and with doubled
# wires, outside CI; the rows' own deck reads codes 64 and 63 alone
comparator-full: setup
	python3 -m mimet.comparator_full --check
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) comparator_full --corner $$corner --at wire_scale=1,2 -j 2 \
	    --out build/signoff/comparator_full.$$corner || exit 1; \
	done

# the serializer's phase errors over 20 mismatch seeds at tt, outside CI; the link model at ss
# reads the worst seed's errors from the file this copies, and refuses it once its inputs change
serializer: setup
	signoff sim $(CONFIG) serializer --corner tt -j 1 --out build/signoff/serializer
	cp build/signoff/serializer/spec/serializer/tt/phase_offsets.json mimet/link/phase_offsets.json

# block benches at the crossed corners, outside CI: make crossed BENCHES="mux clock"
crossed: setup
	python3 -m mimet.crossed $(if $(BENCHES),--bench $(BENCHES)) $(if $(CROSSINGS),--crossing $(CROSSINGS))

# chain models for the logic bench's cases, from the cal bench at each corner; the model
# is copied even when the check against transistors fails, and a missing model stops the target
chain-cases: setup
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) cal --corner $$corner; \
	  cp build/signoff/mimet.sim.cal/spec/cal/$$corner/chain_$$corner.json tests/cases/ || exit 1; \
	done

# channel loss, the typical-corner eye, the model's training and bathtub at ss and the calibration
# trace at ss, each written by the script that measures it
plots: setup
	python3 -m mimet.channel
	signoff sim $(CONFIG) lane --corner tt
	cp build/signoff/mimet.sim.lane/spec/lane/tt/eye.png doc/img/eye_tt.png
	signoff sim $(CONFIG) model --corner ss
	cp build/signoff/mimet.sim.model/spec/model/ss/link_training_ss.png doc/img/
	cp build/signoff/mimet.sim.model/spec/model/ss/link_bathtub_ss.png doc/img/
	python3 -m mimet.caltrace tests/cases/chain_ss.json doc/img/calibration_ss.png

# margin scans at ss from the model's sweeps, the trained lane and four lane runs off its point
margins: setup
	signoff sim $(CONFIG) model --corner ss -j 1 --out build/signoff/margins.model
	signoff sim $(CONFIG) lane --corner ss -j 1 --out build/signoff/margins.lane
	python3 -m mimet.margins

# the logic through the stock OpenROAD flow, and the picture of its routed layout
flow: setup
	python3 -m mimet.flow build/flow

layout-png:
	$(if $(PYTHON_EXE),,$(error PYTHON_EXE must name a Python with the klayout module))
	$(PYTHON_EXE) flow/layout_png.py build/flow/results/asap7/mimet_logic/base/6_final.gds doc/img/logic_layout.png

setup:
	tools/setup.sh

clean:
	rm -rf build
