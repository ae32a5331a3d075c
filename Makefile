# scoria-buffer

CONFIG := signoff/scoria_buffer.toml
PYTHON ?= python3
TT_BENCHES := tran trim compare ac noise power op

.PHONY: all results test pytest signoff blocks crossings balance plots clean

all: results

# run every bench at the typical corner and print the table
results:
	@for bench in $(TT_BENCHES); do \
		echo "== $$bench (tt)"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# whole sign-off run, every configuration in signoff/
signoff:
	@set -e; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done

# shortest benches at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_rc_low ff_hot_low_supply ff_hot_rc_high slow_n_fast_p fast_n_slow_p
crossings:
	@for corner in $(CROSSINGS); do \
		for bench in tran trim op ac; do \
			echo "== $$bench ($$corner)"; \
			signoff sim benches/crossings/scoria_crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

# balance MIM on p at its nominal size and +-30%, outside CI
balance:
	bash benches/balance.sh

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py

# block characterisation decks, outside sign-off
blocks:
	$(PYTHON) benches/blocks/run_blocks.py

clean:
	rm -rf build spec
