CONFIG := signoff/mimet.toml
VENV := build/venv
CORNER ?= tt

export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export MPLCONFIGDIR := $(abspath build/mpl)
export NUMBA_CACHE_DIR := $(abspath build/numba)

.PHONY: lane test channel channel-check signoff bench plots clean

lane: $(VENV)/ok
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: $(VENV)/ok
	python3 -m pytest -q tests

channel: $(VENV)/ok
	python3 -m mimet.channel

channel-check: $(VENV)/ok
	python3 -m mimet.channel --check

signoff: $(VENV)/ok
	signoff run $(CONFIG)

# one block bench at one corner: make bench BENCH=mux CORNER=ss
bench: $(VENV)/ok
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots: $(VENV)/ok
	python3 -m mimet.channel
	python3 -m mimet.eyeplot --corner tt --out doc/img/eye_tt.png

$(VENV)/ok: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
