# goddrstrobe build and benches

CONFIG := signoff/goddrstrobe.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all cosim test logic model loop loop-full burst segment psr saff gate bias signoff pending ci plots clean

all: cosim

# Build the controller for d_cosim
cosim: build/cosim/dll_ctrl_cosim.so

build/cosim/dll_ctrl_cosim.so: rtl/dll_ctrl.sv model/loop_model.sv model/cosim/dll_ctrl_cosim.v \
		model/cosim/dll_model_cosim.v model/cosim/build.sh
	bash model/cosim/build.sh

# Run the project's own tests
test:
	$(PYTHON) -m pytest -q tests

# Run the controller's bench and reset test
logic:
	$(PYTHON) tb/run_logic.py

# Run the loop model at one corner, outside CI until the configuration lists it. The configuration is the
# project's own with one more bench, written under build/.
model: cosim
	mkdir -p build
	cp $(CONFIG) build/model.toml
	printf '\n[[bench]]\nname = "model"\ncommand = "python3 bench/dll_bench.py model"\ncell = [%s]\nminutes = 30\n' \
		'"coarse_line", "entry_dummy", "fine_dac", "fine_stage", "d2c", "strobe_gate", "saff", "saff_dummy", "tap", "tap_dummy", "bias_ref"' >> build/model.toml
	signoff sim build/model.toml model --corner $(CORNER) --out build/model/$(CORNER)

# Run the closed loop on transistors at one corner
loop: cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Run the whole closed loop on transistors at one corner, outside CI because it takes hours. The
# configuration is the project's own with one more bench, written under build/.
loop-full: cosim
	mkdir -p build
	cp $(CONFIG) build/loop_full.toml
	printf '\n[[bench]]\nname = "loop_full"\ncommand = "python3 bench/dll_bench.py loop-full"\ncell = [%s]\nminutes = 600\n' \
		'"coarse_line", "entry_dummy", "fine_dac", "fine_stage", "d2c", "strobe_gate", "saff", "saff_dummy", "tap", "tap_dummy", "bias_ref"' >> build/loop_full.toml
	signoff sim build/loop_full.toml loop_full --corner $(CORNER) --out build/loop_full

# Run the burst bench at one corner, outside CI because a corner takes about 50 min of CPU at T/200. The
# configuration is the project's own with one more bench, written under build/.
burst:
	mkdir -p build
	cp $(CONFIG) build/burst.toml
	printf '\n[[bench]]\nname = "burst"\ndeck = "bench/burst.sp"\npost = "python3 bench/dll_bench.py burst"\nminutes = 120\n' >> build/burst.toml
	signoff sim build/burst.toml burst --corner $(CORNER) --out build/burst

# Run the gate bench at one corner, outside CI until it fits its 2 min of CPU a corner (4 to 5.5 min today)
gate:
	mkdir -p build
	cp $(CONFIG) build/gate.toml
	printf '\n[[bench]]\nname = "gate"\ndeck = "bench/gate.sp"\npost = "python3 bench/dll_bench.py gate"\n' >> build/gate.toml
	signoff sim build/gate.toml gate --corner $(CORNER) --out build/gate

# Run one block bench at one corner
segment psr saff bias:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run every check at every corner
signoff: cosim
	signoff run $(CONFIG)

pending:
	@echo "Unmet figures and parts not built (signoff/pending):"
	@cat signoff/pending

# Everything that CI runs. The pending list is printed whatever the verdict.
ci: cosim test
	status=0; signoff run $(CONFIG) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# Draw the datasheet's plots from the last runs (needs matplotlib)
plots:
	$(PYTHON) doc/plots/make_plots.py \
		--segment tt build/signoff/goddrstrobe/spec/segment/tt \
		--segment ss build/signoff/goddrstrobe/spec/segment/ss \
		--segment ff build/signoff/goddrstrobe/spec/segment/ff \
		--model build/signoff/goddrstrobe/spec/loop/tt/model/model.txt

clean:
	rm -rf build
