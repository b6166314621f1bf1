# rudbias: make targets. The sign-off is the `signoff` command (installed on the machine, not part of
# this project); these targets only call it, ngspice and pytest.

CONFIG    := signoff/rudbias.toml
BENCHES   := ripple linereg psrr compliance pair atest startup iq noise
CORES     ?= $(shell nproc)
PYTHON    ?= python3
SPICEINIT := build/blocks/.spiceinit

.PHONY: typical test unit signoff pending blocks block startup-ramps clean

# The main job: the whole circuit in transistors at the typical corner, every bench, and its table.
typical:
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(CORES) --out build/typical
	@cat build/typical/spec/table.md

# The tests: the project's own unit tests, then the sign-off run, whole, and the pending list.
test: unit
	@rc=0; signoff run $(CONFIG) || rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# Block benches with plain ngspice at tt (benches/blocks/*.sp), each in its own folder under build/.
$(SPICEINIT):
	mkdir -p $(dir $@)
	sed "s#\$$PDK_ROOT/\$$PDK#$(PDK_ROOT)/ihp-sg13g2#g" $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit > $@

block: $(SPICEINIT)
	@test -n "$(B)" || (echo "usage: make block B=core|startup|mirrors|mirrors_stb|filter|mux" && false)
	mkdir -p build/blocks/$(B) && cp $(SPICEINIT) build/blocks/$(B)/
	cd build/blocks/$(B) && ngspice -b ../../../benches/blocks/$(B).sp

blocks:
	for b in $(basename $(notdir $(wildcard benches/blocks/*.sp))); do $(MAKE) --no-print-directory block B=$$b || exit 1; done

# Start-up on the review's longer and shorter ramps, outside CI (10 us, 1 ms, 10 ms) at every corner.
startup-ramps:
	for c in tt ss_cold ff_hot; do signoff sim $(CONFIG) startup --corner $$c --at ramp=1e-5,1e-3,1e-2 --out build/ramps_$$c || exit 1; cat build/ramps_$$c/spec/table.md; done

clean:
	rm -rf build
