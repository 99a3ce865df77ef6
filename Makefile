# Suhold: standard cells for IHP SG13G2.
PYTHON ?= python3
KLAYOUT ?= klayout
export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: cells lef check char block test setup clean

# Every Ruby layout macro into build/suhold.gds, each cell also alone, and the LEF views.
cells:
	$(KLAYOUT) -b -r macros/su_cell.rb -rd cell=all -rd out=build/suhold.gds
	$(PYTHON) -m suhold lef

check: cells
	$(PYTHON) -m suhold check all

char:
	$(PYTHON) -m suhold char --corner typ
	$(PYTHON) -m suhold char --corner slow
	$(PYTHON) -m suhold char --corner fast

block: cells
	$(PYTHON) -m suhold block

setup:
	$(PYTHON) -m pip install -q -r requirements-test.txt

# one test file per worker, as many workers as the cores this process may use (nproc counts them)
test: setup
	$(PYTHON) -m pytest -q -n $(shell nproc) --dist loadfile tests

clean:
	rm -rf build
