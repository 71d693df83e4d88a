# Model targets

MODEL_PYTHON ?= .venv/bin/python

.PHONY: model model-logic

# Build the logic for cocotb
model-logic: setup
	PYTHONPATH=. $(MODEL_PYTHON) -c "from model import runner; runner.build()"

# Run the model bench at one corner outside signoff
model: setup model-logic
	PYTHONPATH=. $(MODEL_PYTHON) -m sitad.model_bench --corner $(CORNER)
