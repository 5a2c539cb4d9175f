# ----------------------------------------------------------------
# Makefile  set-up, tests and sign-off of the ormcap channel
# ----------------------------------------------------------------
VENV    := build/venv
CONFIG  := signoff/ormcap.toml
CELL    := signoff/cmult.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test layout channel logic signoff design crossings plots records pending lock clean

# ---- environment --------------------------------------------------
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- measurement tests --------------------------------------------
test: setup
	python3 -m pytest -q tests

# ---- drawn multiplier ----------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

# The generators write every device beside the top cell, so the folder
# is emptied first.
layout:
	rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	python3 layout/estimate.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cmult.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	@grep '^cmult:' $(LAYOUT_DIR)/magic.log
	@test -s $(LAYOUT_DIR)/cmult.gds
	python3 layout/estimate.py --channel

# ---- channel at typical -------------------------------------------
channel: setup layout
	signoff sim $(CONFIG) ch --corner tt
	signoff sim $(CONFIG) ch_tran --corner tt

# ---- trim register ------------------------------------------------
logic:
	signoff sim $(CONFIG) logic_tb
	signoff sim $(CONFIG) logic_flow

# ---- whole sign-off -----------------------------------------------
# Both configurations run whole, and either failing fails the target.
signoff: setup layout
	@status=0; \
	signoff run $(CELL) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# ---- benches without rows, every corner, one at a time ----------
DESIGN_BENCHES := drv_alone vcii_ports vcii_noise ota_noise ota_thd drv_noise samp_ron bias_check cmult_kick cmult_peak
CORNERS        := tt ss_cold ss_hot ff_cold ff_hot

# A run that fails is kept in the record and fails the target.
design: setup layout
	@mkdir -p build && : > build/design.txt
	@status=0; for bench in $(DESIGN_BENCHES); do for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner >> build/design.txt 2>&1 || status=1; \
	done; done; cat build/design.txt; exit $$status

# ---- crossings of the ranges, outside CI ------------------------
# Each block's shortest bench at the corners of benches/crossings.toml.
# The table lands in build/crossings.md, misses included.
crossings: setup layout
	@mkdir -p build
	python3 benches/crossings.py build/crossings.md 4

# ---- datasheet curves ------------------------------------------
# From the last `make signoff`; RUN names that run in every title.
RUN ?= local

plots: setup
	python3 doc/plots.py build/signoff/ormcap $(RUN)

# ---- long model records, outside CI ------------------------------
# The model bench runs once at typical, and the records reuse the model
# that it built in its run folder. The drawn multiplier must exist.
RECORDS := build/model_records

records: setup
	@test -s $(LAYOUT_DIR)/cmult.gds || { echo "records: $(LAYOUT_DIR)/cmult.gds is missing, run make layout"; exit 1; }
	rm -rf $(RECORDS)
	signoff sim $(CONFIG) model --corner tt --out $(RECORDS)
	python3 benches/model_records.py $(RECORDS)/spec/model/tt build/model_records.md

pending:
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
