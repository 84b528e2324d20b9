# The logic's flow.
#   make flow     build/flow/: the flow, its reports and the five figures (setup and hold slack, DRC, LVS, power)
.PHONY: flow

flow:
	python3 flow/flow.py build/flow
