# the model against Cox at tt, written into doc/model.md and doc/trip_vs_cox.png (outside CI)
MODEL_RUNS := $(BUILD)/records/model_sweep
MODEL_JOBS ?= 4

.PHONY: model-sweep

model-sweep: all
	MODEL_JOBS=$(MODEL_JOBS) signoff sim benches/model_sweep.toml model_sweep --corner tt \
	  --out $(MODEL_RUNS)
	python3 tools/model_report.py $(MODEL_RUNS) doc/model.md doc/trip_vs_cox.png
