PYTHON = .venv/bin/python
CONFIG = signoff/capsiro.toml
TYPICAL = tt_027C_1v80
RUN ?= build/signoff/capsiro
CORNERS = tt_027C_1v80 ss_m20C_1v70 ss_085C_1v70 ff_m20C_1v90
JOBS ?= 4
SPACE := $(subst ,, )
COMMA := ,

.PHONY: test venv tables sizing layout model typ corners crossings curves datasheet iip2-long iip2-agreement

# The environment is built on first use, so make typ and make test work on a fresh clone.
venv: $(PYTHON)

$(PYTHON):
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q numpy scipy scikit-rf pytest gdstk matplotlib
	.venv/bin/pip install -q -e .

tables: $(PYTHON)
	$(PYTHON) -m capsiro.tables

sizing: tables
	$(PYTHON) -m capsiro.sizing

layout: $(PYTHON)
	$(PYTHON) layout/mixer_core.py

# The block sweeps at typical give the card, the model is compiled beside it, and its two-tone
# output spectrum is recorded for the datasheet.
model: $(PYTHON) layout
	signoff sim $(CONFIG) blocks --corner $(TYPICAL) --out build/model/blocks
	cp build/model/blocks/spec/blocks/$(TYPICAL)/blocks.md runs/model/blocks.md
	$(PYTHON) -m capsiro.model --blocks runs/model/blocks.md --out build/model --spectrum runs/model/twotone.csv

# The low-gain S-parameter deck is written from the high-gain one; a test holds the two in step.
benches/sparam_low.sp: benches/sparam.sp capsiro/sparam.py
	$(PYTHON) -m capsiro.sparam --low-gain-deck

typ: $(PYTHON) layout
	signoff sim $(CONFIG) chain --corner $(TYPICAL) --samples 0 --out build/typ
	cat build/typ/spec/table.md

# The noise bench's listed miss ends every sim that runs it non-zero, so the corner and seed sims go
# on to the record, and their tables print each row.
corners: $(PYTHON) layout
	-signoff sim $(CONFIG) chain sparam noise --corner $(subst $(SPACE),$(COMMA),$(CORNERS)) -j $(JOBS) --out build/corners
	-signoff sim $(CONFIG) operating --corner $(subst $(SPACE),$(COMMA),$(CORNERS)) --samples 10 -j $(JOBS) --out build/seeds
	-signoff sim $(CONFIG) operating_lo_high --corner ss_085C_1v70 --samples 10 -j $(JOBS) --out build/seeds_lo_high
	# The record is written from whatever ran, failed seeds included, before a failed sim stops make.
	signoff sim $(CONFIG) mismatch --corner $(TYPICAL) --samples 10 -j $(JOBS) --out build/mismatch; mismatch=$$?; \
	signoff sim $(CONFIG) twotone --corner $(TYPICAL) --samples 10 -j $(JOBS) --out build/twotone; twotone=$$?; \
	signoff sim $(CONFIG) noise --corner $(TYPICAL) --samples 10 -j $(JOBS) --out build/noise_seeds; noise=$$?; \
	$(PYTHON) -m capsiro.mismatchrecord --mismatch build/mismatch/spec --twotone build/twotone/spec \
		--noise build/noise_seeds/spec --out runs/mismatch || exit 1; \
	test $$mismatch -eq 0 && test $$twotone -eq 0 && test $$noise -eq 0

crossings: $(PYTHON) layout
	for corner in ss_m20C_1v70_rclow ff_085C_1v70 ff_085C_1v70_rchigh ff_m20C_1v90_rchigh; do \
		for bench in chain sparam noise; do \
			signoff sim runs/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner || exit 1; \
		done; \
	done

test: $(PYTHON) layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in signoff/mixer_core.toml $(CONFIG); do \
		/usr/bin/time -f "$$config took %e s, %U s user and %S s system" signoff run $$config || status=1; \
		echo "== CPU time by bench, $$config"; \
		$(PYTHON) -m capsiro.cputime build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	exit $$status

curves: $(PYTHON) layout
	# The CSVs are recorded from whatever ran, failed points included, before a failed sim stops make.
	# The noise and sparam sims also judge their rows, so a listed miss ends them non-zero, and only
	# their CSVs are required here. They run beside the curves bench, which runs three decks at once.
	signoff sim $(CONFIG) noise_density --corner $(TYPICAL) --out build/curves/noise & noise=$$!; \
	signoff sim $(CONFIG) noise_low --corner $(TYPICAL) --out build/curves/noise_low & low=$$!; \
	signoff sim $(CONFIG) sparam --corner $(TYPICAL) --out build/curves/sparam & match=$$!; \
	CAPSIRO_SIMULATIONS=3 signoff sim $(CONFIG) curves --corner $(TYPICAL) --out build/curves/run; curves=$$?; \
	wait $$noise; wait $$low; wait $$match; \
	$(PYTHON) -m capsiro.curves record --curves build/curves/run --noise build/curves/noise \
		--noise-low build/curves/noise_low \
		--sparam build/curves/sparam --corner $(TYPICAL) --out runs/curves --note runs/curves.md || exit 1; \
	test $$curves -eq 0

# Every seed is recorded, a failed one too, before a failed sim stops make.
iip2-long: $(PYTHON) layout
	signoff sim $(CONFIG) model_iip2_long --corner $(TYPICAL) --samples 10 --out build/iip2-long; status=$$?; \
	$(PYTHON) -m capsiro.iip2record --spec build/iip2-long/spec --out runs/iip2_long \
		--run "signoff sim $(CONFIG) model_iip2_long --corner $(TYPICAL) --samples 10" || exit 1; \
	test $$status -eq 0

datasheet: $(PYTHON)
	$(PYTHON) -m capsiro.datasheet --run "$(RUN)" --config $(CONFIG)

# The model's IIP2 against the transistors' on the same die at each seed; signoff's table lists every seed.
iip2-agreement: $(PYTHON) layout
	signoff sim $(CONFIG) iip2_agreement --corner $(TYPICAL) --samples 10 -j $(JOBS) --out build/iip2-agreement; \
	status=$$?; cat build/iip2-agreement/spec/table.md; exit $$status
