PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# Run from the tree, never from an installed copy, so a planted patch in a copy of the project is the code that runs.
OBWIRE := $(PY) -m obwire
CELLS ?= buf_8 nor3_1
JOBS ?= $(shell nproc)

.PHONY: all install run lib write wires reduce check check-ccs check-extraction check-energy check-pi test pytest signoff pending clean

all: run

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

install: $(VENV)/.installed

run: install
	$(OBWIRE) --jobs $(JOBS) run

lib: install
	$(OBWIRE) --jobs $(JOBS) lib --cells $(CELLS)

write: install
	$(OBWIRE) write --cells $(CELLS)

wires: install
	$(OBWIRE) --jobs $(JOBS) wires

reduce: wires
	$(OBWIRE) reduce

check: install
	$(OBWIRE) --jobs $(JOBS) check all

check-ccs: install
	$(OBWIRE) check ccs

check-extraction: wires
	$(OBWIRE) check extraction

check-energy: wires
	$(OBWIRE) --jobs $(JOBS) check energy

check-pi: wires
	$(OBWIRE) --jobs $(JOBS) check pi

pytest: install
	$(PY) -m pytest -q

signoff:
	signoff run signoff/obwire.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

test: pytest run check signoff pending

clean:
	rm -rf build
