# gm/ID tables and hand model of figlio_ldo

The sizing of figlio_ldo rests on gm/ID tables of the high-voltage devices of both kits, built by the tool from
its own ngspice sweeps, and on hand equations written as code in figlio.design. Nothing here is judged by
signoff. The tables and their figures below were made at commit a41de54, and section 3 compares them with the
tables of commit 1817805. Section 6 gives the hand model of one design over the nine corners.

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
corner a worker. The models load once per corner. Every swept geometry of the two 5 V devices (nfet and pfet,
g5v0d10v5) is a separate single-finger instance in one circuit, behind its own drain and gate ammeters, so that
nested DC sweeps cover all of them at once; the 1.8 V core devices of SKY130 (below) are swept the same way in a
second circuit with axes of their own (grid CORE in figlio.gmid.sweep: VGS and VDS to 1.95 V, VSB 0, 0.25 and
0.5 V), which the deck sources after the first. The body voltage is stepped by the control script. The grid of
the 5 V devices is given in the following table.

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

The tables of SKY130 also hold the three 1.8 V core devices that the fast OTAs use, given in the following table.
The kind is the name that the tool and `figlio gmid query --device` take. The model card, shortest L and narrowest
width of each are taken from the kit's files. tests/test_gmid.py checks them against the kit's model cards and the
device defaults of its magic set-up, and checks the corner factor of delvto and the mismatch constant A_VT that
kit.mismatch_avt returns against the kit's model files.

| kind | device | model card | finger widths | shortest L | A_VT |
|---|---|---|---|---|---|
| nfet_01v8 | sky130_fd_pr__nfet_01v8 | nshort_model | 1 and 2 um | 0.15 um | 3.356 mV um |
| pfet_01v8 | sky130_fd_pr__pfet_01v8 | pshort_model | 1 and 2 um | 0.15 um | 5.856 mV um |
| pfet_01v8_lvt | sky130_fd_pr__pfet_01v8_lvt | plowvt_model | 2 and 4 um | 0.35 um | 10.89 mV um |

The subcircuit of nfet_01v8 scales its mismatch term by the geometry factor of its corner shift, which is 2.36 at
1/0.15 um, and A_VT leaves that factor out. The lengths of the core devices follow the rule of the grid above from
the shortest L to 8 um. The bins of nfet_01v8 and pfet_01v8 end at 0.18, 0.25, 0.5, 1, 2, 4 and 8 um at both
widths, which gives 45 lengths a width. Those of pfet_01v8_lvt end at 0.5, 1, 1.5, 2, 4 and 8 um, which gives 29.
Below 0.2 um, rounding the lengths to the 5 nm grid stretches a step by up to one grid step, more than the rule
allows in 1/L. A SKY130 corner holds 238 core instances beside the 150 HV ones.

A core device sees at most 1.95 V, so it has a grid of its own, given in the following table. The HV devices keep
theirs.

| axis | values |
|---|---|
| VGS | 0 to 1.95 V in steps of 50 mV |
| VDS | 0.05 to 0.5 V in steps of 50 mV, then 0.55 to 1.95 V in steps of 0.1 V |
| VSB | 0, 0.25 and 0.5 V |
| VGS of the AC points | 0 to 1.75 V in steps of 0.25 V, and 1.95 V |
| VDS of the AC points | 0.05 to 0.35 V in steps of 0.1 V, 0.5 to 1.75 V in steps of 0.25 V, and 1.95 V |
| VSB of the AC points | 0 V for cgg and Cgd, and 0.5 V for Cgd alone |

The AC points lie closer below 0.5 V, where the saturation edge of a low overdrive puts a bump into what the AC run
shows beyond the operating point. In triode that difference changes with VSB in Cgd and hardly in cgg. Cgd is
therefore interpolated linearly in VSB between its two sets of AC points, and cgg takes its set at VSB 0 at every
VSB. The lookup interpolates over the three VSB nodes by a quadratic.

The core devices are swept in a second circuit, which the deck sources after the HV sweeps, so that no sweep
evaluates the devices of the other group. Both circuits load the kit's continuous models alone
(libs.tech/combined/continuous/sky130.lib.spice), the sections of the whole library without its legacy discrete
models, which redefine none of the tabled devices. The whole library takes about 4 s to load (section 4), and a
second load of it in the same process takes longer than the first. The HV part of the tt and ff_hot tables made so
is equal, value for value, to the tables of the tree of commit 0565633.

The figures of the core devices below were made on the tree of commit 0565633 with the core devices added.
`taskset -c 5 env PYTHONPATH=src .venv/bin/python scripts/gmid_benchmark.py --kit sky130 --corner tt` timed one
model load at 1.1 s and the whole tt table of 388 instances at 42.6 s of ngspice (43.7 s with the reading of its
raw files), all on one core, within the budget of 60 s. The deck of a corner loads the models twice, once for each
circuit. The same sweep as one process per swept geometry took 591.0 s, and no value of the two tables differs by
more than 2e-3 relative plus the simulator's current tolerance (largest difference 1.0e-3).
`taskset -c 5 env PYTHONPATH=src .venv/bin/python -m figlio gmid --kit sky130 --corner tt --jobs 1` printed 44.0 s
of ngspice for the tt corner, where the tree of commit 0565633, which sweeps the HV devices alone, printed 29.8 s
right before. `make gmid KIT=sky130` runs the nine corners on the eight cores of the machine, which another user's
jobs shared during these runs. In two runs a corner took 42.3 to 47.7 s and 49.6 to 69.1 s, and the whole took
135.3 and 154.1 s of wall time. Three runs of the tree of commit 0565633 under the same command, in the same hour,
took 32.8 to 61.8 s a corner and 103.9 to 123.9 s of wall time.

The lookup of the core devices was compared with direct ngspice runs by
`.venv/bin/python scripts/gmid_accuracy.py --kit sky130 --corner C --device nfet_01v8 --device pfet_01v8 --device pfet_01v8_lvt`,
which takes the core test points of tests/test_gmid.py. These are each bin edge above the shortest L up to 4 um, on
it and 10 nm either side, at both widths and at three biases of each device from weak to strong inversion, off the
grid in VGS, VDS and VSB. The largest errors are given below, against the bounds of section 3.

| corner | points | id | gm | gds | cgg | cgd | vth |
|---|---|---|---|---|---|---|---|
| tt | 306 | +0.56 % | +0.78 % | +0.71 % | +0.24 % | -0.57 % | -0.34 mV |
| ff_hot | 306 | +0.25 % | -0.45 % | +1.14 % | -0.25 % | +0.90 % | -0.42 mV |

## 3. Lookup

`figlio gmid query --kit K --corner C --device KIND --w UM --l UM --vgs V --vds V --vsb V` prints gm_id
(1/V), id_w_ua_per_um, gm_gds, ft_hz (gm / 2 pi cgg), cgg_ff_per_um, cgd_ff_per_um and vth_v, per um of width of
a single finger w um wide. KIND is nfet or pfet (g5v0d10v5), or on SKY130 one of the core kinds nfet_01v8,
pfet_01v8 and pfet_01v8_lvt. A width that the tables do not hold is refused, because the current per um changes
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
tests/test_design.py and tests/test_bias.py.

| module | equations |
|---|---|
| ota | symmetrical OTA (gain, GBW, output pole, slew rate), five-transistor fast OTA, input offset from A_VT |
| loop | loop gain broken at VSNS as a ratio of polynomials from the nodal equations at G and VOUT, with Cc in series with Rc, M0's Cgd as a branch from G to VOUT, its other gate capacitance to VIN, the pole at FB and a current-sink load; poles and zeros as the roots of those polynomials; unity-gain frequency and phase margin on a frequency grid; the two-pole closed form as an explanation; the closed loop's output impedance and the droop integrated from it |
| bias | on SKY130, VREF over the series mix of two poly bodies at each corner from their sheet resistances and temperature terms, the mix sized on the corner of most current and refused where its spread over the corners passes the design's bound, with MN1's and MP1's diode voltages from the tables; on SG13G2, the beta multiplier (MN1, MN2 with Rb in its source, MP1 and MP2 on VIN) solved from the tables at each corner and VIN, with MN2's body effect and the drain voltage of each device, and Rb sized on the corner and VIN of most current |
| ldo | one design at every corner: M0 in whole fingers, the divider R1/R2, the quiescent current, the trip points of the fast OTAs, the droop in the first 200 ns of the 1 us edge (linear, closed form and large-signal, the last also with OTA A's path), and the injector ratios M0:MPU and M0:MPD from the charge missing in the edge |
| fast | the offsets of the EA and of each fast OTA from the kit's A_VT and the tables, each OTA's built-in trip from its pair's ratio, the trip each needs, the OTA's delay, and one firing of a fast path against the window between the trips (doc/figlio_ldo.md, section 7.2) |

The closed form takes the dominant pole from the Miller split, the second pole from s1/s2 and the pole of Rc from
s2/s3 of the cubic without Cgd and C_fb. It is printed with "invalid" and its reason wherever the second pole lies
below twice the unity-gain frequency or the loop's poles hold a complex pair, because its second and third poles
are then not poles of the loop. At no load and 100 pF, for instance, it gives 27.4 deg at tt where the roots give
43.7 deg.

The linear droop holds M0 at the operating point of the 2 mA reached after 200 ns. M0's gm rises with its current
during the edge, so the model also integrates the loop in the large signal, with M0 on its current curve from the
tables (current against VSG at the nominal VSD, carried to the actual VSD by gds), the EA's output current
clipped at its slew current, and the capacitances of the 2 mA point. The closed form takes M0's fast path as
gm0 (Cc + Cgd) / (Cc + Cgd + Cg), the share of VOUT that G follows through the capacitive divider, and the EA as an
integrator at the unity-gain frequency.

The figures that signoff does not simulate are compared with ngspice runs that are not the model's own circuit.
The results below were printed by `PYTHONPATH=src .venv/bin/python -m pytest -s tests/test_loop_ac.py
tests/test_bias.py` at commit 4ae4f92 and are given in the following table. The loop and droop cases hold at tt
with VIN 2.7 V, for M0 as the hand model sizes it at tt alone (208 fingers of 10/0.5 um). tests/test_loop_ac.py
runs M0 as one kit instance a finger, the EA as a transconductance of 50 uS with 20 MOhm and 0.2 pF, Cc 5 pF and Rc
8 kOhm, R1 and R2 of 45 kOhm with 0.1 pF at FB, and 2 pF at VOUT. The loop is broken at VSNS by Middlebrook's
double injection, a voltage and a current, each in its own AC run. The droop runs take the load from zero to 10 mA
in 1 us. tests/test_bias.py runs the beta multiplier with the sizes of tests/cases/bias_KIT.toml and an ideal Rb of
the model's value at each corner, and the committed VREF/R bias cell of figlio_ldo on SKY130 at the nine corners
(doc/figlio_ldo.md, section 7.10).

| figure | case | model | ngspice | bound |
|---|---|---|---|---|
| phase margin | 0 mA, 0 pF | 92.52 deg | 92.31 deg | 3 deg |
| phase margin | 0 mA, 100 pF | 48.53 deg | 48.42 deg | 3 deg |
| phase margin | 10 mA, 0 pF | 98.34 deg | 98.34 deg | 3 deg |
| phase margin | 10 mA, 100 pF | 97.78 deg | 97.78 deg | 3 deg |
| unity-gain frequency | 0 mA, 100 pF | 0.4945 MHz | 0.4947 MHz | 10 % |
| droop at 200 ns, linear circuit | 0 pF | 65.73 mV | 65.73 mV | 20 % |
| droop at 200 ns, kit's M0 | 0 pF | 174.2 mV | 170.0 mV | 20 % |
| deepest droop in the edge, kit's M0 | 0 pF | 223.5 mV | 202.1 mV | 20 % |
| bias current in Rb, SKY130 | tt, ss_cold and ff_hot at 3.6 V, tt at 2.7 V | 0.9875 to 0.9915 of ngspice | reference | 15 % |
| bias current in Rb, SG13G2 | tt at 3.6 and 2.7 V | 1.0061 and 1.0070 of ngspice | reference | 15 % |
| VIN detector's first stage, SKY130 | tt and ss_cold, sheet of 27 C | 1.7947 and 2.0841 V | 1.7637 and 2.0591 V | 3 % |
| VIN detector's comparator, SKY130, rising and falling | tt | 2.5500 and 2.4000 V | 2.5435 and 2.3955 V | 1 % |
| VIN detector's comparator, SKY130, rising and falling | ss_cold | 2.5500 and 2.4000 V | 2.5455 and 2.3965 V | 1 % |
| VIN at which the bias and the EA hold FB, SKY130 | ss_cold | 2.2838 V | 2.0310 V | at or above, within 20 % |

A linear
droop of 66 mV against 170 mV on the kit's M0 shows why the large-signal figure is the one that the injector must
be sized against.

The resistor terms come from the kit files through the kit modules. They are compared with ngspice at the slow
corner, at the fast corner and 125 C, and at -40 C (tests/test_passives.py). For xhigh_po on SKY130 ngspice applies
no temperature coefficient, which is listed in tests/misses.md.

The VIN detector's first stage (figlio.design.vdet, printed by `figlio hand` as vdet_first_stage_v) lets go at
the VIN at which MVN, whose gate is MVD's diode current times RVD, sinks what RVL brings from VIN at VL = VIN / 2,
with MVD's diode voltage and MVN's current from the tables. Its comparator lets go at VREF (RH + RT + RB) / RB and
holds again at VREF (RT + RB) / RB, and the detector at the greater of each and the first stage's threshold
(vdet_threshold_v and vdet_falling_v). The hold voltage vin_hold_v is VREF plus the VSG of M1 at half the EA's tail
plus 2 / (gm/ID) of the tail M9, or VOUT, the greater; the hand model refuses a detector that lets go at or above
the least VIN or falls back at or below the hold voltage. tests/test_vdet.py compares the first stage with a dc
sweep of the committed figlio_vdet with VREF at 0 V, the comparator with dc sweeps up and down with VREF at
0.9 V, and the hold voltage with figlio_ldo lowered slowly with its detector cut out, at the corners of the table
above (doc/figlio_ldo.md, sections 7.12 and 7.17). The hold voltage is taken at M9's edge of saturation, which
the loop passes with FB still within 5 mV, so it must lie at or above the simulated figure.

## 6. Starting point

`figlio hand --kit KIT` evaluates the hand model for designs/KIT/hand.toml, a hand-written starting point that the
optimiser will replace, at the nine corners of the locked specification, at VIN 2.7 and 3.6 V, at loads of 0,
10 uA, 100 uA, 1 mA and 10 mA and at C_L of 0 and 100 pF. It prints the sizes that hold at every corner, and then
each figure's worst value with its corner and case. `figlio hand --kit KIT --corner C` prints every figure of one
corner, with the poles and zeros of each case.

M0 is sized once, at the corner that needs the widest device for gm/ID 6 at 10 mA and VIN 2.7 V, and rounded up to
whole fingers of 10 um. R1 and R2 are sized in squares for 20 uA at the corner of least sheet resistance, and Rb in
squares for 2.5 uA at the corner and VIN of most current. Each corner then has its own sheet resistances, divider
current, bias current and operating points. The earlier model re-sized M0 at each corner, took the loop's R1 and R2
at one corner, loaded VOUT with a resistor and reported one corner at a time. Its worst values below are the least
or greatest over its nine corners.

The figures are given in the following table. The old ones are from commit 600284c, run as
`figlio hand --kit KIT --corner C` at each corner, and the new ones from commit 4b1614b, run as
`figlio hand --kit KIT`, both on the tables of commit a41de54 built by `make gmid KIT=...`.

| figure | SKY130 old | SKY130 new | SG13G2 old | SG13G2 new |
|---|---|---|---|---|
| M0 width | 1561 to 2769 um | 2770 um (ss_hot) | 2095 to 4154 um | 4160 um (ss_hot) |
| least phase margin | 31.49 deg (ss_hot, 0 mA, 100 pF) | 34.36 deg (ss_hot, 3.6 V, 0 mA, 100 pF) | 26.13 deg | 31.25 deg (ss_hot, 3.6 V, 0 mA, 100 pF) |
| phase margin at 10 mA and 0 pF, least | 98.58 deg | 97.67 deg (ss_hot, 2.7 V) | 101.0 deg | 102.4 deg (ff_hot, 2.7 V) |
| bias current, most and least | 2.5 and 0.70 uA | 2.5 and 1.05 uA | 2.5 and 1.01 uA | 2.5 and 1.31 uA |
| bias spread over corners | 3.56 | 2.38 | 2.48 | 1.91 |
| quiescent current, worst | 52 uA (budget sum) | 50.30 uA (ff_hot, 3.6 V) | 52 uA (budget sum) | 51.41 uA (ff_hot, 3.6 V) |
| droop at 200 ns, linear, 0 pF | 1453 mV | 80.11 mV (ss_hot, 2.7 V) | 2335 mV | 93.62 mV (ss_hot, 2.7 V) |
| droop at 200 ns, large signal | not held | 347.4 mV (ss_hot, 3.6 V, 100 pF) | not held | 427.2 mV (ss_hot, 2.7 V, 100 pF) |
| deepest droop in the edge, large signal | not held | 384.5 mV (ss_hot, 3.6 V, 100 pF) | not held | 487.4 mV (ss_hot, 2.7 V, 0 pF) |
| M0:MPU, least | 67.41 | 48.31 (ss_hot) | 182.3 | 119.0 (ss_hot) |
| trip point at FB | 17.73 mV | 17.73 mV | 20.23 mV | 20.23 mV |

The worst phase margin of the starting point lies at ss_hot with no load and 100 pF, below the 45 deg of the
specification on both kits, and the closed form is invalid there. The large-signal droop without the enhancement
loop is three to five times the 100 mV undershoot bound, which the transient enhancement loop has to close. The
trip point of each fast OTA is taken from the EA and OTA offsets of 3 mV sigma each at 3 sigma plus the
load-regulation drop of 10 mA at 1 mV/mA referred to FB. It is above the plan's budget of 10 mV on SKY130 and
15 mV on SG13G2, which leave 1.18 and 1.77 sigma. The letter's M0:MPU of 60 is printed beside the computed ratio
as a comparison only.

## 7. Figure of merit

`figlio fom --c-tot-pf C --dv-mv DV --iq-ua IQ --iload-ma I --k K` prints the transient figure of merit of the
letter, K C_TOT dV I_Q / I_LOAD^2, as `fom_fs = value`. `figlio fom --letter` prints the letter's 12.19 fs beside
the recomputation from its Table 1 (5 pF, 30 + 70 mV, 243.8 uA, 100 mA, K = 1), which also gives 12.19 fs.
