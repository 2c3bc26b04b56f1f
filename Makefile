# pohtrimswitch
# make build   synthesise the trim logic, prepare its transistor netlist and co-simulation, and draw the layouts
# make test    run the tests of the scripts and the logic
# make layout  draw the six analog blocks into build/gds, with swcore's wiring estimates
# make layout-plots  draw doc/plots/BLOCK_layout.png of each drawn block from its GDS
# make trim    trim the macro at the typical corner and print the found code and losses
# make signoff run every check of the three sign-off configurations
# make plots   run the sparam, p1db, detector_transfer and model benches at every corner and the trim at typ, and draw their plots
# make crossings run the shortest bench of each block at the crossings, and sparam with the wiring estimates scaled, and write doc/crossings.rst
# make inverted-sense run the detuned trim case on a copy whose search has its comparison inverted
# make stuck-low run the detuned trim case with an offset on a copy whose comparator output is tied low
# make p1db-hold   hold 12 dBm at TX for 120 ns at fast_hot and read the switch device voltages
# make model-typ  rerun the model bench at typ and write its values into model/pohtrimswitch_typ.sv
# make flow    take trim_fsm through the OpenROAD flow into build/flow and print its figures

PYTHON ?= python3
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC = build/logic
PYTHON_EXE ?= python3
BLOCKS = swcore trimbank gatedrv envdet trackhold sacomp
LAYOUTS = $(foreach block,$(BLOCKS),build/gds/$(block).gds) build/gds/swcore_wiring.sp

.PHONY: build test trim signoff plots crossings inverted-sense stuck-low p1db-hold layout layout-plots model-typ flow clean

build: $(LOGIC)/trim_logic.sp $(LOGIC)/trim_fsm_cosim.vvp $(LAYOUTS)

$(LOGIC)/trim_fsm_syn.json: rtl/trim_fsm.sv flow/synth.tcl
	TMPDIR=/tmp yosys -q -c flow/synth.tcl

$(LOGIC)/trim_logic.sp: $(LOGIC)/trim_fsm_syn.json flow/logic_spice.py
	$(PYTHON) flow/logic_spice.py $< $(STDCELL_SPICE) $@

$(LOGIC)/trim_fsm_cosim.vvp: rtl/trim_fsm.sv rtl/trim_fsm_cosim.sv flow/build_cosim.sh
	sh flow/build_cosim.sh

layout: $(LAYOUTS)

# swcore's script writes its wiring estimates beside the GDS
build/gds/swcore.gds: layout/wiring.py
build/gds/swcore_wiring.sp: build/gds/swcore.gds

# Each script imports the kit's PCells, which write their temporary files into TMPDIR, so every run gets its own
build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) layout/$*.py $@; status=$$?; rm -rf $$scratch; exit $$status

layout-plots: $(LAYOUTS)
	for block in $(BLOCKS); do \
		$(PYTHON_EXE) layout/plot_layout.py build/gds/$$block.gds doc/plots/$${block}_layout.png 900 || exit 1; \
	done

test: build
	$(PYTHON) -m pytest -q tests

trim: build
	signoff sim signoff/pohtrimswitch.toml trim --corner typ
	cat build/signoff/pohtrimswitch.sim.trim/spec/trim/typ/post.log

CONFIGS = $(foreach block,$(BLOCKS),signoff/$(block).toml) signoff/pohtrimswitch.toml

# Every configuration runs, and the target fails if any of them fails
signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

CORNERS = typ slow_cold slow_hot fast_hot
comma = ,
space = $(empty) $(empty)

# A missed row does not stop the loop, because the plot shows misses too; a run without its sweeps does
plots: build
	rm -rf build/plotruns
	for corner in $(CORNERS); do \
		signoff sim signoff/pohtrimswitch.toml sparam --corner $$corner -j 1 --out build/plotruns/$$corner; \
		ls build/plotruns/$$corner/spec/sparam/$$corner/swcore_tx_code15.s3p > /dev/null || exit 1; \
		signoff sim signoff/pohtrimswitch.toml p1db --corner $$corner -j 1 --out build/plotruns/p1db_$$corner; \
		signoff sim signoff/pohtrimswitch.toml detector_transfer --corner $$corner -j 1 --out build/plotruns/detector_$$corner; \
	done
	signoff sim signoff/pohtrimswitch.toml model --corner $(subst $(space),$(comma),$(CORNERS)) -j 4 --out build/plotruns/model
	signoff sim signoff/pohtrimswitch.toml trim --corner typ --at vos=0 --at l4tol=1 -j 1 --out build/plotruns/trim
	$(PYTHON) benches/plot_sparam.py doc/plots/sparam_codes.png "signoff sim sparam, every corner, $$(date -u +%F)" \
		$(foreach corner,$(CORNERS),$(corner)=build/plotruns/$(corner)/spec/sparam/$(corner))
	$(PYTHON) benches/plot_p1db.py doc/plots/p1db.png "signoff sim p1db, every corner, $$(date -u +%F)" \
		$(foreach corner,$(CORNERS),$(corner)=build/plotruns/p1db_$(corner)/spec/p1db/$(corner))
	$(PYTHON) benches/plot_detector.py doc/plots/detector_transfer.png "signoff sim detector_transfer, every corner, $$(date -u +%F)" \
		$(foreach corner,$(CORNERS),$(corner)=build/plotruns/detector_$(corner)/spec/detector_transfer/$(corner))
	$(PYTHON) benches/plot_model.py doc/plots/model_agreement.png "signoff sim model, every corner, $$(date -u +%F)" \
		$(foreach corner,$(CORNERS),$(corner)=build/plotruns/model/spec/model/$(corner))
	$(PYTHON) benches/plot_trim.py doc/plots/trim_run.png "signoff sim trim, typ, no offset, $$(date -u +%F)" \
		build/plotruns/trim/spec/trim/typ_l4tol_1.0_vos_0.0

PROCESS_CROSSINGS = fast_hot_lowv,slow_cold_bcs,slow_hot_bcs,fast_hot_wcs
INDUCTOR_CROSSINGS = typ_ind_low,typ_ind_high,slow_hot_ind_low,slow_hot_ind_high,fast_hot_ind_low,fast_hot_ind_high
WIRING_CROSSINGS = typ_wire_half,typ_wire_high,slow_hot_wire_half,slow_hot_wire_high,fast_hot_wire_half,fast_hot_wire_high

# A missed row does not stop the target, because the table records failures too. The table script
# fails on a run that left no values.
CROSSING_RUNS = sparam detector sparam_wiring detector_tone_low thold_step comparator

crossings: build
	rm -rf build/crossings
	for bench in sparam detector; do \
		signoff sim benches/crossings.toml $$bench --corner $(PROCESS_CROSSINGS),$(INDUCTOR_CROSSINGS) \
			--samples 0 -j 5 --out build/crossings/$$bench || echo "crossings: $$bench missed a row or failed"; \
	done
	signoff sim benches/crossings.toml sparam --corner $(WIRING_CROSSINGS) --samples 0 -j 6 \
		--out build/crossings/sparam_wiring || echo "crossings: sparam_wiring missed a row or failed"
	signoff sim benches/crossings.toml detector --corner slow_cold_tone_low --samples 0 -j 1 \
		--out build/crossings/detector_tone_low || echo "crossings: detector_tone_low missed a row or failed"
	for bench in thold_step comparator; do \
		signoff sim benches/crossings.toml $$bench --corner $(PROCESS_CROSSINGS) --samples 0 -j 8 \
			--out build/crossings/$$bench || echo "crossings: $$bench missed a row or failed"; \
	done
	$(PYTHON) benches/crossings_table.py doc/crossings.rst benches/crossings.toml \
		"signoff sim of sparam, detector, thold_step and comparator on $$(date -u +%F)" \
		$(foreach run,$(CROSSING_RUNS),build/crossings/$(run)/spec/values.csv)

# The copy must fail trim_resolution, which shows that the row can catch a search gone wrong
inverted-sense:
	rm -rf build/inverted
	mkdir -p build/inverted
	git ls-files | tar -c -T - | tar -x -C build/inverted
	cd build/inverted && patch -p1 < tests/faults/inverted_sense.patch && $(MAKE) build && \
		signoff sim signoff/pohtrimswitch.toml trim --corner typ --at vos=0 --at l4tol=0.47 -j 1 --out out

# The copy must fail trim_offset_detuned, which shows that the row sees a comparator that never decides
stuck-low:
	rm -rf build/stuck_low
	mkdir -p build/stuck_low
	git ls-files | tar -c -T - | tar -x -C build/stuck_low
	cd build/stuck_low && patch -p1 < tests/faults/cmp_stuck_low.patch && $(MAKE) build && \
		signoff sim signoff/pohtrimswitch.toml trim --corner typ --at vos=0.003 --at l4tol=0.47 -j 1 --out out

# The sweep that CI runs reads 40 cycles from the operating point; this holds the stress limit's power
p1db-hold: build
	rm -rf build/p1db_hold
	signoff sim benches/hold.toml p1db_hold --corner fast_hot -j 1 --out build/p1db_hold

# The logic bench runs the model with these typical values
model-typ: build
	rm -rf build/model_typ
	signoff sim signoff/pohtrimswitch.toml model --corner typ -j 1 --out build/model_typ
	cp build/model_typ/spec/model/typ/pohtrimswitch_corner.sv model/pohtrimswitch_typ.sv

flow:
	rm -rf build/flow
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) flow/run_flow.py

clean:
	rm -rf build
