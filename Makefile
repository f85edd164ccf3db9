# anchorzero-modulator
#   make main     set up, then the whole modulator converting +0.3 V DC at the typical corner
#   make test     set up, then the measurement code's and the netlists' own tests
#   make signoff  the whole sign-off (signoff run), minutes
#   make sim BENCH=trim CORNER=tt   one bench at one corner while designing
#   make layout   int1's layout (layout/int1.py): build/layout/{cmfb,ota1,int1_sc,int1}.gds and
#                 docs/int1_layout.png; the configurations read the GDS, so the sign-off needs it.
#                 Then rules M2.e-M5.e on the four cells (layout/metal_wide_space.py), which the
#                 kit's deck as signoff runs it does not report; a violation fails the target
#   make crossings  each block's shortest bench at the four crossings of crossings/crossings.toml
#                   (outside CI; results in docs/crossings.md)
#   make fsm-bench  the calibration FSM's cocotb bench around the model: its sweep on Verilator, its
#                   reset test and special cases on Icarus (build/fsm_bench)
#   make fsm-flow   cal_fsm through the kit's stock OpenROAD flow, then its timing at the slow and
#                   fast Liberty corners with a 5% derate (build/fsm_flow, about 2 minutes)
#   make stable-range  the whole modulator at DC inputs near full scale, tt, 90 cycles (outside
#                   CI, about 50 CPU-minutes: benches/stable_range.py, build/stable_range)
#   make plots    the datasheet's plots (docs/img/) from the run folders of `make signoff`
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
ACT := source $(VENV)/bin/activate
CONFIG := signoff/anchorzero.toml
BENCH ?= mod_dc
CORNER ?= tt

.PHONY: main test signoff sim lock clean crossings layout fsm-bench fsm-flow plots stable-range
PDK_ROOT ?= /opt/pdk
CROSS_BENCHES := ota1_ac ota1_swing int1_ac int2_ac int1_step int2_coef comp clkgen bias_startup trim_weights
CROSS_CORNERS := x_ss_cold_wide,x_ff_hot_low,x_ss_bcs,x_ff_wcs

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

layout: $(VENV)/.done
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/int1.py
	$(PY) layout/metal_wide_space.py build/layout/{cmfb,ota1,int1_sc,int1}.gds

main: $(VENV)/.done layout
	$(ACT) && signoff sim $(CONFIG) mod_dc --corner tt

test: $(VENV)/.done
	$(PY) -m pytest -q meas/tests tests

signoff: $(VENV)/.done layout
	$(ACT) && signoff run $(CONFIG) && signoff run signoff/int1.toml

sim: $(VENV)/.done layout
	$(ACT) && signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings: $(VENV)/.done layout
	mkdir -p build
	set -o pipefail; $(ACT) && signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	  --samples 0 -j 6 --out build/crossings 2>&1 | tee build/crossings.log

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

fsm-bench: $(VENV)/.done
	$(ACT) && python3 benches/fsm_bench.py --out build/fsm_bench

fsm-flow:
	mkdir -p build/fsm_flow
	python3 benches/fsm_flow.py build/fsm_flow

plots: $(VENV)/.done
	$(PY) docs/plots.py build/signoff/anchorzero/spec

stable-range: $(VENV)/.done layout
	$(ACT) && python3 benches/stable_range.py --corner tt --vin 1.1,-1.1 --ncyc 90 -j 2 --out build/stable_range
