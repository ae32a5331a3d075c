# scoria-buffer

CONFIG := signoff/scoria_buffer.toml
PYTHON ?= python3
TT_BENCHES := tran trim compare ac noise power op

.PHONY: all results test pytest signoff blocks crossings balance clean_current filter_study sense_stuck plots rows layout layout_png clean model model_params

all: results

# run every bench at the typical corner and print the table
results: layout
	@for bench in $(TT_BENCHES); do \
		echo "== $$bench (tt)"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

test: pytest layout model signoff

pytest:
	$(PYTHON) -m pytest -v tests

# whole sign-off run, every configuration in signoff/
# Two runs side by side at most: one trim run at tt took 9.9 s of processor time
# alone or beside one other, 11.5 s beside two, 12.7 s beside three and 19.2 s
# beside seven, so two sign-off jobs, each bench keeping one ngspice run going.
SIGNOFF_JOBS ?= 2
SIGNOFF_BENCH_WORKERS ?= 1
signoff: layout model
	@set -e; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		SCORIA_BENCH_WORKERS=$(SIGNOFF_BENCH_WORKERS) signoff run -j $(SIGNOFF_JOBS) $$config; \
	done

# shortest benches at the crossings of the ranges on the extracted macro, outside CI
CROSSINGS := ss_cold_rc_low,ff_hot_low_supply,ff_hot_rc_high,slow_n_fast_p,fast_n_slow_p
crossings: layout
	@for bench in tran trim op ac wakeup standby settle; do \
		echo "== $$bench ($(CROSSINGS))"; \
		signoff sim benches/crossings/scoria_crossings.toml $$bench --corner $(CROSSINGS) \
			--samples 0 --out build/crossings/$$bench || exit 1; \
	done

# balance MIM on p at its nominal size and +-30%, outside CI
balance:
	bash benches/balance.sh

# trim codes 0 to 15 against the same current from M_P2 alone, outside CI
clean_current:
	bash benches/clean_current.sh

# noise, power-up and THD with 22, 9 and 6 MIM squares on each bias filter, outside CI
filter_study:
	bash benches/filter_study.sh

# wake-up with both fast-start senses held at busy, on a patched copy, outside CI
sense_stuck:
	bash benches/sense_stuck.sh

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py

# table of every row at every corner from the last sign-off run, for the datasheet
rows:
	@$(PYTHON) doc/rows_table.py signoff/scoria_buffer.toml

# trim DAC and bias block checks at the sign-off corners
blocks:
	signoff run signoff/scoria_blocks.toml

# Verilog-A model, compiled by OpenVAF
model:
	@mkdir -p build/model
	openvaf model/scoria_buffer.va -o build/model/scoria_buffer.osdi

# model parameters fitted at tt, kept as the card that the logic bench includes
model_params: model
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_params
	cp build/model_params/spec/model/tt/scoria_buffer_tt.mod model/scoria_buffer_tt.mod

# trim search through the OpenROAD flow, by hand, into build/flow
.PHONY: flow
flow:
	env -u SIGNOFF_DIR $(PYTHON) benches/flow.py

# macro layout from the Magic scripts, in batch, into build/layout
# The array, core, bias, start-up block and buffer are drawn in that order.
# The LEF abstract is written from the buffer's .mag, whose port labels carry
# the direction and use that GDS labels lose.
LAYOUT_FILES := scoria_core.gds scoria_bias.mag scoria_start.mag scoria_buffer.gds scoria_buffer.lef
layout:
	@rm -f $(addprefix build/layout/,$(LAYOUT_FILES))
	@set -e; magic="magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc"; \
	if [ -f layout/scoria_pmos_array.tcl ]; then \
		echo "== layout/scoria_pmos_array.tcl"; \
		rm -f build/layout/scoria_pmos_array.mag build/layout/scoria_pmos_array.gds; \
		$$magic layout/scoria_pmos_array.tcl </dev/null; \
	fi; \
	for script in scoria_core scoria_bias scoria_start scoria_buffer; do \
		echo "== layout/$$script.tcl"; \
		$$magic layout/$$script.tcl </dev/null; \
	done; \
	echo "== LEF abstract of scoria_buffer"; \
	printf '%s\n' "load scoria_buffer" "select top cell" \
		"lef write scoria_buffer -hide" "quit -noprompt" > build/layout/scoria_buffer_lef.tcl; \
	(cd build/layout && $$magic scoria_buffer_lef.tcl </dev/null)
	@for file in $(LAYOUT_FILES); do \
		test -s build/layout/$$file || { echo "error: build/layout/$$file was not written"; exit 1; }; \
	done
	@awk '/^  SIZE/ {print "scoria_buffer.lef: " $$0}' build/layout/scoria_buffer.lef

# picture of the macro layout for the documents
layout_png:
	$${PYTHON_EXE:-python3} doc/layout_png.py

clean:
	rm -rf build spec
