# anchorzero-modulator
#   make main     set up, then the whole modulator converting +0.3 V DC at the typical corner
#   make test     set up, then the measurement code's and the netlists' own tests
#   make signoff  the whole sign-off (signoff run), minutes
#   make sim BENCH=trim CORNER=tt   one bench at one corner while designing
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
ACT := source $(VENV)/bin/activate
CONFIG := signoff/anchorzero.toml
BENCH ?= mod_dc
CORNER ?= tt

.PHONY: main test signoff sim lock clean

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

main: $(VENV)/.done
	$(ACT) && signoff sim $(CONFIG) mod_dc --corner tt

test: $(VENV)/.done
	$(PY) -m pytest -q meas/tests tests

signoff: $(VENV)/.done
	$(ACT) && signoff run $(CONFIG)

sim: $(VENV)/.done
	$(ACT) && signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
