# goddrstrobe build and benches

CONFIG := signoff/goddrstrobe.toml
CORNER ?= tt
PYTHON ?= python3
CORE_CELLS := "coarse_line", "entry_dummy", "fine_dac", "fine_stage", "d2c", "strobe_gate", "saff", "saff_dummy", "tap", "tap_dummy", "bias_ref"
SAMPLER_CELLS := "entry_dummy", "strobe_gate", "saff", "saff_dummy", "tap"

# Write build/NAME.toml: the project's configuration with one more command bench NAME, which runs a mode of
# bench/dll_bench.py on the cells that a variable names, within a number of minutes
define extra_bench
	mkdir -p build
	cp $(CONFIG) build/$(1).toml
	printf '\n[[bench]]\nname = "$(1)"\ncommand = "python3 bench/dll_bench.py $(2)"\ncell = [%s]\nminutes = $(4)\n' \
		'$($(3))' >> build/$(1).toml
endef

.PHONY: all cosim test devices logic model model-halved-step model-frequency-step saff-offset mismatch mismatch-24 loop loop-step loop-full burst power segment psr psr_chain saff gate bias signoff pending ci plots clean

all: cosim

# Build the controller for d_cosim
cosim: build/cosim/dll_ctrl_cosim.so

build/cosim/dll_ctrl_cosim.so: rtl/dll_ctrl.sv model/loop_model.sv model/cosim/dll_ctrl_cosim.v \
		model/cosim/dll_model_cosim.v model/cosim/build.sh
	bash model/cosim/build.sh

# Run the project's own tests
test: cosim
	$(PYTHON) -m pytest -q tests

# Count the core's kit devices, flattened from the cells
devices:
	$(PYTHON) bench/dll_bench.py devices

# Run the controller's bench and reset test
logic:
	$(PYTHON) tb/run_logic.py

# Run the loop model at one corner
model: cosim
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# Run the closed loop on transistors at one corner. A row that misses fails the command unless it stands on the
# pending list, which is printed with it.
loop: cosim
	mkdir -p build
	signoff sim $(CONFIG) loop --corner $(CORNER) 2>&1 | tee build/loop_$(CORNER).log
	$(PYTHON) bench/dll_bench.py verdict build/loop_$(CORNER).log signoff/pending

# Run the whole closed loop on transistors at one corner, outside CI because it takes hours. The
# configuration is the project's own with one more bench, written under build/.
loop-full: cosim
	$(call extra_bench,loop_full,loop-full,CORE_CELLS,600)
	signoff sim build/loop_full.toml loop_full --corner $(CORNER) --out build/loop_full

# Run the loop model through a CK step from 533 to 333 MHz and back without reset, at one corner, outside CI
# because no row reads it. The configuration is the project's own with one more bench, written under build/.
model-frequency-step: cosim
	$(call extra_bench,model_frequency_step,model-frequency-step,CORE_CELLS,30)
	signoff sim build/model_frequency_step.toml model_frequency_step --corner $(CORNER) \
		--out build/model_frequency_step/$(CORNER)

# Run the loop model's lock, gap and code transition runs at tt at the bench's largest time step and at half of
# it, outside CI, and print both sets of figures. The configuration is the project's own with one more bench,
# written under build/.
model-halved-step: cosim
	$(call extra_bench,model_halved_step,model-halved-step,CORE_CELLS,45)
	signoff sim build/model_halved_step.toml model_halved_step --corner tt --out build/model_halved_step/tt

# Run the loop model's SAFF aperture search alone at one corner, from a configuration written under build/
saff-offset:
	$(call extra_bench,saff_offset,saff-offset,SAMPLER_CELLS,5)
	signoff sim build/saff_offset.toml saff_offset --corner $(CORNER) --out build/saff_offset/$(CORNER)

# Run the loop bench with the frequency step replayed on transistors, outside CI because the replay alone takes
# about 27 CPU minutes at tt. The configuration is the project's own with one more bench, written under build/.
loop-step: cosim
	$(call extra_bench,loop_step,loop-step,CORE_CELLS,90)
	signoff sim build/loop_step.toml loop_step --corner $(CORNER) --out build/loop_step/$(CORNER)

# Run the mismatch bench's 12 samples at tt, one at a time, and print the sigma of each stage over them, whatever
# the row's verdict
mismatch:
	status=0; signoff sim $(CONFIG) mismatch --corner tt -j 1 --out build/mismatch || status=$$?; \
		$(PYTHON) bench/dll_bench.py mismatch-sigma build/mismatch/spec/mismatch && exit $$status

# Run the mismatch bench's samples with seeds 13 to 36 at tt, one at a time, outside CI because they take about
# 45 CPU minutes, and print the sigma of each stage over those 24 and then over all 36. signoff numbers a sample's
# seed by its place, and --seed moves the whole draw to ten thousand times that value plus the place, so seeds 13
# to 36 come only as the last 24 of 36 samples. The row's verdict is over all 36.
mismatch-24:
	status=0; signoff sim $(CONFIG) mismatch --corner tt -j 1 --samples 36 --out build/mismatch_36 || status=$$?; \
		rm -rf build/mismatch_24 && mkdir -p build/mismatch_24 && \
		for place in $$(seq 13 36); do ln -s ../mismatch_36/spec/mismatch/tt_sample_$$place build/mismatch_24/; done && \
		$(PYTHON) bench/dll_bench.py mismatch-sigma build/mismatch_24 && \
		$(PYTHON) bench/dll_bench.py mismatch-sigma build/mismatch_36/spec/mismatch && exit $$status

# Run one block bench at one corner. No row reads the gate, burst and power figures, so CI leaves them out.
segment psr psr_chain saff bias gate burst power:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/$@/$(CORNER)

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
