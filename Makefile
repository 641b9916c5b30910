PYTHON = .venv/bin/python
CONFIG = signoff/capsiro.toml

.PHONY: test venv tables sizing

venv:
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q numpy scipy scikit-rf spicelib matplotlib pytest
	.venv/bin/pip install -q -e .

tables:
	$(PYTHON) -m capsiro.tables

sizing: tables
	$(PYTHON) -m capsiro.sizing

test:
	signoff run $(CONFIG)
