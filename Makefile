PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80
CELLS := sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_inputiso0n_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_2 \
	sky130_fd_sc_hd__lpflow_clkinvkapwr_8 sky130_fd_sc_hd__lpflow_inputisolatch_1

.PHONY: run test install extract lib gates lesson stage-report signoff update-lib unseen-points clean

run: install lib gates lesson

test: install
	bash scripts/check.sh

install: $(BIN)/basalt-arrival

$(BIN)/basalt-arrival: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

extract:
	signoff extract signoff/basalt.toml $(CELLS)

lib: install extract
	$(BIN)/basalt-arrival characterise --corner $(CORNER) --cells $(CELLS)

gates:
	$(BIN)/basalt-arrival unseen-gate --library build/lib/basalt_lpflow__$(CORNER).lib \
	    --points tests/cases/unseen/$(CORNER).json --results build/characterise/$(CORNER)/unseen.json \
	    --constraint-points tests/cases/unseen/constraints_$(CORNER).json \
	    --constraint-results build/characterise/$(CORNER)/constraint_unseen.json
	$(BIN)/basalt-arrival constraint-check --summary build/characterise/$(CORNER)/summary.json
	$(BIN)/basalt-arrival capacitance-check --summary build/characterise/$(CORNER)/summary.json
	$(BIN)/basalt-arrival power-check --summary build/characterise/$(CORNER)/summary.json
	$(BIN)/basalt-arrival max-capacitance-check --library build/lib/basalt_lpflow__$(CORNER).lib

# the timing-graph lesson's hook, timed on the kit's tables, then beside OpenSTA and the lesson
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LESSON := tests/cases/timing_graph_lesson

lesson: install
	$(BIN)/basalt-arrival time --liberty $(KIT_LIB) --verilog $(LESSON)/hook_inv_1_32.v --top hook \
	    --sdc $(LESSON)/constraints.sdc --through g/A --to ffc/D
	$(BIN)/python scripts/lesson_case.py

# stage wire delay and slew against ngspice and OpenSTA, histograms in build/stages/histograms
stage-report: install
	$(BIN)/python scripts/stage_report.py --jobs 3

signoff:
	signoff run signoff/basalt.toml

# commit the fresh build as the library sample, and the Verilog views from it
update-lib: lib
	cp build/lib/basalt_lpflow__$(CORNER).lib lib/
	PYTHONPATH=src $(BIN)/python scripts/verilog_views.py lib/basalt_lpflow__$(CORNER).lib

# once, when the grid changes: draw the unseen points from the committed library
unseen-points: install
	$(BIN)/basalt-arrival unseen-points --library lib/basalt_lpflow__$(CORNER).lib \
	    --output tests/cases/unseen/$(CORNER).json --constraint-output tests/cases/unseen/constraints_$(CORNER).json

clean:
	rm -rf build
