# shuttra

We draw analog layout primitives in Python with klayout.db, and from them the
clocked comparator (a preamplifier ahead of a StrongARM latch) that is the unit
cell of the 3-bit flash and the 31-comparator search tree of a 1 GS/s subranging
quantizer. One description lands on IHP SG13G2 and on SKY130.

The first kit is SG13G2. Its diffpair and ptap_ring primitives are drawn, checked
and signed off. Everything else of the plan stands in signoff/pending with its
reason.

## Running

On a fresh clone:

```
make        # sets up .venv on first use, builds every view and runs signoff
make test   # the tests: pytest, then make check on every kit
```

| Command | Result |
|---|---|
| `make views KIT=sg13g2` | build/sg13g2/gds/CELL.gds and build/sg13g2/spice/CELL.spice for every primitive in kits/sg13g2.yaml |
| `make check KIT=sg13g2` | the ring and centroid checks on the built GDS |
| `make signoff KIT=sg13g2` | `signoff run signoff/comparator-sg13g2.toml` |
| `make study-headroom` | Vgs of one input pair side at ss_cold and tt (benches/studies/headroom.sp) |
| `make study-headroom-sweep` | tail voltage left against pair width, current and common mode at ss_cold (benches/studies/headroom_sweep.sp) |

## Tools

The project needs these tools on PATH and the kits under `$PDK_ROOT`.

- `signoff`, the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means every failing item is on signoff/pending.
- Magic, netgen, KLayout and ngspice, which signoff calls.
- Python 3.11 or newer with venv. `make` installs klayout, PyYAML, Jinja2, psutil and
  pytest from PyPI into .venv.

signoff runs LVS with Magic and netgen on both kits. The plan also names KLayout
LVS for SG13G2, but we write no second runner for a check that signoff makes, so
netgen stands for both kits.

## Layout of the project

| Folder | Contents |
|---|---|
| kits | one YAML file per kit with its path, specification, limits and primitive sizes |
| shuttra/kit | loading and refusing bad kit files, layers, rules and devices of each kit |
| shuttra/primitives | diffpair, ptap_ring, the common-centroid patterns |
| shuttra/views | GDS and SPICE writers (`python -m shuttra.views`) |
| shuttra/checks | ring and centroid checks (`python -m shuttra.checks`) |
| cells | Jinja2 schematics of the cells |
| benches/studies | short ngspice studies behind design decisions |
| signoff | signoff configurations, the locked limits and the pending list |
| tests | pytest, tests/cases (our inputs), tests/faults (planted faults) |
| doc | design review table and design decisions |

The locked limits in signoff/*.limits.toml are copies of the lock, made with
`rsync -rl --exclude pending ../shared/lock/ .` and never edited. signoff compares
them with the lock on every run.

## SG13G2 primitives

Devices are sg13_lv_nmos from the kit's SG13_dev PCells. We draw the gate contacts,
straps, rings and pins ourselves. Rule values come from the kit deck's own rule
table, under the kit's rule names.

| Cell | Ports | Layout |
|---|---|---|
| diffpair | DA DB GA GB S B | ABBA rows of two-finger units, one dummy finger at each end, metal2 straps for DA, S and DB, inside a ptap ring on B |
| ptap_ring | VSS | closed p+ tap loop, contacted all round, strapped in metal1 |

Each cell's area is the `area_um2` figure of its signoff run, and `.ci/run` prints
the run's verdict and signoff/pending at its end.
