MODEL_RUN ?= build/signoff/zarva_ladder
MODEL_BENCH_RUN ?= $(MODEL_RUN)
MODEL_RUN_NAME ?=

.PHONY: model-record

# The model against the mismatch samples of a `make signoff` run, outside CI;
# recorded in doc/model_record.rst. Name the run, for example
# make model-record MODEL_RUN_NAME="clean-clone CI run of 1234abc".
model-record: venv
	$(PYTHON) doc/model_record.py $(MODEL_RUN) --model-run $(MODEL_BENCH_RUN) --name "$(MODEL_RUN_NAME)" \
	    --out doc/model_record.rst
