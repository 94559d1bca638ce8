PYTHON ?= python3
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := numpy scipy pytest matplotlib

.PHONY: all response test packages

all: response

packages:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q $(PACKAGES)

# response of the filter at typical
response: packages
	signoff sim signoff/durabiquad.toml trim --corner tt --at vdd=1.0 --at temp=27 --out build/response
	@cat build/response/spec/trim/*/command.log

test: packages
	$(PYTHON) -m pytest -q tests
	@for configuration in $(CONFIGURATIONS); do \
		echo "signoff run $$configuration"; \
		signoff run $$configuration || exit 1; \
	done
