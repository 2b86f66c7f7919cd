# figlio_pass and figlio_inpair on SKY130

figlio_pass is the pass device M0 of figlio_ldo, and figlio_inpair is the PMOS input pair M1/M2 of its error
amplifier. Both cells use sky130_fd_pr__pfet_g5v0d10v5, are drawn with klayout.db through the project's device
primitives, and are judged by `signoff run signoff/cells_sky130.toml` at the nine corners of the locked LDO
specification.

## 1. Ports

The ports of both cells are listed below.

| cell | port | function |
|---|---|---|
| figlio_pass | VIN | source of M0, and the n-well through the guard ring |
| figlio_pass | G | gate of every finger |
| figlio_pass | VOUT | drain of M0 |
| figlio_inpair | INP | gate of M1 |
| figlio_inpair | INN | gate of M2 |
| figlio_inpair | DA | drain of M1 |
| figlio_inpair | DB | drain of M2 |
| figlio_inpair | S | common source, the n-well and the dummies |

## 2. figlio_pass

M0 is one row of fingers of W = 10 um and L = 0.5 um with VIN strips at both ends. The VIN and VOUT strips are
gathered on met2 bands across the row, and the gates on a met1 rail. The row sits in its own n-well, which is tied
to VIN only through its n-tap guard ring. A missing ring therefore leaves the body of M0 on a floating well, and
LVS reports it (fault pass_ring_deleted of signoff/cells_sky130.toml).

The on-current row asks for at least 15 mA at VIN 2.7 V, VSD 0.9 V and VSG 2.4 V at every corner. The hand
estimate takes one finger from the model card of its bin, with the corner shift of VTH0 scaled by its geometry,
the temperature terms of threshold, mobility and saturation velocity, mobility reduction by the gate field and
velocity saturation. Subthreshold current, DIBL and series resistance are left out. The weakest finger is found at
sf and 125 C, where it carries 0.4768 mA. The finger count is

    N = ceil(1.1 * 15 mA / 0.4768 mA) = 35, rounded up to an even 36,

so that VIN lies at both ends of the row. The factor 1.1 leaves room for the hand model's error and the wiring.
The hand estimate of the on-current at sf and 125 C is 36 * 0.4768 mA = 17.166 mA.

## 3. figlio_inpair

M1 and M2 are laid in two-finger units in the pattern D AA BB BB AA D, where A is M1, B is M2 and D is a dummy
tied to S. The drains DA and DB and the source S are gathered on three met2 bands, and the gates of M1 and M2 on
met1 rails above and below the row. The tests of the primitives check that the gate centroids of M1 and M2 and the
centre of the row coincide within the layout grid, because an extraction of capacitance alone cannot show an
offset that comes from the pattern.

The offset row asks for an input-referred offset within 3 mV at 3 sigma at 2 uA per side. The kit gives a
threshold mismatch of A_VT = 12 mV um for the device (sw_mm_vth0 of the kit's global parameters). The offset of a
pair of gate area W L per side is

    sigma(VOS) = sqrt(2) * A_VT / sqrt(W L).

A 3-sigma figure taken from 40 samples lies within a factor of 1.35 of the true one at three standard errors, so
the pair is sized for 3 mV / 1.35 at 3 sigma. This needs W L = 2 * (12 / 0.741)^2 = 524 um^2 per side. With four
fingers of L = 5 um per side, the finger width is rounded up to 26.5 um in steps of 0.5 um. The hand estimate is

    3 sigma(VOS) = 3 * sqrt(2) * 12 mV um / sqrt(4 * 26.5 um * 5 um) = 2.211 mV.

## 4. Results

The results below were made by `make views KIT=sky130 && signoff run signoff/cells_sky130.toml` at commit
71a01f2, which ended in SIGNOFF PASS with zero DRC errors in the Magic and KLayout decks, a clean LVS of both
cells and both planted faults caught. Every figure was measured on the extracted netlist. The figures of
figlio_pass are compared with the hand estimate for 36 fingers in the following table.

| corner | hand estimate (mA) | signoff (mA) | hand / signoff |
|---|---|---|---|
| tt, 27 C | 21.672 | 21.052 | 1.029 |
| ss, -40 C | 23.059 | 21.463 | 1.074 |
| ss, 125 C | 18.005 | 17.219 | 1.046 |
| ff, -40 C | 26.220 | 25.691 | 1.021 |
| ff, 125 C | 19.706 | 20.216 | 0.975 |
| sf, -40 C | 21.418 | 20.932 | 1.023 |
| sf, 125 C | 17.166 | 17.049 | 1.007 |
| fs, -40 C | 27.801 | 26.133 | 1.064 |
| fs, 125 C | 20.567 | 20.292 | 1.014 |

The hand estimate and signoff agree within 8 % at every corner and find the same weakest corner (sf, 125 C). An
ngspice operating point of one finger gives 0.5848 mA at tt and 0.4736 mA at sf and 125 C, against 0.6020 mA and
0.4768 mA from the hand model (tests/test_second_simulation.py).

The remaining figures are given below.

| row | hand estimate | signoff | limit |
|---|---|---|---|
| inpair_offset, 3 sigma of 40 samples at tt | 2.211 mV | -2.534 mV and +2.424 mV | within 3 mV |
| pass_off_current at VIN 3.6 V, VSG 0 V (stretch) | not estimated | 6.025 nA at fs, 125 C | at most 50 nA |
| area of figlio_pass | not estimated | 389.66 um^2 | none |
| area of figlio_inpair | not estimated | 1633.6 um^2 | none |

The offset from 40 samples is 1.15 times the hand estimate, which lies within the factor of 1.35 allowed for the
sample count. The test tests/test_second_simulation.py compares these figures with the hand estimates, from a copy
of the signoff values in tests/fixtures/.
