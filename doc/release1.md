# Release 1 of figlio_ldo on SKY130: datasheet

Release 1 is not cut. signoff/pending holds open rows: figlio_ldo exists as a schematic only (no layout, so no
DRC, LVS or extraction), the schematic misses undershoot, overshoot and vout_peak_load_step, the optimiser `figlio
size` finds no sizing that holds every binding row with 20 % margin (so the sizing is still the hand-written one),
and figlio_vinpad and the SG13G2 cells are not built. This page gathers the figures that
Release 1 needs as they stand, each with the command and the commit of the tree that made it.

## 1. Sign-off table

`signoff run signoff/ldo_sky130.toml --only spec` on a clone of commit 7c17447 (6 minutes on six cores), which
ended in SIGNOFF PARTIAL with every failed item on signoff/pending. Each row is judged on the schematic at the
nine corners of the specification (mismatch rows: 40 fixed-seed samples at tt). The margin is the distance of the
worst value from its nearer limit, negative where the row is missed. Rows marked own are those of
signoff/ldo_sky130.toml beside the locked specification.

| row | limit | worst on the schematic | where | margin | status |
|---|---|---|---|---|---|
| load_regulation | at most 1 mV/mA | 0.38 mV/mA | fs_hot | +0.62 mV/mA | met |
| line_regulation | at most 5 mV/V | 0.5215 mV/V | fs_hot | +4.478 mV/V | met |
| vout_accuracy | at least -18, at most 18 mV | 4.042 mV | fs_hot | +13.96 mV | met |
| undershoot | at most 100 mV | 233.7 mV | fs_hot | -133.7 mV | missed |
| overshoot | at most 100 mV | 156.6 mV | sf_cold | -56.58 mV | missed |
| phase_margin | at least 45 deg | 53.29 deg | ff_hot | +8.286 deg | met |
| quiescent | at most 60 uA | 57.14 uA | ff_cold | +2.863 uA | met |
| enable_time | at most 5 us | 4.46 us | ss_hot | +0.5402 us | met |
| turn_on_overshoot | at most 100 mV | 2.524 mV | ff_hot | +97.48 mV | met |
| quiescent_mismatch | at most 60 uA | 50.71 uA | tt sample 11 | +9.293 uA | met |
| en_current (own row) | at most 500 nA | 71.84 nA | ff_cold | +428.2 nA | met |
| vout_peak (own row) | at most 1.95 V | 1.923 V | ss_cold | +0.02673 V | met |
| vout_lowest (own row) | at least -300 mV | -8.95 mV | sf_cold | +291 mV | met |
| settled_ripple (own row) | at most 10 mV | 0.4187 mV | ss_hot | +9.581 mV | met |
| injectors_off (own row) | at most 0.3 V | 0.1244 V | fs_hot | +0.1756 V | met |
| vout_peak_load_step (own row) | at most 1.95 V | 1.958 V | sf_cold | -0.00771 V | missed |
| vout_accuracy_mismatch (own row) | at least -18, at most 18 mV | 11.49 mV | tt sample 25 | +6.514 mV | met |
| injectors_off_mismatch (own row) | at most 0.3 V | 0.2005 V | tt sample 31 | +0.09945 V | met |
| trip_a_mismatch (own row) | at least 10, at most 100 mV | 87.01 mV | tt, 3sigma of 40 samples | +12.99 mV | met |
| trip_b_mismatch (own row) | at least 10, at most 100 mV | 91.89 mV | tt, 3sigma of 40 samples | +8.109 mV | met |
| psr_100k (stretch) | at most -40 dB | -11.73 dB | ss_hot | -28.27 dB | missed |
| shutdown_current (stretch) | at most 100 nA | 33.59 nA | fs_hot | +66.41 nA | met |
| vout_offset (stretch) | -18 to 18 mV, 3 sigma about the mean | -10.04 to 13.61 mV | tt, 40 samples | +4.39 mV | met |
| area (stretch) | at most 30000 um2 | not measured | | | no layout |

The analysis of the missed rows and the attempts at them are in doc/figlio_ldo.md, sections 7.5 to 7.10 and 7.13;
signoff/pending gives each with its best figure.

## 2. Mismatch spread

![IQ and VOUT over 40 mismatch samples](release1_mismatch.svg)

`figlio mcplot --values build/signoff/ldo_sky130/spec/values.csv --out doc/release1_mismatch.svg`, run in the
clone of section 1 after its sign-off run, draws each sample's value of the rows quiescent_mismatch and
vout_accuracy_mismatch (tt, VIN 3.6 V, no load): the quiescent current 45.42 to 50.71 uA, mean 48.17 uA, sigma
1.29 uA; VOUT less 1.8 V -7.54 to 11.49 mV, mean 1.78 mV, sigma 3.94 mV. Each histogram has ten bins of equal width
between its least and greatest sample. The trip distances of the fast OTAs and the gate drive of the four
enhancement devices at 10 mA in the same samples are in the table of section 1 and in doc/figlio_ldo.md, section
7.13, with the corner (fs_hot) where OTA A fires past the undershoot budget, a listed miss.

## 3. Figure of merit

`figlio fom --run build/signoff/ldo_sky130 --kit sky130` in the same clone, the letter's K C_TOT dV I_Q /
I_LOAD^2 at tt with I_LOAD 10 mA and K 1 (doc/figlio_ldo.md, section 7.14):

| C_L | C_TOT | dV, undershoot plus overshoot | I_Q | FOM |
|---|---|---|---|---|
| 0 pF | 19.14 pF | 268.8 mV | 48.08 uA | 2475 fs |
| 100 pF | 119.14 pF | 208.0 mV | 48.08 uA | 11920 fs |

The letter gives 12.19 fs for 100 mA through 5 pF with 243.8 uA (`figlio fom --letter`).

## 4. Runs outside CI

Both on the tree of commit 02ee5f4, whose circuit is that of section 1; the tables are in doc/figlio_ldo.md,
section 7.15.

- `bash scripts/duty_cycle.sh`: five turn-ons in a row at off times of 0.5, 2, 20 and 200 us, each followed by
  the 0-10-0 mA pulse, at tt and ss_cold, VIN 2.7 V, 0 and 100 pF. Every turn-on settles to the same VOUT within
  0.1 mV (1.8016 V at tt, 1.8011 V at ss_cold) with at most 0.46 mV of turn-on overshoot, and each pulse gives
  the undershoot of load_step's EN-edge case within 0.82 mV (tt: 156.8 and 127.3 mV at 0 and 100 pF).
- `bash scripts/crossing.sh`: every bench at ss devices with low passives and ff devices with high passives, at
  -40 and 125 C (scripts/ldo_sky130_crossing.toml). The crossed corners miss only the rows that the
  specification's corners miss; the quiescent current peaks at 57.45 uA (ss, low passives, -40 C) and the enable
  time at 4.65 us (ff, high passives, 125 C), both inside their rows and above the specification corners' worst
  by 0.3 uA and 0.19 us.

## 5. Optimiser

`figlio size --kit sky130 --budget 40 --check-best` with the figures of section 1, with the code of commit
29d6be4, found no candidate with 20 % margin; its best
(divider 13.41 uA, Cc 5.68 pF, CF 3.37 pF, CFF 3.89 pF) gave in signoff sim 213.1 mV of undershoot at fs_hot,
138.8 mV of overshoot at fs_hot and 62.69 uA at ff_cold, against its scaled hand figures of 209.8, 128.8 and 65.99.
One run of 40 evaluations took 10 min 48 s on two cores, and one `signoff run --only spec` 18 min 16 s on two
cores in the same session (doc/figlio_ldo.md, section 7.16).

## 6. Open

Every open item is a row of signoff/pending: the layout of figlio_ldo and with it every ROW item of the
specification, undershoot, overshoot and vout_peak_load_step on the schematic, the faults that cannot be caught
while those rows are missed (mpd_removed, mpd_removed_overshoot, mpu_removed, latch_stuck_set), OTA A's trip at
the hot corners, a sizing from the optimiser, figlio_vinpad, and figlio_ldo on SG13G2. The VIN detector's
threshold at the hot corners, open when this page's runs were made, is set by a comparator against VREF since
(doc/figlio_ldo.md, section 7.17); the figures of sections 1 and 2 are those of commit 7c17447, before it.
