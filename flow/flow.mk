PYTHON ?= python3
KLAYOUT ?= klayout
FLOW_GDS := build/flow/results/ihp-sg13g2/sar_trim/base/6_final.gds
FLOW_SOURCES := rtl/sar_trim.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)

.PHONY: flow

# routed sar_trim and its three figures, in build/flow
flow:
	$(PYTHON) flow/flow.py

$(FLOW_GDS): $(FLOW_SOURCES)
	$(PYTHON) flow/flow.py

doc/sar_trim_layout.png: $(FLOW_GDS) layout/snapshot.py
	$(KLAYOUT) -zz -rd gds=$< -rd png=$@ -rd size=700 -r layout/snapshot.py
