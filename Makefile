KIT ?= sg13g2
KITS := sg13g2 sky130
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export OMP_NUM_THREADS := 1

.PHONY: all venv views extract check signoff test figures

all: venv
	for kit in $(KITS); do $(MAKE) signoff KIT=$$kit || exit 1; done

venv: $(VENV)/installed

# Only the dependencies go into .venv. shuttra itself runs from this folder, so a
# patched copy of the project runs its own code.
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

views: venv
	$(PY) -m shuttra.views --kit $(KIT)

# signoff extract writes build/extracted/CELL.spice whatever the kit, so each kit's netlists
# move to build/KIT/extracted. A failed extraction leaves none there, and the topology check
# then fails on the missing netlists.
extract: views
	rm -rf build/extracted build/$(KIT)/extracted
	-signoff extract signoff/comparator-$(KIT).toml
	if [ -d build/extracted ]; then mv build/extracted build/$(KIT)/extracted; fi

# The topology check compares this kit with every other, so every kit is built and extracted
check: venv
	for kit in $(KITS); do $(MAKE) extract KIT=$$kit || exit 1; done
	$(PY) -m shuttra.checks --kit $(KIT)

signoff: views
	signoff run signoff/comparator-$(KIT).toml

# Hand and simulated figures of the comparator sizing note, at every corner
figures: venv
	$(PY) -m shuttra.bench.figures --kit $(KIT)

test: venv
	$(PY) -m pytest -q
	for kit in $(KITS); do $(MAKE) check KIT=$$kit || exit 1; done

# STUDIES
# make study-headroom runs benches/studies/headroom.sp, make study-headroom-sweep headroom_sweep.sp
study-%:
	mkdir -p build/studies/$(subst -,_,$*)
	cp "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/studies/$(subst -,_,$*)/
	cd build/studies/$(subst -,_,$*) && PDK=ihp-sg13g2 ngspice -b ../../../benches/studies/$(subst -,_,$*).sp > run.out 2>&1
	grep -E '^[a-z0-9_]+ = [^ ]' build/studies/$(subst -,_,$*)/run.out
