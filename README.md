# Figlio

Figlio sizes, draws and signs off two cells on SKY130 and IHP SG13G2. figlio_ldo is a capacitor-less low-dropout
regulator that a microcontroller switches on and off many times a second to power a sensor domain, and
figlio_vinpad is the VIN pad with its RC-triggered rail clamp. The tool is the Python package `figlio` under src/.

## 1. Status

The first two cells of figlio_ldo are built on SKY130. figlio_pass is the pass device M0, and figlio_inpair is the
PMOS input pair M1/M2 of the error amplifier in a common-centroid pattern. Both are drawn with klayout.db through
the project's own device primitives, and their hand sizing is described in doc/cells.md. The gm/ID tables of the
high-voltage devices of SKY130 and SG13G2 and of the 1.8 V core devices of SKY130, the hand model of figlio_ldo and
the letter's transient figure of merit are described in doc/hand_model.md. The regulation loop and the transient
enhancement loop of figlio_ldo on SKY130 exist as generated xschem schematics with dc, ac, enable and load_step
benches, judged on the schematic at nine corners (doc/figlio_ldo.md, sections 6 and 7). The fast OTAs of the
enhancement loop run from VOUT on the kit's 1.8 V core devices, and a VIN detector holds the cell off while VIN is
below 2.55 V, a threshold set by a divider of VIN against VREF (sections 7.7 and 7.17); a turn-on switch takes G
down at each turn-on until VOUT passes an NMOS threshold (section 7.8); MPD's firing current follows the load that
M0 carried (section 7.9). The schematic misses undershoot, overshoot and vout_peak_load_step. A start latch keeps
MGPD and MPU disarmed on every route of turn-on after EN has been low for at least 2 us (section 7.12). A mismatch
bench judges 40 fixed-seed samples at tt (section 7.13), `figlio fom --run` gives the design's figure of merit
(section 7.14), and two runs outside CI switch it on repeatedly and move its devices and passives apart (section
7.15); doc/release1.md gathers them. `figlio size` searches its design values over the hand model and finds no
sizing with the 20 % margin it asks (section 7.16). Its layout, figlio_vinpad and the SG13G2 cells are not built
yet. Every row, cell and fault that is still open is listed in signoff/pending, which CI prints.

## 2. Commands

The two main commands are given below.

| command | what it does |
|---|---|
| `make ldo KIT=sky130` | makes .venv with the packages below and the figlio package, builds the gm/ID tables, writes every netlist and layout, and runs signoff on every SKY130 configuration |
| `make test` | runs pytest on the project's own code |

The other commands are given below.

| command | what it does |
|---|---|
| `make gmid KIT=sky130` (or sg13g2) | builds the gm/ID tables of all nine corners into build/gmid/KIT/, one ngspice process per corner, and prints the time of each |
| `figlio gmid query --kit K --corner C --device nfet --w UM --l UM --vgs V --vds V --vsb V` | prints gm_id, id_w_ua_per_um, gm_gds, ft_hz, cgg_ff_per_um, cgd_ff_per_um and vth_v of one bias point of a finger w um wide; the devices are nfet and pfet (g5v0d10v5), nfet_01v8, pfet_01v8 and pfet_01v8_lvt |
| `figlio hand --kit K [--corner C] [--write \| --sizing FILE]` | evaluates the hand model of figlio_ldo for designs/KIT/hand.toml at all nine corners, with the trips and fast loop of the enhancement loop, and prints each figure's worst value with its corner, or every figure of corner C; --write writes designs/KIT/sizing.json, every device of figlio_ldo with the hand figures (SKY130 only); --sizing takes the given devices from a sizing file instead, and refuses one whose trip points lie below their need |
| `make test-primitives` | runs the geometry tests of the primitives alone, as the fault pair_laid_aabb of signoff/cells_sky130.toml does |
| `figlio fom --letter` | prints the letter's transient figure of merit beside its recomputation |
| `figlio fom --run build/signoff/ldo_sky130 --kit sky130` | prints the design's transient figure of merit at tt for each C_L from a signoff run's load_step and dc logs, beside the letter's |
| `PYTHONPATH=src .venv/bin/python scripts/gmid_benchmark.py --kit sky130` | compares one sweep process per corner with one per swept length, prints the ratio of their times and the time of one model load |
| `bash scripts/pulse_train.sh` | runs 20 load pulses back to back on figlio_ldo at 0 pF, ss_hot and ff_cold, and prints the first and last undershoot and overshoot and the ripple after them |
| `bash scripts/latch_routes.sh` | runs figlio_ldo's turn-on by an EN edge, a VIN ramp and a brown-out at ss_cold and ff_hot, and prints when the start latch clears and the gates of MGPD and MPU while it is set |
| `bash scripts/route_pulse.sh` | runs load_step's 0-10-0 mA pulse on figlio_ldo after an EN edge, a VIN ramp and a brown-out at ss_cold, tt and ff_hot, and prints the latch at the pulse, its undershoot and overshoot, and OTA A's output during its rise |
| `make size KIT=sky130` (`figlio size --kit sky130 [--budget N] [--seed S] [--values spec/values.csv] [--check-best]`) | optimises figlio_ldo's design values over the hand model, each binding row scaled by its hand-to-simulation ratio from signoff's spec/values.csv, and replaces the committed sizing only when signoff sim meets every binding row of its best candidate |
| `figlio mcplot --values build/signoff/ldo_sky130/spec/values.csv --out doc/release1_mismatch.svg` | draws the spread of the quiescent current and VOUT over the 40 mismatch samples of a signoff run as an SVG |
| `bash scripts/duty_cycle.sh` | switches figlio_ldo on five times in a row at off times of 0.5, 2, 20 and 200 us, each turn-on followed by load_step's pulse, at tt and ss_cold, VIN 2.7 V, 0 and 100 pF, and prints each turn-on's overshoot and the pulse's undershoot and overshoot |
| `bash scripts/crossing.sh` | the crossing run: signoff sim of every bench of figlio_ldo at ss devices with low passives and ff devices with high passives, at -40 and 125 C (scripts/ldo_sky130_crossing.toml) |
| `bash scripts/vdet_threshold.sh` | ramps VIN slowly up and down with EN high at the nine corners, and prints the VIN detector's threshold both ways |
| `bash scripts/vin_hold.sh` | lowers VIN slowly with the VIN detector cut out at the nine corners, and prints the VIN at which FB has fallen 5 mV |
| `bash scripts/loop_alone_pulse.sh` | runs the regulation loop of figlio_ldo alone through a 0-10-0 mA pulse at tt, 0 and 100 pF, and prints its undershoot and overshoot |
| `.venv/bin/python scripts/gmid_accuracy.py --kit K --corner C` | prints the largest lookup errors against direct ngspice runs at the test points of tests/test_gmid.py, from the tables of `make gmid` |

`make venv` also installs the package into .venv, so `.venv/bin/figlio` works. The builds still run the tool
as `PYTHONPATH=src .venv/bin/python -m figlio`, which is what the Makefile does.

`make views KIT=sky130` rebuilds every netlist (designs/sky130/) and every GDS (build/sky130/gds/) from the
committed sizing in designs/sky130/cells.json, and renders figlio_ldo from designs/sky130/sizing.json into
xschem/sky130/*.sch and *.sym and the benches into benches/sky130/. xschem writes designs/sky130/figlio_ldo.spice,
the netlist that signoff reads, from those schematics with the kit's xschemrc. It runs the tool from the tree it stands in, with PYTHONPATH=src and
relative paths, because signoff plants each fault in a copy of the project. `make cells KIT=sky130` redoes the hand
sizing and rewrites designs/sky130/cells.json. `.ci/run` installs what CI uses, runs the tests, rebuilds the views,
checks that the committed netlists equal the rebuilt ones, builds the gm/ID tables of both kits, runs signoff on every configuration in signoff/, prints
signoff/pending and prints the time of each stage.

## 3. Tools

The project needs the tools below on PATH, with the process kits under PDK_ROOT.

| tool | used for |
|---|---|
| signoff | the sign-off: DRC (Magic and KLayout), LVS (Magic and netgen), extraction, every specification row over corners and mismatch, the planted faults and the lock |
| ngspice, Magic, netgen, KLayout | run by signoff |
| xschem | writes the netlist of figlio_ldo from its generated schematics (`make views`) |
| Python 3.11 | the tool, with numpy, scipy, jinja2, klayout, matplotlib and pytest from PyPI |

Only a run of signoff whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, which is not a sign-off.

## 4. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| src/figlio/kits | device names, model lines of each corner, layers and design rules (kit facts live only here) |
| src/figlio/layout | klayout.db primitives (MOS row, guard ring, via stack) and the floorplans of the cells |
| src/figlio/gmid | gm/ID sweeps, the batch runner of ngspice and the lookup |
| src/figlio/design | hand equations of figlio_ldo and the hand sizing of the cells |
| templates | Jinja2 sources of generated decks |
| scripts | the benchmark of the gm/ID sweep and the accuracy report of the lookup |
| designs/KIT | the committed sizing, the starting point of the hand model and the netlists generated from them |
| benches/KIT | ngspice testbenches that signoff runs |
| xschem/KIT | generated xschem schematics and symbols of figlio_ldo and its cells |
| signoff | configurations, the locked specification copies, the project's own limits and the pending list |
| doc | the datasheets of the first cells and of the planned figlio_ldo, and the table of design review findings |
| tests | pytest; tests/cases/ holds inputs that the project writes |
