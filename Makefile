# WHIPS library build
PYTHON ?= python3
WHIPS = $(PYTHON) -m whips.cli
CELLS = whips__zswn_4 whips__zswp_4

.PHONY: all template-check synth views check test signoff clean

all: template-check synth

# the committed template must be what the kit gives today
template-check:
	@mkdir -p build
	$(WHIPS) template --output build/template.toml
	cmp build/template.toml tech/template.toml

synth: $(CELLS:%=build/gds/%.gds)

define synth_rule
build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).cdl cells/$(1)/$(1).toml tech/template.toml $(wildcard whips/*.py)
	$$(WHIPS) synth $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call synth_rule,$(cell))))

# refresh the committed views from build/ after a change that moves them
views: synth
	cp $(CELLS:%=build/lef/%.lef) lef/

signoff: all
	signoff run signoff/whips.toml

test:
	$(PYTHON) -m pytest -q tests

check: all
	signoff run signoff/whips.toml
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
