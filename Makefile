# punkel: benches, own tests and sign-off

CORNER ?= tt
RANGE ?= H
CONFIG := signoff/punkel.toml
JOBS ?= $(shell nproc)

# each bench holds both ranges where both apply; ripple, pull and noise are range H only
BENCHES_H := negr osc ibias ripple pull start stab noise loop
BENCHES_L := negr osc ibias start stab loop
CORNERS_tt := tt
CORNERS_ss := ss_cold,ss_hot
CORNERS_ff := ff_cold,ff_hot
CORNERS_ss_cold := ss_cold
CORNERS_ss_hot := ss_hot
CORNERS_ff_cold := ff_cold
CORNERS_ff_hot := ff_hot

.PHONY: sim test layout lvs pex model ripple-phase

sim:
	@test -n "$(CORNERS_$(CORNER))" || { echo "make sim: unknown corner '$(CORNER)' (tt, ss, ff, ss_cold, ss_hot, ff_cold, ff_hot)" >&2; exit 2; }
	@test -n "$(BENCHES_$(RANGE))" || { echo "make sim: unknown range '$(RANGE)' (H or L)" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCHES_$(RANGE)) --corner $(CORNERS_$(CORNER)) --samples 0 -j $(JOBS) --out build/sim/$(CORNER)_$(RANGE)

test:
	@bash tests/run.sh

# outside CI: the ripple bench at four ripple phases a crystal, one corner (CORNER=ss_cold)
ripple-phase:
	@bash benches/phase_sweep.sh $(CORNER)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# punkel_gm drawn, and extracted with parallel fingers merged for the benches
layout:
	$(MAGIC) layout/punkel_gm.tcl
	rm -f build/layout/punkel_gm_flat.spice build/layout/punkel_gm_merged.spice
	$${PYTHON_EXE:-python3} layout/flatten.py build/layout/punkel_gm.gds build/layout/punkel_gm_flat.gds
	cd build/layout && $(MAGIC) $(CURDIR)/layout/extract.tcl > extract.log
	$${PYTHON_EXE:-python3} layout/merged.py build/layout/punkel_gm_flat.spice build/layout/punkel_gm_merged.spice

# the kit's DRC, the match, our own layout rules
lvs: layout
	signoff run signoff/punkel_core.toml --only drc,lvs
	$${PYTHON_EXE:-python3} layout/rules.py build/layout/punkel_gm.gds

# negr and osc on the extracted core at one corner
pex: layout
	@test -n "$(CORNERS_$(CORNER))" || { echo "make pex: unknown corner '$(CORNER)' (tt, ss, ff, ss_cold, ss_hot, ff_cold, ff_hot)" >&2; exit 2; }
	signoff sim $(CONFIG) negr osc --corner $(CORNERS_$(CORNER)) --samples 0 -j 2 --out build/layout/pex/$(CORNER)

# the model's own tests on synthetic parameters, then its bench at tt on the extracted core: block
# runs, parameter file, testbench and the four bench crystals (build/model/spec/model/tt holds the
# envelopes)
model: layout
	@out=$$(tclsh tests/model.test 2>&1); echo "$$out"; \
	    echo "$$out" | grep -Eq "Total[[:space:]]+[0-9]+[[:space:]]+Passed[[:space:]]+[0-9]+[[:space:]]+Skipped[[:space:]]+0[[:space:]]+Failed[[:space:]]+0"
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model
