.DEFAULT_GOAL := all
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

include xschem/Makefile.netlist
include rtl/Makefile.cosim
include layout/Makefile.layout

.PHONY: all system trim drift decision crossings crossing-ff-1v71 crossing-ss-1v89 crossing-tt-cold crossing-tt-hot \
  crossings-extracted crossing-extracted-ff-1v71 crossing-extracted-ss-1v89 crossing-extracted-tt-cold \
  crossing-extracted-tt-hot trim-samples test pytest signoff
all: build/python.stamp netlists cosim layout

build/python.stamp: requirements.txt
	python3 -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

system: all
	signoff sim signoff/gumflash.toml system --corner $(CORNER)

trim: all
	signoff sim signoff/gumflash.toml trim --corner $(CORNER)

drift: all
	signoff sim signoff/gumflash.toml drift --corner tt

# the trim bench where the specification's ranges cross the locked corners,
# outside CI: make -j4 crossings
crossings: crossing-ff-1v71 crossing-ss-1v89 crossing-tt-cold crossing-tt-hot
crossing-ff-1v71: all
	signoff sim signoff/gumflash.toml trim --corner ff --at vdd=1.71 --out build/crossings/ff_1v71
crossing-ss-1v89: all
	signoff sim signoff/gumflash.toml trim --corner ss --at vdd=1.89 --out build/crossings/ss_1v89
crossing-tt-cold: all
	signoff sim signoff/gumflash.toml trim --corner tt --at temp=-40 --out build/crossings/tt_cold
crossing-tt-hot: all
	signoff sim signoff/gumflash.toml trim --corner tt --at temp=85 --out build/crossings/tt_hot

# the same crossings on the drawn array's extraction, every trim code, both samples
crossings-extracted: crossing-extracted-ff-1v71 crossing-extracted-ss-1v89 crossing-extracted-tt-cold crossing-extracted-tt-hot
crossing-extracted-ff-1v71: all
	signoff sim signoff/cmp_array.toml array -D codes=all --corner ff --at vdd=1.71 --out build/crossings_extracted/ff_1v71
crossing-extracted-ss-1v89: all
	signoff sim signoff/cmp_array.toml array -D codes=all --corner ss --at vdd=1.89 --out build/crossings_extracted/ss_1v89
crossing-extracted-tt-cold: all
	signoff sim signoff/cmp_array.toml array -D codes=all --corner tt --at temp=-40 --out build/crossings_extracted/tt_cold
crossing-extracted-tt-hot: all
	signoff sim signoff/cmp_array.toml array -D codes=all --corner tt --at temp=85 --out build/crossings_extracted/tt_hot

# trim bench over ten mismatch samples at ss, outside signoff and CI
trim-samples: all
	python3 -m gumflash.trim_samples --corner ss --samples 10

# clocked decision against dc threshold, outside signoff
decision: netlists
	python3 -m gumflash.decision --corner $(CORNER)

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
