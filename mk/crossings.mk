# records kept out of CI: the first two are written into doc/corners.md
RECORDS      := $(BUILD)/records
RECORD_JOBS  ?= 2

.PHONY: crossings offsets schematic-record step-record

crossings: all
	python3 tools/crossings.py --jobs $(RECORD_JOBS) --doc doc/corners.md

offsets: all
	signoff sim -j $(RECORD_JOBS) benches/offsets.toml offsets --corner tt --samples 8 \
	  --out $(RECORDS)/offsets
	python3 tools/offsets_report.py $(RECORDS)/offsets doc/corners.md

# the channel's main rows with the schematic core, for the datasheet
schematic-record: all
	signoff sim -j $(RECORD_JOBS) signoff/baize.toml decide trip sample_err droop pd ota_ac ref_start \
	  --schematic --samples 0 --out $(RECORDS)/schematic

# the decks' steps against the longer window and step they replaced, for doc/ci-time.md
step-record: all
	signoff sim -j $(RECORD_JOBS) benches/step_record.toml step_record --samples 0 \
	  --out $(RECORDS)/steps
