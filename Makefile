# Ardiq user targets
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
RUNS := $(CONFIGS:signoff/%.toml=run-%)

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE := signoff/trim.toml signoff/res1.toml signoff/ota.toml

.PHONY: $(RUNS) typ corners ceilings cost residual drift crossings test unit signoff gds core pictures trim sndr datasheet clean

typ:
	signoff sim signoff/ardiq.toml mod --corner typ

corners:
	for corner in typ slow fast; do signoff sim signoff/ardiq.toml mod --corner $$corner || exit 1; done

ceilings:
	tclsh sweeps/ceilings.tcl

cost:
	signoff run sweeps/cost.toml

residual:
	signoff run sweeps/residual.toml

drift:
	signoff sim sweeps/drift.toml drift --corner typ

crossings:
	signoff run sweeps/crossings.toml

test: unit signoff

unit:
	tclsh tests/all.tcl

# Every configuration runs at once, each printed whole when it ends. The macro's conversions take
# most of the time, and in their last wave most cores are free for the drawn blocks.
signoff: gds
	$(MAKE) --no-print-directory -j $(words $(RUNS)) -O $(RUNS)

$(RUNS): run-%:
	signoff run signoff/$*.toml

# drawn core, written to build/core
gds:
	$(KLAYOUT) -r layout/core.py

core: gds
	for config in $(CORE); do signoff run $$config || exit 1; done

pictures: gds
	$(KLAYOUT) -r layout/picture.py

trim sndr datasheet:
	@echo "make $@: not built yet in this release"; exit 1

clean:
	rm -rf build
