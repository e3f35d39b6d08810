# ----------------------------------------------------------------------------
# Makefile : benches, plots and sign-off of naiad-step
# ----------------------------------------------------------------------------
CONFIG  := signoff/naiad_step.toml
CORNER  ?= tt
PYTHON  ?= python3
BLOCKS  := pfd pump lpf vi ring div bias outbuf
SIMDIR  := build/signoff/naiad_step.sim

.PHONY: test unit signoff run loop plots blocks vco standins lock-copy

# ----------------------------------------------------------------------------
# CI entry
# ----------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest

signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
run: loop plots

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# blocks swapped back to behavioural stand-ins, e.g. make standins SWAP=cp,pfd
standins:
	NAIAD_STANDIN=$(SWAP) signoff sim $(CONFIG) loop --corner $(CORNER)

plots:
	$(PYTHON) -m model.plots $(SIMDIR).loop/spec/loop/$(CORNER) doc/plots/lock_transient_$(CORNER).png

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
blocks:
	@for bench in $(BLOCKS); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

vco:
	signoff sim $(CONFIG) vco --corner $(CORNER)

# ----------------------------------------------------------------------------
# Locked limits
# ----------------------------------------------------------------------------
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .
