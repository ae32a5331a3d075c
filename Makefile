# scoria-buffer

CONFIG := signoff/scoria_buffer.toml
PYTHON ?= python3
TT_BENCHES := tran trim compare ac noise power op

.PHONY: all results test pytest signoff blocks clean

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

# block characterisation decks, outside sign-off
blocks:
	bash benches/blocks/run_blocks.sh

clean:
	rm -rf build spec
