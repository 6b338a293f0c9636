.DEFAULT_GOAL := all
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

include xschem/Makefile.netlist
include rtl/Makefile.cosim

.PHONY: all system trim drift decision test pytest signoff
all: build/python.stamp netlists cosim

build/python.stamp: requirements.txt
	python3 -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

system: all
	signoff sim signoff/gumflash.toml system --corner $(CORNER)

trim: all
	signoff sim signoff/gumflash.toml trim --corner $(CORNER)

drift: all
	signoff sim signoff/gumflash.toml drift --corner tt

# clocked decision against dc threshold, outside signoff
decision: netlists
	python3 -m gumflash.decision --corner $(CORNER)

pytest: all
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending
