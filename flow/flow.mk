# Controller through the stock OpenROAD flow

.PHONY: flow

# run the flow in build/flow and print its figures
flow:
	$(PYTHON) benches/flow.py
