# ----------------------------------------------------------------
# Makefile  set-up, tests and sign-off of the ormcap channel
# ----------------------------------------------------------------
VENV    := build/venv
CONFIG  := signoff/ormcap.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test channel signoff pending lock clean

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

pending:
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
