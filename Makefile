.DEFAULT_GOAL := all
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

include xschem/Makefile.netlist
include rtl/Makefile.cosim

.PHONY: all system trim drift test pytest signoff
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

pytest: all
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  mkdir -p build/signoff; \
	  /usr/bin/time -f "%U %S" -o build/signoff/$$(basename $$config .toml).cpu signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending
