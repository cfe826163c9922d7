# records written into doc/corners.md, kept out of CI
RECORDS      := $(BUILD)/records
RECORD_JOBS  ?= 2

.PHONY: crossings offsets

crossings: all
	python3 tools/crossings.py --jobs $(RECORD_JOBS) --doc doc/corners.md

offsets: all
	signoff sim -j $(RECORD_JOBS) benches/offsets.toml offsets --corner tt --samples 8 \
	  --out $(RECORDS)/offsets
	python3 tools/offsets_report.py $(RECORDS)/offsets doc/corners.md
