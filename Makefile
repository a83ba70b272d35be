PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# Run from the tree, never from an installed copy, so a planted patch in a copy of the project is the code that runs.
OBWIRE := $(PY) -m obwire
CELLS ?= buf_8 nor3_1 inv_1 a21oi_2 mux2_1
JOBS ?= $(shell nproc)
KIT ?= sky130A
CORNER ?= tt
# --kit and --jobs belong to obwire itself, so they come before the subcommand.
OBWIRE_JOBS := $(OBWIRE) --kit $(KIT) --jobs $(JOBS)

.PHONY: all install run lib write wires reduce check check-ccs check-receivers check-extraction check-energy check-pi check-unseen check-sta test pytest signoff pending release clean

all: run

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

install: $(VENV)/.installed

run: install
	$(OBWIRE_JOBS) run

lib: install
	$(OBWIRE_JOBS) lib --corner $(CORNER) --cells $(CELLS)

write: install
	$(OBWIRE_JOBS) write --corner $(CORNER) --cells $(CELLS)

wires: install
	$(OBWIRE_JOBS) wires

reduce: wires
	$(OBWIRE_JOBS) reduce

check: install
	$(OBWIRE_JOBS) check all

check-ccs: install
	$(OBWIRE_JOBS) check ccs

check-receivers: install
	$(OBWIRE_JOBS) check receivers

check-extraction: wires
	$(OBWIRE_JOBS) check extraction

check-energy: wires
	$(OBWIRE_JOBS) check energy

check-pi: wires
	$(OBWIRE_JOBS) check pi

check-unseen: install
	$(OBWIRE_JOBS) check unseen

check-sta: install
	$(OBWIRE_JOBS) check sta

pytest: install
	$(PY) -m pytest -q

signoff:
	signoff run signoff/obwire.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

test: pytest run check signoff pending

# RELEASE
# Every step runs and leaves its exit code under build/release/status, so the report names each step that failed.
RELEASE_STATUS := build/release/status

release: install
	$(PY) -m obwire.release lib --jobs $(JOBS) --kit $(KIT) --command "make release JOBS=$(JOBS) KIT=$(KIT)"; \
		echo $$? > $(RELEASE_STATUS)/lib
	$(OBWIRE_JOBS) wires; echo $$? > $(RELEASE_STATUS)/wires
	$(OBWIRE_JOBS) reduce; echo $$? > $(RELEASE_STATUS)/reduce
	$(OBWIRE_JOBS) check all; echo $$? > $(RELEASE_STATUS)/check
	signoff run signoff/release.toml $$($(PY) -m obwire.release flags); echo $$? > $(RELEASE_STATUS)/signoff
	$(PY) -m obwire.release report

# obwire clean holds build/.lock, so it is refused while a run uses the folder.
clean:
	if [ -x $(PY) ]; then $(OBWIRE) clean; else rm -rf build; fi
