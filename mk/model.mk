# Model targets

MODEL_PYTHON ?= .venv/bin/python

.PHONY: model model-logic

# Build the logic for cocotb
model-logic: setup
	PYTHONPATH=. $(MODEL_PYTHON) -c "from model import runner; runner.build()"

# Run the model bench at one corner outside signoff
model: setup model-logic
	PYTHONPATH=. $(MODEL_PYTHON) -m sitad.model_bench --corner $(CORNER)

# Run the model with the logic on a corner's block record, printing progress and drawing the
# trace under runs/model_run (N, CORNER, SEQUENCE, and TEMP, RAMP, WRITE, HOLD, PHASE, PLOT)
.PHONY: model-run sequence-power-up sequence-change-n sequence-refused-write sequence-cal-fail \
	sequence-ramp
N ?= 26
SEQUENCE ?= lock
NAME ?= make model-run
model-run: model-logic
	PYTHONPATH=. $(MODEL_PYTHON) -m model.run --sequence $(SEQUENCE) --n $(N) --corner $(CORNER) \
		$(if $(TEMP),--temperature $(TEMP)) $(if $(RAMP),--ramp $(RAMP)) \
		$(if $(WRITE),--write $(WRITE)) $(if $(HOLD),--hold $(HOLD)) \
		$(if $(PHASE),--phase $(PHASE)) $(if $(PLOT),--plot $(PLOT)) --name "$(NAME)"

# Draw the start-up and mode-change plots of doc/startup.md at tt
sequence-power-up: SEQUENCE = lock
sequence-power-up: PLOT = doc/plots/startup_power_up.png
sequence-power-up: NAME = make sequence-power-up
sequence-change-n: SEQUENCE = change-n
sequence-change-n: WRITE = 22
sequence-change-n: PLOT = doc/plots/startup_change_n.png
sequence-change-n: NAME = make sequence-change-n
sequence-refused-write: SEQUENCE = refused-write
sequence-refused-write: WRITE = 27
sequence-refused-write: PLOT = doc/plots/startup_refused_write.png
sequence-refused-write: NAME = make sequence-refused-write
sequence-cal-fail: SEQUENCE = cal-fail
sequence-cal-fail: N = 22
sequence-cal-fail: WRITE = 28
sequence-cal-fail: PLOT = doc/plots/startup_cal_fail.png
sequence-cal-fail: NAME = make sequence-cal-fail
sequence-power-up sequence-change-n sequence-refused-write sequence-cal-fail: CORNER = tt
sequence-power-up sequence-change-n sequence-refused-write sequence-cal-fail: HOLD = 1us
sequence-power-up sequence-change-n sequence-refused-write sequence-cal-fail: model-run

# Draw the datasheet's temperature ramp with its hops at tt: 0 to 105 to 0 C in 1 ms, N = 26
sequence-ramp: SEQUENCE = lock
sequence-ramp: RAMP = 0:105:0:1ms
sequence-ramp: CORNER = tt
sequence-ramp: PLOT = doc/plots/ramp_hops.png
sequence-ramp: NAME = make sequence-ramp
sequence-ramp: model-run
