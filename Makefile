# ----------------------------------------------------------------
# Makefile  set-up, tests and sign-off of the ormcap channel
# ----------------------------------------------------------------
VENV    := build/venv
CONFIG  := signoff/ormcap.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test channel signoff design pending lock clean

# ---- environment --------------------------------------------------
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- measurement tests --------------------------------------------
test: setup
	python3 -m pytest -q tests

# ---- channel at typical -------------------------------------------
channel: setup
	signoff sim $(CONFIG) ch --corner tt
	signoff sim $(CONFIG) ch_tran --corner tt

# ---- whole sign-off -----------------------------------------------
signoff: setup
	signoff run $(CONFIG)

# ---- benches without rows, every corner, one at a time ----------
DESIGN_BENCHES := vcii_noise ota_noise ota_thd drv_noise samp_ron bias_check cmult_kick
CORNERS        := tt ss_cold ss_hot ff_cold ff_hot

design: setup
	@mkdir -p build
	@for bench in $(DESIGN_BENCHES); do for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner | head -1; \
	done; done | tee build/design.txt

pending:
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
