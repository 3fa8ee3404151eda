# Counter place and route

# Runs the stock OpenROAD flow and times the result, outside sign-off
.PHONY: flow
flow:
	python3 benches/logic_flow.py --folder build/flow
