# Ardiq user targets
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
RUNS := $(CONFIGS:signoff/%.toml=run-%)

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := trim res1 ota
CORE := $(DRAWN:%=signoff/%.toml)

.PHONY: $(RUNS) typ corners ceilings cost residual drift crossings test unit signoff gds merged core pictures trim sndr datasheet clean

typ: merged
	signoff sim signoff/ardiq.toml mod --corner typ

corners: merged
	for corner in typ slow fast; do signoff sim signoff/ardiq.toml mod --corner $$corner || exit 1; done

ceilings:
	tclsh sweeps/ceilings.tcl

cost: merged
	signoff run sweeps/cost.toml

residual: merged
	signoff run sweeps/residual.toml

drift: merged
	signoff sim sweeps/drift.toml drift --corner typ

crossings: merged
	signoff run sweeps/crossings.toml

test: unit signoff

unit:
	tclsh tests/all.tcl

# Every configuration runs at once, each printed whole when it ends. The macro's conversions take
# most of the time, and in their last wave most cores are free for the drawn blocks.
signoff: merged
	$(MAKE) --no-print-directory -j $(words $(RUNS)) -O $(RUNS)

$(RUNS): run-%:
	signoff run signoff/$*.toml

# Drawn core in build/core, and its extraction with the parallel fingers merged in build/merged. Magic
# writes a device for each finger, which made a cycle of the whole macro 1.7 times dearer.
gds:
	$(KLAYOUT) -r layout/core.py

merged: gds
	signoff extract layout/extract.toml
	for cell in $(DRAWN); do tclsh tcl/fingers.tcl build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

core: merged
	for config in $(CORE); do signoff run $$config || exit 1; done

pictures: gds
	$(KLAYOUT) -r layout/picture.py

trim sndr datasheet:
	@echo "make $@: not built yet in this release"; exit 1

clean:
	rm -rf build
