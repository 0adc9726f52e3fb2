KIT ?= sg13g2
KITS := sg13g2 sky130
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export OMP_NUM_THREADS := 1

.PHONY: all help venv views extract check signoff summary test figures clean

# Targets that read a kit stop before anything runs, .venv included, when PDK_ROOT is not set
KIT_TARGETS := all views extract check signoff figures test study-%
ifeq ($(PDK_ROOT),)
ifneq ($(filter $(KIT_TARGETS),$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set. Set it to the folder that holds ihp-sg13g2 and sky130A)
endif
endif

# Every kit runs even when one fails, and a kit whose run did not start shows no old report.
# The removal has a line of its own, which make -n prints without running.
all: venv  ## set up .venv, build every view, run signoff on every kit and print the summary
	rm -rf $(KITS:%=build/signoff/comparator-%)
	status=0; \
	for kit in $(KITS); do $(MAKE) signoff KIT=$$kit || status=1; done; \
	$(MAKE) -s summary || status=1; \
	exit $$status

# Each target with a ## comment is one line of make help
help:  ## this list
	@echo "make TARGET [KIT=NAME] with NAME one of $(KITS), $(KIT) by default"
	@awk -F ':.*## ' '/^[a-z%-]+:.*## / { sub("%", "NAME", $$1); printf "  %-12s %s\n", $$1, $$2 }' $(firstword $(MAKEFILE_LIST))

venv: $(VENV)/installed  ## the packages of pyproject.toml in .venv

# Only the dependencies go into .venv. shuttra itself runs from this folder, so a
# patched copy of the project runs its own code.
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

# A change of size renames its cell, and the new names go into the signoff configuration,
# to be committed with the kit file
views: venv  ## GDS, SPICE and LEF of every cell, the comparator schematic and the benches, in build/KIT
	$(PY) -m shuttra.views --kit $(KIT)
	$(PY) -m shuttra.views.names --kit $(KIT)

# signoff extract writes build/extracted/CELL.spice whatever the kit, so each kit's netlists
# move to build/KIT/extracted. A failed extraction leaves none there, and the topology check
# then fails on the missing netlists.
extract: views  ## the netlists signoff extract writes from the layouts, in build/KIT/extracted
	rm -rf build/extracted build/$(KIT)/extracted
	-signoff extract signoff/comparator-$(KIT).toml
	if [ -d build/extracted ]; then mv build/extracted build/$(KIT)/extracted; fi

# The topology check compares this kit with every other, so every kit is built and extracted
check: venv  ## build and extract every kit, then the ring, centroid and topology checks
	for kit in $(KITS); do $(MAKE) extract KIT=$$kit || exit 1; done
	$(PY) -m shuttra.checks --kit $(KIT)

# The specification and the faults print nothing for many minutes, so a line each minute
# says how far the run has gone
signoff: views  ## signoff run on the kit's configuration, with a progress line each minute
	$(PY) -m shuttra.console progress --kit $(KIT) & watcher=$$!; \
	signoff run signoff/comparator-$(KIT).toml; status=$$?; \
	kill $$watcher; exit $$status

summary: venv  ## each kit's verdict and specification table from its last signoff run
	$(PY) -m shuttra.console summary $(KITS)

figures: venv  ## hand and simulated figures of the comparator sizing note, at every corner
	$(PY) -m shuttra.bench.figures --kit $(KIT)

test: venv  ## pytest, then make check on every kit
	$(PY) -m pytest -q
	for kit in $(KITS); do $(MAKE) check KIT=$$kit || exit 1; done

clean:  ## remove build/, keeping .venv
	rm -rf build

# STUDIES
# A dash in NAME stands for an underscore in the deck's name, so make study-headroom-sweep
# runs benches/studies/headroom_sweep.sp
STUDY = $(subst -,_,$*)
STUDY_RUN = build/studies/$(STUDY)

# ngspice may end a batch run with status 0 after an error, so its output is searched for one too
study-%:  ## run benches/studies/NAME.sp with ngspice and print its figures
	@test -f benches/studies/$(STUDY).sp || { echo "no study deck benches/studies/$(STUDY).sp" >&2; exit 1; }
	mkdir -p $(STUDY_RUN)
	cp "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $(STUDY_RUN)/
	@cd $(STUDY_RUN) && PDK=ihp-sg13g2 ngspice -b ../../../benches/studies/$(STUDY).sp > run.out 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || grep -q Error run.out; then \
		echo "ngspice failed on benches/studies/$(STUDY).sp (status $$status), from $(STUDY_RUN)/run.out:" >&2; \
		grep Error run.out >&2 || tail -n 20 run.out >&2; \
		exit 1; \
	fi
	@grep -E '^[a-z0-9_]+ = [^ ]' $(STUDY_RUN)/run.out || { echo "no figures in $(STUDY_RUN)/run.out" >&2; exit 1; }
