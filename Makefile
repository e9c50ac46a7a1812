# lira-channel

CONFIG := signoff/channel.toml
PYTHON ?= python3

.PHONY: all test signoff channel sim plots clean

all: test signoff

# unit tests of the project's own measurements and model
test:
	$(PYTHON) -m pytest -v tests

# every configuration, whole
signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# the whole channel at the typical corner
channel:
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner while designing: make sim BENCH=ac CORNER=ss_cold
BENCH ?= ac
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# datasheet plots, from a fresh ac run at tt
plots:
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) doc/plots.py
