# gm/ID tables and hand model of figlio_ldo

The sizing of figlio_ldo rests on gm/ID tables of the high-voltage devices of both kits, built by the tool from
its own ngspice sweeps, and on hand equations written as code in figlio.design. Nothing here is judged by
signoff. The tables and their figures below were made at commit a41de54, and section 6 compares them with the
tables of commit 1817805.

## 1. Devices and corners

The swept devices are listed below. The corners are the nine of the locked specification of each kit, read from
signoff/ldo_KIT.limits.toml.

| kit | nfet | pfet | shortest L (nfet, pfet) | model |
|---|---|---|---|---|
| SKY130 | sky130_fd_pr__nfet_g5v0d10v5 | sky130_fd_pr__pfet_g5v0d10v5 | 0.5 um, 0.5 um | BSIM4, binned in L and W |
| SG13G2 | sg13_hv_nmos | sg13_hv_pmos | 0.45 um, 0.4 um | PSP 103.6 through OSDI |

## 2. Sweep

`figlio gmid --kit KIT --corner all` (`make gmid KIT=...`) writes one ngspice deck per corner from
templates/gmid_sweep.sp.j2 and runs it in its own folder under build/gmid/KIT/ with `set num_threads=1`, one
corner a worker. The models load once per corner. Every swept geometry of both devices is a separate
single-finger instance in the same circuit, behind its own drain and gate ammeters, so that nested DC sweeps
cover all of them at once. The body voltage is stepped by the control script. The grid is given in the
following table.

| axis | values |
|---|---|
| finger width | 5, 10 and 26.5 um, every finger width that the layout draws (FINGER_WIDTHS_UM in figlio.gmid.sweep) |
| L | every model bin from the shortest L to 8 um, at least four lengths a bin, at most 0.25/um apart in 1/L and at most 1.6 apart in ratio |
| VGS | 0 to 3.6 V in steps of 50 mV |
| VDS | 0.05 to 0.5 V in steps of 50 mV, then 0.6 to 3.6 V in steps of 0.1 V |
| VSB | 0, 0.25, 0.5, 1.0, 1.5 and 2.0 V |

The bins of SKY130 are read from the model cards of the kit at each finger width. They end at 0.6, 0.8, 1, 2, 4
and 8 um for both devices and all three widths. ngspice takes a length or width on a bin edge, and up to 1 nm past
it, into the bin below the edge. At ff and 125 C an nfet finger of 5 um simulates with the card that ends at
1 um up to L = 1.0009 um and with the next card from 1.0011 um, where its output conductance drops by 12 %.
Each bin is therefore swept from one grid step (5 nm) above its lower edge up to its upper edge, which it holds.
A finger of 5 um lies on a width edge of the nfet and takes the bin below it in the same way. PSP on SG13G2 is
not binned and has one bin over the whole range. The swept lengths of the 5 um pfet are given below as an
example.

| kit | lengths (um) |
|---|---|
| SKY130 | 0.5, 0.53, 0.565, 0.6; 0.605, 0.66, 0.725, 0.8; 0.805, 0.86, 0.925, 1.0; 1.005, 1.165, 1.37, 1.64, 2.0; 2.005, 2.47, 3.11, 4.0; 4.005, 4.975, 6.27, 8.0 |
| SG13G2 | 0.4, 0.435, 0.475, 0.525, 0.585, 0.655, 0.745, 0.855, 1.0, 1.185, 1.43, 1.775, 2.255, 2.95, 3.99, 5.565, 8.0 |

The operating-point cgg and cgd that BSIM4 and PSP report in ngspice leave out the overlap terms. For a 10/0.5 um
pfet_g5v0d10v5 at VSG 1.2 V and VSD 1.5 V the operating point gives cgg 7.7 fF and Cgd 0.05 fF, while the gate
current of an AC run gives 11.9 fF and 2.07 fF. The same deck therefore ends with AC runs at 1 MHz at VSB 0, at
VGS from 0 to 3.6 V in steps of 0.2 V and at VDS of 0.05, 0.2, 0.4, 0.7, 1.0, 1.5, 2.0, 2.6, 3.1 and 3.6 V. Each
point is run once with the gate driven and once with the drain driven, and the gate current of every device gives
its Cgg and Cgd. What the AC points show beyond the operating-point values is interpolated onto the DC grid and
added at every VSB, because the overlap charge depends on VGS and VGD alone. Voltages are magnitudes, and the PMOS
sweep mirrors the NMOS one. Each table (build/gmid/KIT/CORNER.npz) holds the drain current, gm, gds, cgg, cgd
and the threshold of every point, by finger width.

## 3. Lookup

`figlio gmid query --kit K --corner C --device nfet|pfet --w UM --l UM --vgs V --vds V --vsb V` prints gm_id
(1/V), id_w_ua_per_um, gm_gds, ft_hz (gm / 2 pi cgg), cgg_ff_per_um, cgd_ff_per_um and vth_v, per um of width of
a single finger w um wide. A width that the tables do not hold is refused, because the current per um changes
with width on SKY130. Current, conductances and cgg are interpolated as logarithms, cgd and the threshold as they
are, with a local cubic through the four nearest nodes in VSB, VDS and VGS. Over L a cubic in log L runs through
the four nearest lengths of the model bin that holds the query, so that no value is joined across a bin edge. A
point outside the grid is refused, and so is a length past 8 um.

The lookup was compared with direct ngspice runs of the same single devices by
`.venv/bin/python scripts/gmid_accuracy.py --kit K --corner C`, which takes the test points of
tests/test_gmid.py. On SKY130 these are each bin edge from 0.5 to 4 um, on it and 10 nm either side, and on
SG13G2 eight lengths from 0.42 to 7.5 um, at all three widths and at three biases of each device from weak to
strong inversion, off the grid in VGS and VDS. The drain current, gm, gds and the threshold are taken from an
operating point, and cgg and cgd from the gate current of an AC run, never from the operating-point parameters
that the table is built from. The largest errors are given below, against a bound of 2 % (2 mV for the
threshold).

| kit and corner | points | id | gm | gds | cgg | cgd | vth |
|---|---|---|---|---|---|---|---|
| SKY130 tt | 267 | -0.70 % | -1.68 % | -0.97 % | -0.05 % | +0.37 % | -0.11 mV |
| SKY130 ff_hot | 270 | -1.04 % | +0.44 % | -0.96 % | +0.06 % | +0.37 % | -0.11 mV |
| SG13G2 tt | 135 | +0.74 % | -0.43 % | -0.85 % | +0.45 % | -0.11 % | -0.26 mV |

Three points of SKY130 at tt miss in drain current and are kept as listed misses in tests/misses.md. They are
pfets near L = 2 um at a VSD of 1.7 V and more, where the impact-ionisation terms of the kit's bin from 1 to 2 um
change sign and the drain current rises and falls by tens of percent within 0.1 um of L (-2.4 % at L = 1.99 um
and VSD 1.73 V, -9.4 % at L = 1.98 um and VSD 2.43 V). A design that puts a pfet there must take its current
from a simulation. One point of SG13G2 at the edge of saturation of a 10/7.5 um pfet is listed as well
(cgd +8.5 %, gds -3.9 %).

The three faults that the tables of commit 1817805 had are shown at tt in the following table, against the same
direct runs.

| device and bias | figure | direct | old table | new table |
|---|---|---|---|---|
| nfet 10/1.2 um, VGS 1.23 V, VDS 1.37 V, VSB 0.3 V | id per um | 5.156 uA | -3.1 % | +0.05 % |
| same | cgg per um | 3.00 fF | -20.7 % | -0.05 % |
| pfet 10/1.9 um, VSG 1.23 V, VSD 0.87 V | id per um | 0.521 uA | +7.1 % | -0.03 % |
| pfet 10/0.5 um, VSG 1.2 V, VSD 1.5 V | cgg per um | 1.192 fF | -34.9 % | -0.00 % |
| same | cgd per um | 0.207 fF | not held | -0.00 % |

On SG13G2 the current per um of the three widths differs by at most 1.8 % (pfet at L = 0.45 um and VSG 2.7 V,
ff_hot), and the tables hold the same width axis as on SKY130.

## 4. Build time

The ngspice time of each corner on one core is printed by `make gmid`. In a clean-clone CI run of commit a41de54
under `taskset -c 0,1` (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`), a SKY130 corner took 33.6 to
38.8 s and an SG13G2 corner 25.8 to 30.1 s, two corners at a time on the two cores, within the budget of 60 s.
The nine corners of each kit took 203 s and 159 s of wall time. A SKY130 corner holds 150 instances and an
SG13G2 corner 99.

`taskset -c 5 env PYTHONPATH=src .venv/bin/python scripts/gmid_benchmark.py --kit sky130 --corner tt` at commit
a41de54 timed one model load at 4.2 s and the whole tt table at 29.7 s of ngspice (30.4 s with the reading of
its raw files), all on one core. Its sweep in one process took 722.0 s as one process per swept geometry (each
width and length), a ratio of 23.75, mostly model loading. No value of the two tables differs by more than 2e-3
relative plus the simulator's current tolerance of 1 pA (largest difference 1.0e-3).

## 5. Hand model

figlio.design contains the equations below. Each is compared at one point with a hand calculation written out in
tests/test_design.py, and the loop gain with an ngspice AC run of the same small-signal circuit
(tests/test_loop_ac.py, within 2 degrees and 5 %).

| module | equations |
|---|---|
| ota | symmetrical OTA (gain, GBW, output pole, slew rate), five-transistor fast OTA, input offset from A_VT |
| loop | loop gain broken at VSNS with the Miller split, the non-dominant pole, the Rc zero and the pole Rc adds, in closed form and as the exact two-node solution, at 0 and 10 mA and C_L 0 and 100 pF |
| ldo | M0 width for 10 mA at VIN 2.7 V from the tables, the divider R1/R2, the beta-multiplier bias with each resistor's sheet corner and temperature terms, the trip points of the fast OTAs, the first 200 ns of droop at 0 pF, and the injector ratio M0:MPU from the charge missing in the 1 us edge |

The resistor terms come from the kit files through the kit modules. They are compared with ngspice at the slow
corner, at the fast corner and 125 C, and at -40 C (tests/test_passives.py). For xhigh_po on SKY130 ngspice applies
no temperature coefficient, which is listed in tests/misses.md.

## 6. Starting point

`figlio hand --kit KIT --corner C` evaluates the hand model for designs/KIT/hand.toml, a hand-written starting
point that the optimiser will replace. M0 and MPU are read at the finger width of figlio_pass (10 um), and the
bias device at 5 um. The figures at ff_hot are given in the following table, from the tables of commit 1817805
(old) and of commit a41de54 (new), each run with `make gmid KIT=...` and `figlio hand --kit KIT --corner ff_hot`
on the code of its commit.

| figure | SKY130 old | SKY130 new | SG13G2 old | SG13G2 new |
|---|---|---|---|---|
| M0 width at gm/ID 6 | 2645 um | 2533 um | 3617 um | 3703 um |
| M0 gate capacitance at 10 mA | 1.977 pF | 3.031 pF | 4.763 pF | 6.177 pF |
| M0 gate-drain capacitance at 10 mA | not held | 0.554 pF | not held | 0.639 pF |
| phase margin, 0 mA and 100 pF | 39.19 deg | 36.63 deg | 31.36 deg | 29.30 deg |
| phase margin, 10 mA and 0 pF | 99.06 deg | 98.60 deg | 101.9 deg | 101.1 deg |
| quiescent current at the worst corner | 52 uA | 52 uA | 52 uA | 52 uA |
| trip point at FB | 17.73 mV | 17.73 mV | 20.23 mV | 20.23 mV |
| M0:MPU | 91.49 | 85.84 | 326.5 | 246.9 |

The gate capacitance of M0 grows by 53 % on SKY130 and 30 % on SG13G2 once the overlap is counted. This lowers
the non-dominant pole and takes about 2 deg from the phase margin at no load and 100 pF, and it slows the EA's
slew of G, which raises the charge that MPU must deliver in the 1 us edge and so lowers M0:MPU. The M0 gate-drain
capacitance is printed (pass_cgd_pf) but does not yet enter the loop, which still models M0 by its gate
capacitance alone. The quiescent current and the trip point do not depend on the tables.

The phase margin of the starting point at no load and 100 pF is below the 45 deg of the specification. The trip
point of each fast OTA is taken from the EA and OTA offsets of 3 mV sigma each at 3 sigma plus the load-regulation
drop of 10 mA at 1 mV/mA referred to FB. It is above the plan's budget of 10 mV on SKY130 and 15 mV on SG13G2,
which leave 1.18 and 1.77 sigma. The combined sigma must come down to 1.67 mV on SKY130 and 2.5 mV on SG13G2 to
hold those budgets. The letter's M0:MPU of 60 is printed beside the computed ratio as a comparison only.

## 7. Figure of merit

`figlio fom --c-tot-pf C --dv-mv DV --iq-ua IQ --iload-ma I --k K` prints the transient figure of merit of the
letter, K C_TOT dV I_Q / I_LOAD^2, as `fom_fs = value`. `figlio fom --letter` prints the letter's 12.19 fs beside
the recomputation from its Table 1 (5 pF, 30 + 70 mV, 243.8 uA, 100 mA, K = 1), which also gives 12.19 fs.
