# framebias build: leaf netlists from xschem, then the checks
PDK_ROOT ?= $(error PDK_ROOT is not set)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := fb_ota fb_array fb_rset fb_bias fb_pd
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test signoff clean

all: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the subcircuit line is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

setup:
	python3 -m pip install -q --disable-pip-version-check pytest numpy

test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
