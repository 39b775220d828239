# woomix builds, tests and sign-off

PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl synth test signoff check system characterize pending clean

all: rtl synth

rtl:
	$(MAKE) -C rtl cosim

synth:
	$(MAKE) -C rtl synth

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/woomix.toml

pending:
	@echo "signoff/pending (not met or not built yet):"
	@cat signoff/pending

# the README's test command: build, tests, sign-off, then the open list
check: all test signoff pending

# the main job: the whole circuit at one corner
system: rtl
	signoff sim signoff/woomix.toml system --corner $(CORNER) --samples 0

characterize:
	$(PYTHON) -m woomix.characterize $(CORNER)

clean:
	rm -rf build
