PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORES ?= $(shell nproc)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup datasheet datasheet-sample lane lane14 lane-short lane-ss lane-ff lane-ctle0 lane-ss-dly4 lane-ss-sweep lane-sep32 lane-op bias-loop crossed-corners dr1-path-offset logic slicer-offsets model model-plots tap-sign slicer slicer-bench pi-step flow flow-plot plots wire2x sizing channel cases test signoff pending clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt scripts/setup.sh
	bash scripts/setup.sh $(VENV) $(PYTHON_BASE)
	touch $@

# main job at the typical corner, 16 dB channel: block simulations, the logic
# trained on their model, the whole lane on transistors on the trained codes
lane: setup
	$(PY) benches/lane.py --channel long --corner tt --cores $(CORES)

# the stretch rate: the same bench with the transmitter at 14 Gb/s and the phases at 7 GHz
lane14: setup
	$(PY) benches/lane.py --channel long --corner tt --rate 14e9 --segments 2 --cores $(CORES)

lane-short: setup
	$(PY) benches/lane.py --channel short --corner tt --cores $(CORES)

lane-ss: setup
	$(PY) benches/lane.py --channel long --corner ss --cores $(CORES)

lane-ff: setup
	$(PY) benches/lane.py --channel long --corner ff --cores $(CORES)

# the DFE bench of signoff: the CTLE held at code 0 at ss, so that h1 is large and the
# logic trains the tap to it
lane-ctle0: setup
	$(PY) benches/lane.py --channel long --corner ss --ctle 0 --dfe --cores $(CORES) \
		--work build/lane/long_ss_ctle0

# DR4: the transmitter launched 108 ps late, where the delay loop ends at code 4 at ss
lane-ss-dly4: setup
	$(PY) benches/lane.py --channel long --corner ss --tx-offset 108 --segments 2 \
		--cores $(CORES) --work build/lane/long_ss_dly4

# DR6: the data interpolator moved up to 6 codes each way from its trained code at ss,
# four words compared at each code
lane-ss-sweep: setup
	$(PY) benches/lane.py --channel long --corner ss --pi-sweep 6 --cores $(CORES) \
		--work build/lane/long_ss_sweep

# R4: the edge interpolator 32 codes from the data one; the edge words must hold the
# data bits one bit later
lane-sep32: setup
	$(PY) benches/lane.py --channel long --corner tt --separation 32 --segments 2 \
		--cores $(CORES) --work build/lane/long_tt_sep32

# the whole lane's operating point and 2 ns of transient at both process ends, 0 and 85 C
lane-op: setup
	for corner in ss ff; do for temp in 0 85; do \
		$(PY) benches/lane_op.py --corner $$corner --temp $$temp || exit 1; done; done

# the bias block's regulation loop: loop gain, amplifier headroom and a supply step
bias-loop: setup
	for corner in tt ss ff; do for temp in 0 85; do \
		$(PY) benches/bias_loop.py --corner $$corner --temp $$temp || exit 1; done; done

# each block's shortest bench, lane_op, the whole lane on the 16 dB channel and the model
# bench at the four crossed corners, and their table;
# the benches' own cores count against CORES
crossed-corners: setup
	$(PY) scripts/crossed_corners.py --out build/crossed_corners --cores $(CORES) \
		--command "make crossed-corners" --commit "$$(git rev-parse --short HEAD)" \
		--date "$$(date -u +%F)"

# DR1: ten lane seeds of delvtrand on every front-end and slicer device, the path's
# offset at each slicer trimmed by the logic on the model, at ss and tt
dr1-path-offset: setup
	for corner in ss tt; do \
		$(PY) benches/path_offset.py --corner $$corner --cores 1 --out build/path_offset || exit 1; done

# closed-loop logic bench on the committed block data, Icarus reset test, lint
logic: setup
	$(PY) benches/logic.py --keep-going

# training from reset with one slicer's offset (45 and 114 mV, both signs, every slicer)
# at tt, ss and ff on both channels, logic on the model; about 35 CPU minutes
slicer-offsets: setup
	$(PY) scripts/slicer_offsets.py --cores $(CORES) --work build/slicer_offsets \
		--doc doc/slicer_offsets.md --run "make slicer-offsets at $$(git rev-parse --short HEAD), $$(date -u +%F)"

# block simulations, statistical eyes and the coarse-change run at tt
model: setup
	$(PY) benches/model.py --corner tt --cores $(CORES)

# threshold against code at tt, ss and ff; about 10 minutes a corner
slicer: setup
	$(PY) benches/slicer_trip.py --out build/slicer

# threshold against code and the 20-seed mismatch run with the logic's trim, tt, ss and ff
slicer-bench: setup
	for corner in tt ss ff; do \
		$(PY) benches/slicer.py --corner $$corner --out build/slicer_bench || exit 1; done

# both interpolators on transistors while rx_pi steps their codes; about 1,000 CPU s a corner
pi-step: setup
	$(PY) benches/pi_step.py --corner ss --corner tt --cores 2 --folder build/pi_step

# the logic through the stock OpenROAD flow on asap7 into build/flow, its slow and
# fast timing and its power in both modes, then the plot of the routed layout
flow: setup
	$(PY) benches/flow.py --work build/flow
	$(MAKE) flow-plot

PYTHON_EXE ?= python3

flow-plot:
	$(PYTHON_EXE) flow/plot.py build/flow/results/asap7/rx_logic/base/6_final.gds doc/plots/flow_routed.png

# channel loss and the tt summer eye, from a fresh lane run
plots: lane
	$(PY) channel/plot.py
	$(PY) benches/plot_eye.py build/lane/long_tt/lane doc/plots/eye_lane16_tt.png \
		--title "lane16 at tt, trained codes, transistors (blue even, red odd)"

# the statistical eye at each CTLE code with the lane's tap and with its sign reversed,
# from the committed block data at ss
tap-sign: setup
	$(PY) model/tap_sign.py --corner ss

# training trace and bathtub from the committed block data
model-plots: setup
	$(PY) model/plots.py

# the doubled-wire-load table from the spec values of the last signoff run; name the run
wire2x: setup
	$(PY) scripts/wire2x_report.py --run "$(RUN)"

# plots and the datasheet from the last signoff run in build/signoff/rxlane; RUN names
# that run with its commit and date, e.g. RUN="CI run of abc1234 on 2026-12-21"
SPEC_RUN := build/signoff/rxlane/spec
datasheet: setup
	@test -n "$(RUN)" || { echo 'make datasheet: name the run, RUN="CI run of COMMIT on DATE"'; exit 1; }
	$(PY) channel/plot.py
	$(PY) model/plots.py
	for corner in tt ss ff; do \
		$(PY) benches/plot_eye.py $$(ls -d $(SPEC_RUN)/lane16/$$corner/runs/lane \
			$(SPEC_RUN)/lane16/$$corner/runs/lane_[0-9] 2>/dev/null) doc/plots/eye_lane16_$$corner.png \
			--corner $$corner --title "lane16 at $$corner, $(RUN), transistors (blue even, red odd)" \
			|| exit 1; done
	$(PY) benches/plot_inl.py $(SPEC_RUN)/pi/ss doc/plots/pi_inl_ss.png \
		--title "data interpolator at ss, $(RUN), transistors,"
	$(PY) scripts/datasheet.py --run "$(RUN)"

# the datasheet of the made-up test report, beside it in tests/cases/datasheet
datasheet-sample: setup
	$(PY) scripts/datasheet.py --run "test report, no run of the lane (commit 0000000 on 2000-01-01)" \
		--report tests/cases/datasheet/report.json --spec tests/cases/datasheet/spec \
		--config tests/cases/datasheet/rows.toml --plots tests/cases/datasheet/plots \
		--out tests/cases/datasheet/sample.md

sizing: setup
	$(PY) sizing/sweep.py

channel: setup
	$(PY) channel/macromodel.py

# block data of both channels at tt, ss and ff into tests/cases, the logic and slicer
# benches' fixed model
cases: setup
	for corner in tt ss ff; do \
		$(PY) model/characterise.py --corner $$corner --cores $(CORES) \
			--work build/cases/$$corner || exit 1; done

test: setup
	$(PY) -m pytest -q tests
	bash scripts/signoff.sh $(CORES)

signoff: setup
	bash scripts/signoff.sh $(CORES)

pending:
	@cat signoff/pending

clean:
	rm -rf build
