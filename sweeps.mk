# Longer sweeps and datasheet plots, outside CI, recorded in doc/

.PHONY: linearity lag trim-steps sweeps

linearity: setup logic layout
	$(PYTHON) benches/sweeps.py linearity

lag: setup logic layout
	$(PYTHON) benches/sweeps.py lag

trim-steps: setup logic layout
	$(PYTHON) benches/sweeps.py trim_steps

sweeps: linearity lag trim-steps

# Datasheet plots from the recorded runs in doc/data
.PHONY: plots
plots: setup
	$(PYTHON) -m pip install --quiet -e ".[plot]"
	$(PYTHON) doc/plot_datasheet.py

# The model's 32 frames at each corner, for the datasheet's curve
.PHONY: model-curve
model-curve: setup logic layout
	$(PYTHON) benches/sweeps.py model

