PYTHON = .venv/bin/python
CONFIG = signoff/capsiro.toml
TYPICAL = tt_027C_1v80
CORNERS = tt_027C_1v80 ss_m20C_1v70 ss_085C_1v70 ff_m20C_1v90

.PHONY: test venv tables sizing typ corners crossings

# The environment is built on first use, so make typ and make test work on a fresh clone.
venv: $(PYTHON)

$(PYTHON):
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q numpy scipy scikit-rf pytest
	.venv/bin/pip install -q -e .

tables: $(PYTHON)
	$(PYTHON) -m capsiro.tables

sizing: tables
	$(PYTHON) -m capsiro.sizing

typ: $(PYTHON)
	signoff sim $(CONFIG) chain --corner $(TYPICAL) --samples 0 --out build/typ
	cat build/typ/spec/table.md

corners: $(PYTHON)
	for corner in $(CORNERS); do \
		for bench in chain sparam noise; do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done
	signoff sim $(CONFIG) chain --corner $(TYPICAL) --samples 10

crossings: $(PYTHON)
	for corner in ss_m20C_1v70_rclow ff_085C_1v70 ff_085C_1v70_rchigh ff_m20C_1v90_rchigh; do \
		for bench in chain sparam noise; do \
			signoff sim runs/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner || exit 1; \
		done; \
	done

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
