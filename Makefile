# -----------------------------------------------------------------------------
# Makefile  weir-echo build, benches and tests
# -----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/deskew.toml
CORNER  ?= typ

.PHONY: all install lock test unit logic signoff line steps mirror model loop clean

all: test

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt -e .

# main job: the loop bench at the typical corner on both channels, and the
# lock-transient plot of the 100 ps run, whose settling run runs whole
lock: install
	SIGNOFF_CORNER=typ $(PYTHON) benches/loop.py --chan-ps 100
	SIGNOFF_CORNER=typ $(PYTHON) benches/loop.py --chan-ps 300
	$(PYTHON) benches/plot_lock.py build/loop/typ_100/settle/lock.npz

# tests: unit tests, logic bench, then sign-off whole
test: install unit logic signoff

unit: install
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) tests/logic/run.py

signoff:
	signoff run $(CONFIG)

# single benches while designing
line steps mirror model loop:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
