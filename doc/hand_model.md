# gm/ID tables and hand model of figlio_ldo

The sizing of figlio_ldo rests on gm/ID tables of the high-voltage devices of both kits, built by the tool from
its own ngspice sweeps, and on hand equations written as code in figlio.design. Nothing here is judged by
signoff. The figures below were made at commit 4d237ee.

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
corner a worker. The models load once per corner. Every length of both devices is a separate instance of
W = 5 um and one finger in the same circuit, behind its own 0 V ammeter, so that one nested DC sweep covers all
lengths. The body voltage is stepped by the control script. The grid is given in the following table.

| axis | values |
|---|---|
| L | the shortest L, then 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5 and 4.0 um |
| VGS | 0 to 3.6 V in steps of 50 mV |
| VDS | 0.05 to 3.6 V in steps of 50 mV |
| VSB | 0 to 2.0 V in steps of 0.2 V |

Voltages are magnitudes, and the PMOS sweep mirrors the NMOS one. Each table (build/gmid/KIT/CORNER.npz) holds
the drain current, gm, gds, cgg and the threshold of every point.

## 3. Lookup

`figlio gmid query --kit K --corner C --device nfet|pfet --l UM --vgs V --vds V --vsb V` prints gm_id (1/V),
id_w_ua_per_um, gm_gds, ft_hz (gm / 2 pi cgg), cgg_ff_per_um and vth_v, per um of width of a single-finger device.
Current, conductances and capacitance are interpolated as logarithms with a local cubic through the four nearest
nodes in VSB, VDS and VGS. Between two swept lengths the values are joined linearly in log L, because the model
bins of SKY130 change at 0.6, 0.8, 1, 2 and 4 um and a spline across them rings. A point outside the grid is
refused.

The lookup was compared with a direct ngspice operating point of the same device at three bias points per device
and kit, each off the grid in all four axes (tests/test_gmid.py). The largest errors over the six points of each
kit are given below, against a bound of 2 %.

| kit | gm_id | id_w_ua_per_um | gm_gds | ft_hz | cgg_ff_per_um | vth_v |
|---|---|---|---|---|---|---|
| SKY130 | 0.51 % | 1.21 % | 1.35 % | 0.87 % | 0.11 % | 0.13 % |
| SG13G2 | 0.70 % | 0.13 % | 0.77 % | 1.66 % | 1.05 % | 0.06 % |

## 4. Build time

The ngspice time of each corner on one core is printed by `make gmid`. In a clean-clone CI run of commit 4d237ee
under `taskset -c 0,1`, a SKY130 corner took 12.9 to 21.7 s and an SG13G2 corner 21.0 to 24.5 s, within the budget
of 60 s. The nine corners of each kit took 91 s and 125 s of wall time on the two cores.

A sweep in one process was compared with one ngspice process per L by
`taskset -c 5 env PYTHONPATH=src .venv/bin/python scripts/gmid_benchmark.py --kit sky130 --corner tt`. The single
process took 14.9 s and the 14 processes 72.6 s, a ratio of 4.86, mostly model loading. No value of the two tables
differs by more than 2e-3 relative plus the simulator's current tolerance of 1 pA.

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
point that the optimiser will replace. Its figures at ff_hot are given below.

| figure | SKY130 | SG13G2 |
|---|---|---|
| M0 width at gm/ID 6 | 2645 um | 3617 um |
| phase margin, 0 mA and 100 pF | 39.19 deg | 31.36 deg |
| phase margin, 10 mA and 0 pF | 99.06 deg | 101.9 deg |
| quiescent current at the worst corner | 52 uA | 52 uA |
| trip point at FB | 17.73 mV | 20.23 mV |
| M0:MPU | 91.49 | 326.5 |

The phase margin of the starting point at no load and 100 pF is below the 45 deg of the specification. The trip
point of each fast OTA is taken from the EA and OTA offsets of 3 mV sigma each at 3 sigma plus the load-regulation
drop of 10 mA at 1 mV/mA referred to FB. It is above the plan's budget of 10 mV on SKY130 and 15 mV on SG13G2,
which leave 1.18 and 1.77 sigma. The combined sigma must come down to 1.67 mV on SKY130 and 2.5 mV on SG13G2 to
hold those budgets. The letter's M0:MPU of 60 is printed beside the computed ratio as a comparison only.

## 7. Figure of merit

`figlio fom --c-tot-pf C --dv-mv DV --iq-ua IQ --iload-ma I --k K` prints the transient figure of merit of the
letter, K C_TOT dV I_Q / I_LOAD^2, as `fom_fs = value`. `figlio fom --letter` prints the letter's 12.19 fs beside
the recomputation from its Table 1 (5 pF, 30 + 70 mV, 243.8 uA, 100 mA, K = 1), which also gives 12.19 fs.
