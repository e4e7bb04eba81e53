# Ardiq user targets
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: typ corners drift test unit signoff core trim sndr datasheet clean

typ:
	signoff sim signoff/ardiq.toml mod --corner typ

corners:
	for corner in typ slow fast; do signoff sim signoff/ardiq.toml mod --corner $$corner || exit 1; done

drift:
	signoff sim sweeps/drift.toml drift --corner typ

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

core trim sndr datasheet:
	@echo "make $@: not built yet in this release"; exit 1

clean:
	rm -rf build
