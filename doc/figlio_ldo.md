# figlio_ldo capacitor-less LDO regulator

The regulation loop and the transient enhancement loop of figlio_ldo exist on SKY130 as a schematic (sections 6 and
7), with the fast path of section 7.7 and the start latch of section 7.12. Its layout and the SG13G2 version are
not built yet, and every open row is listed in signoff/pending.

## 1. Design

figlio_ldo is a capacitor-less low-dropout regulator for a sensor domain that a microcontroller switches on and
off many times a second. It follows the letter "A wide input range, external capacitor-less LDO with fast
transient response" (Electronics Letters, 2022), and its devices carry the names used there. All devices tied to
VIN are high-voltage devices.

The pass device M0 is a PMOS with its source and body on VIN. It is placed in a separate n-well whose only tie is
the guard ring of M0, so that a missing ring shows in LVS as a floating body.

The error amplifier (EA) is a symmetrical OTA made of M1 to M11. Its PMOS input pair M1/M2 compares FB with VREF.
A PMOS pair is used because an NMOS pair cannot work at the common mode of VREF, and the tail of the PMOS pair
stays in saturation down to VIN = 2.7 V at ss and -40 C. NMOS mirrors of ratio B feed a PMOS output mirror, and
M10/M11 shift the common mode of the output so that it can drive the gate G of M0 from near VSS to VIN.

The poly resistors R1 and R2 set VOUT = VREF (1 + R1/R2). Their current is also the minimum current of M0 at no
load, which keeps the output pole high enough for stability. The loop is compensated by Cc in series with Rc from
G to VOUT. Cc is a MiM capacitor (cap_mim_m3_1 on SKY130, cap_cmim on SG13G2), and Rc places a left-half-plane
zero.

The transient enhancement loop contains two fast five-transistor OTAs that sense FB against VREF. They are drawn
in the kit's 1.8 V core devices and powered from VOUT, so their tails are part of M0's no-load current. Each OTA
has a built-in offset, its trip point, so that all four enhancement devices are off in steady state. The two paths
are given in the following table.

| path | senses | drives | acts on |
|---|---|---|---|
| OTA A, then INV1 (M17/M18) | FB below VREF by the trip point | MGPD pulls G to VSS, and INV1 turns on MPU, which injects current into VOUT | undershoot |
| OTA B, then INVB and INV2 (M24/M25) | FB above VREF by the trip point | INVB turns on MGPU, which pulls G to VIN, and INV2 turns on MPD, which sinks current from VOUT | overshoot |

Both OTAs idle with their outputs low. INVB is a VIN-powered inverter with a ratioed threshold, because an OTA
output that stays below about 1.8 V cannot hold off a PMOS whose source is at 3.6 V. For the same reason the gate
of any PMOS with its source on VIN is driven by a stage that swings to VIN. The size of MPU and MPD relative to
M0 is computed from the charge needed during the 1 us load edge; on SKY130 the drawn MPU and MPD are limited to a
firing current instead (section 7.1).

On SKY130 the bias forces VREF across a series mix of res_high_po and res_xhigh_po, a quarter of the resistance
in res_xhigh_po, through a loop of a PMOS pair and a native NMOS follower, and every stage mirrors the current
VREF/R (section 7.10). The start-up branch of the earlier beta multiplier, after "Integrated 0.35-um CMOS Control
Circuits for High-Performance Voltage Mode DC-DC Boost Converter" (Electronics, 2023), section 2.1, is kept: it
conducts only while the bias is at zero current. On SG13G2 the hand model still takes that beta multiplier with a
source resistor Rb, whose current scales about as 1/(mu Rb^2) and nearly doubles between 27 and 125 C.

A VIN-powered detector holds G at VIN, holds the output of OTA A low and discharges VOUT while VIN is below
2.55 V on the rise and 2.40 V on the fall, thresholds set by a divider of VIN against VREF, so that a returning VIN
cannot carry VOUT above the 1.95 V that the core devices allow (sections 7.7 and 7.17).

EN reaches the core through an input stage that accepts 1.2 V logic at VIN = 3.6 V. A start latch keeps MGPD and
MPU disarmed while VOUT comes up, and it is cleared once FB stands above a threshold inside the trip point of
OTA A while the bias runs (section 7.12). Turn-on
therefore follows the slew rate of the EA (I/Cc), and VOUT cannot be driven towards VIN. On SKY130 a turn-on
switch pulls G towards VOUT while VOUT is below an NMOS threshold, which takes G down to M0's threshold many times
faster than the EA's slew and keeps VOUT from being dragged below VSS (section 7.8).

## 2. Ports

The ports are listed below in the order used in all views.

| port | direction | range | description |
|---|---|---|---|
| VIN  | supply | 2.7 to 3.6 V | input supply |
| VOUT | output | 1.8 V (SKY130), 1.2 V (SG13G2) | regulated output for 0 to 10 mA into 0 pF or 100 pF |
| VSNS | input | VOUT | Kelvin sense at the top of R1, joined to VOUT at the load |
| VREF | input | 0.9 V | reference from the system, which drives a gate only |
| EN   | input | 0 V or logic high (1.8 V on SKY130, 1.2 V on SG13G2), at most VIN | enable from always-on logic. A low pulse shorter than 2 us is not covered (section 4) |
| VSS  | ground | 0 V | the only ground, which also taps the substrate |

VSNS is a port because the loop-gain testbench breaks the loop between VOUT and VSNS.

## 3. Modes

The modes are listed below. In each mode each gate is held by a driver.

| mode | EN | state |
|---|---|---|
| regulate | high | The injectors are off, and the EA loop alone sets VOUT. |
| load step | high | OTA A or OTA B acts within the load edge, and the EA then takes over again. |
| off | low | The bias is off, G and the gate of MPU are at VIN, and the gate of MPD is at VSS. VOUT is discharged to VSS through an NMOS, and only leakage is drawn from VIN. |
| turn-on | rising | The start-up branch fires, the bias settles and the EA slews G down, helped on SKY130 by the turn-on switch until VOUT passes an NMOS threshold (section 7.8). MGPD and MPU are disarmed by the start latch, while OTA B and MPD are armed. |

A rise of VIN with EN already high, and the return of VIN after a brown-out, are turn-ons as well. They are
covered by the latch rule of section 5.2. While VIN is below 2.55 V with EN high (2.40 V once it has been above),
the VIN detector holds G at VIN, OTA A's output low and VOUT discharged, as in the off mode, and lets G go about
1 us after VIN has passed its threshold.

## 4. Specification

The cell is judged at nine corners, which are tt at 27 C and ss, ff, sf and fs each at -40 C and at 125 C. Slow
passives are used with ss and fast passives with ff. Each testbench instantiates
`xdut VIN VOUT VSNS VREF EN VSS figlio_ldo` and steps VIN over 2.7 and 3.6 V and C_L over 0 and 100 pF inside
one deck.

The rows of the SKY130 specification and their limits are given in the following table. The SG13G2
specification has the same rows and limits, except that vout_accuracy and vout_offset are bounded at -12.0 to
12.0 mV about the nominal 1.2 V.

| row | condition | figure | limit |
|---|---|---|---|
| load_regulation | 0 to 10 mA at VIN 2.7 and 3.6 V | dc.load_reg_mv_per_ma | at most 1.0 mV/mA |
| line_regulation | VIN 2.7 to 3.6 V at 0 mA and 10 mA | dc.line_reg_mv_per_v | at most 5.0 mV/V |
| vout_accuracy | VOUT minus its nominal 1.8 V, at VIN 2.7 and 3.6 V and at 0 and 10 mA | dc.vout_error_mv | -18.0 to 18.0 mV |
| undershoot | deepest VOUT below its settled 0 mA value over a 0-10-0 mA pulse with 1 us edges, after a turn-on from EN low | load_step.undershoot_mv | at most 100.0 mV |
| overshoot | highest VOUT above its settled 0 mA value over the same pulse | load_step.overshoot_mv | at most 100.0 mV |
| phase_margin | loop broken at VSNS, at 0, 10 uA, 100 uA, 1 mA and 10 mA | ac.phase_margin_deg | at least 45.0 deg |
| quiescent | current from VIN, enabled, no load | dc.iq_ua | at most 60.0 uA |
| enable_time | EN rising (50 %) to VOUT within 1 % of its final value, at 0 mA and 10 mA, first and repeated turn-on | enable.t_settle_us | at most 5.0 us |
| turn_on_overshoot | highest VOUT above its final value at each EN turn-on and each VIN ramp or brown-out with EN high | enable.overshoot_mv | at most 100.0 mV |
| quiescent_mismatch | as quiescent at VIN 3.6 V, in each of 40 fixed-seed mismatch samples | mismatch.iq_ua | at most 60.0 uA |
| psr_100k (stretch) | supply rejection at 100 kHz, at 0 mA and 10 mA | ac.psr_db | at most -40.0 dB |
| shutdown_current (stretch) | current from VIN with EN low | dc.i_off_na | at most 100.0 nA |
| area (stretch) | bounding box of the layout | figlio_ldo.area_um2 | at most 30000.0 um2 |
| vout_offset (stretch) | VOUT error from mismatch at VIN 3.6 V and no load, 40 fixed-seed samples, 3 sigma about the mean | mismatch.vout_error_mv | -18.0 to 18.0 mV |

The turn-on rows are judged after EN has been low for at least 2 us. A shorter EN low pulse is not covered. One
of 200 ns fails turn_on_overshoot at ss_cold, VIN 2.7 V, no load and 0 pF, and with VREF behind 10 kohm it also
fails the own row vout_peak.

## 5. Design rules from review

The four rules below were adopted after a second review of the plan. They bind the design and its testbenches
in addition to the rows of section 4, and each is open in signoff/pending under the row given with it. The rule
of section 5.4 has since become the binding row vout_accuracy of the locked specification.

### 5.1 Trip points of the fast OTAs

The trip point of each fast OTA at FB must be derived from the combined offset of the EA and that OTA at 3 sigma
plus the drop of FB caused by load regulation at 10 mA. A mismatch run at 10 mA must show all four enhancement
devices (MGPD, MPU, MGPU and MPD) off in each sample. The row is figlio:review:trip_point_budget.

### 5.2 Start latch at power-up

The start latch must power up set, and it must be set again whenever VIN has been below the working voltage of
the core. The enable testbench must ramp VIN from 0 to 3.6 V with EN high, including a brown-out. The row is
figlio:review:latch_power_up.

### 5.3 Load step after turn-on

The load_step testbench must start with EN low, raise EN and let VOUT settle before it applies the 0-10-0 mA
pulse. The row is figlio:review:load_step_after_turn_on.

### 5.4 Nominal output voltage

The dc testbench must print VOUT minus its nominal value from section 2 at each VIN, load and corner, and this
difference must stay within 1 % of the nominal value. The figures of the enable and mismatch testbenches must be
taken against the same nominal value. The row is ldo_sky130:spec:vout_accuracy.

## 6. Regulation loop on SKY130

### 6.1 Circuit as built

The regulation loop is drawn as generated xschem views. `figlio hand --kit sky130 --write` evaluates the hand model
for designs/sky130/hand.toml and writes designs/sky130/sizing.json, which holds every device and the hand figures it
predicts. `figlio views --kit sky130` (`make views`) renders xschem/sky130/*.sch and *.sym from that file, and
xschem writes designs/sky130/figlio_ldo.spice from the schematics, which signoff reads. Every transistor is a
g5v0d10v5 device drawn one instance a finger, except the core devices of the fast OTAs (section 7.7) and the
native follower MNF of the bias (section 7.10). The cells are listed below.

| cell | devices | role |
|---|---|---|
| figlio_ldo | M0 (5 figlio_pass cells, 180 fingers of 10/0.5 um), R1, R2, Cc (5 MiM plates, 8 pF), Rc, MPOFF, MDIS, MDS | pass device, divider, compensation, power-down, VOUT discharge, VIN-rise sink |
| figlio_ea | M1/M2 (figlio_inpair), M3 to M11, CD, MDB, MDC, MDF, MFN, MFP, MFG, MFQ | symmetrical OTA with B = 3, and the VIN-rise feed-forward |
| figlio_bias | MP1, MP2, MN1, MNF (nfet_05v0_nvt), MAT, MA1 to MA4, CA, RBH (res_high_po), RBX (res_xhigh_po), MFS, MAO, CS, MS1 to MS4, MF1, MF2 | VREF over a resistor mix, start-up, power-down |
| figlio_en | ME1 to ME4 | EN input stage, a ratioed inverter and a full inverter on VIN |

M9 is the tail of the pair and mirrors M10, which M11 feeds from the bias line NB. The EA's output mirrors M6 and
M8 swing G from near VSS to VIN without a level shift, so M10 and M11 form the tail's reference branch rather than
the letter's common-mode shift. The start-up branch draws no current once the bias runs: EN_HV rising, by EN or
with VIN, kicks node X up through CS, MS1 then draws current through MP1 and MN1, and MS2 holds X low as soon as
the bias conducts. EN reaches only the gates of ME1 and ME2. With EN low the bias lines are pulled off, MPOFF holds
G at VIN and MDIS discharges VOUT.

The EA cannot slew G as fast as VIN rises in a 5 us ramp, and VOUT would follow VIN by up to 1.08 V. CD therefore
turns dVIN/dt into a current that MFN, MFP and MFG pass into G above a standing share taken by MFQ, so that G
follows a rising VIN, and MDS sinks from VOUT the charge that Cc couples into it meanwhile.

### 6.2 Benches

The benches are rendered from templates/sky130_*.sp.j2 into benches/sky130. Each steps VIN, C_L and the load inside
one deck, and its sources and loads are ideal. dc prints load_reg_mv_per_ma, line_reg_mv_per_v, vout_error_mv
against 1.8 V, iq_ua and i_off_na. ac breaks the loop between VOUT and VSNS by Middlebrook's double injection, a
voltage and a current in two AC runs, and prints phase_margin_deg at 0, 10 uA, 100 uA, 1 mA and 10 mA, both C_L and
both VIN, and psr_db at 100 kHz. enable turns the cell on by EN twice, the second time after 2 us off, at 0 and
10 mA (a resistor, which draws nothing while VOUT is discharged) and both C_L, and prints t_settle_us and
overshoot_mv. It also ramps VIN from 0 to 3.6 V in 5 us with EN high and takes VIN to 1 V and back, and prints
overshoot_mv and en_current_na for each. The own row en_current of signoff/ldo_sky130.toml bounds the current into
EN at 500 nA, because EN drives gates only and its current is their charge (tens of nA), while a junction from EN
to VIN or to the core would conduct microamperes once EN stands above VIN.

### 6.3 Measured

The table below gives the worst value of each row over the nine corners, from `signoff run signoff/ldo_sky130.toml`
on the schematic (spec/table.md of the clean-clone CI run of commit c9f0b69), beside the hand model's worst value
(`figlio hand --kit sky130`, the same commit).

| row | limit | schematic | corner | hand model |
|---|---|---|---|---|
| load_regulation | 1 mV/mA | 0.372 mV/mA | fs_hot | not modelled |
| line_regulation | 5 mV/V | 0.534 mV/V | fs_hot | not modelled |
| vout_accuracy | +-18 mV | 3.97 mV | fs_hot | 0 (VOUT = VREF (1 + R1/R2)) |
| phase_margin | 45 deg min | 47.01 deg | ff_hot | 42.71 deg (ss_hot) |
| quiescent | 60 uA | 56.62 uA | ff_hot | 48.47 uA (ff_hot) |
| enable_time | 5 us | 6.13 us, missed | ss_cold | not modelled |
| turn_on_overshoot | 100 mV | 97.94 mV | ss_hot | not modelled |
| en_current (own row) | 500 nA | 71.7 nA | sf_cold | not modelled |
| psr_100k (stretch) | -40 dB | -14.8 dB, missed | ss_cold | not modelled |
| shutdown_current (stretch) | 100 nA | 31.3 nA | fs_hot | not modelled |

The hand model takes the EA's transconductance (120 uS), output resistance and slew current as given, not from
M1 to M11 at each corner (``figlio:plan:ea_hand_model``), which is why its margin and its corner differ from the
schematic's. tests/test_ldo_benches.py compares it with the benches at tt: 58.2 deg against 57.2 deg at VIN 2.7 V,
no load and 100 pF, and 36.8 uA against 41.2 uA of quiescent current at VIN 3.6 V. The same file compares the dc
bench's load regulation at VIN 2.7 V (0.162 mV/mA) with the mean output resistance of separate AC runs over 0 to
10 mA (0.172 ohm), and the bench's double injection at VSNS with a single voltage injection at the EA's input
(57.2 against 59.0 deg at 100 pF and no load). These figures were printed by
`PYTHONPATH=src .venv/bin/python -m pytest -s tests/test_ldo_benches.py` at commit fce4430.

The loop alone answers a plain 0-10-0 mA pulse with 1 us edges, after a turn-on from EN low at tt and VIN 2.7 V,
with 297 mV of undershoot and 372 mV of overshoot at 0 pF, and 264 mV and 212 mV at 100 pF (`bash
scripts/loop_alone_pulse.sh` at commit 83f06cf, whose netlist is that of commit c9f0b69). This is the figure that
the transient enhancement loop must bring under 100 mV.

### 6.4 Enable time

The enable time misses at ss_cold, where the bias is 0.42 of its ff_hot value. The EA slews G through Cc at
B I_tail / Cc, and the pair works in weak inversion, so slew and transconductance scale together and a faster
slew raises the unity-gain frequency, whose margin at ff_hot, no load and 100 pF is only 2 deg. The attempts are
listed below. Attempts 1 to 4 were run with ngspice on copies of the tree of commit 8b41854 carrying the change
named, at tt, ss with -40 C and ff with 125 C with the kit's typical resistors, outside the repository. Attempts 5
and 6 are `signoff run signoff/ldo_sky130.toml` over the nine corners of the specification.

| attempt | change | enable time, worst | turn-on overshoot, worst | phase margin, least | quiescent, most |
|---|---|---|---|---|---|
| 1 | B = 1, Cc 8 pF | 9.93 us | 1048 mV | 65.0 deg | 31.4 uA |
| 2 | B = 3, M7/M8 6 fingers | 4.59 us | 688 mV | 47.5 deg | 40.0 uA |
| 3 | B = 2, Cc 4 pF (ac only) | not run | not run | 36.2 deg | not run |
| 4 | B = 3 with the VIN-rise feed-forward and sink | 4.66 us | 85.7 mV | 53.4 deg | 49.8 uA |
| 5 | attempt 4 at the nine corners of the specification | 5.93 us (ss_cold) | 96.7 mV | 48.9 deg | 60.02 uA, missed |
| 6 | attempt 5 with the bias at 2.4 uA and the divider at 18 uA | 6.13 us (ss_cold) | 97.9 mV | 47.0 deg | 56.6 uA |

Attempt 6 was the design of that time. A bias with less spread over the corners, or a slew boost of the EA that
does not raise its small-signal transconductance, would meet the row. The turn-on switch of section 7.8 is such a
boost: it acts only while VOUT is below an NMOS threshold, and it meets the row at all nine corners.

## 7. Transient enhancement loop on SKY130

### 7.1 Circuit as built

The transient enhancement loop is drawn in the same generated views as the regulation loop. The sizes of its
devices are given in designs/sky130/hand.toml, and `figlio hand --kit sky130 --write` copies them into
designs/sky130/sizing.json with the plates of C_f and C_ff. The parts are listed below.

| cell | devices | role |
|---|---|---|
| figlio_ota_a | M12 (tail, 2 fingers of 5/4 um on PB), M13 (6 fingers of 5/4 um, gate VREF), M14 (4 fingers, gate FB), M15/M16 (2 fingers of 5/4 um each) | OTA A, fires when FB falls below VREF by its trip |
| figlio_ota_b | M19 to M23, the same sizes, the wide side M20 on FB | OTA B, fires when FB rises above VREF by its trip |
| figlio_ldo | MGPD with its limit MGPDL, INV1 (M17 with its limit M17L, and the weak M18), MRU, MPU (8 fingers of 5/0.5 um), MAOFF | path A: G pulled down, current injected into VOUT |
| figlio_ldo | INVB (MB1 and the weak MB2), MGPU with its limit MGPUL, INV2 (M24, and M25 with its limit M25L), MRD, MPD (8 fingers of 5/0.5 um), MBOFF | path B: G pulled up, current sunk from VOUT |
| figlio_ldo | C_f (4 pF, two MiM plates) from G to VOUT, C_ff (2 pF, one plate) across R1 | M0's and FB's answer to a fast VOUT step |

Each OTA's wide side feeds the NMOS diode, so at equal inputs the mirror sinks more than the narrow side gives
and the output idles low; it rises once the narrow side's input stands below the wide side's by the trip that
the ratio of 6 to 4 fingers builds in. OTA A's output GPD drives MGPD and INV1 directly. INV1, INVB and INV2 are
powered from VIN, so every PMOS on VIN that must be held off (MPU, MGPU, and M25 of INV2) has a gate that swings to
VIN. M18 and MB2, the weak loads of the ratioed inverters INV1 and INVB, take an OTA's output on their gates, as
the plan's INVB does; they conduct a little even when it is high, and their NMOS outweighs them once it fires. MGPD draws at most MGPDL's current on NB (section 7.7) and MGPU at most eight fingers' share of the bias current
(MGPUL on PB, section 7.10). MPU
and MPD are not switches at full gate drive: when INV1 fires, M17 pulls PU into the diode MRU with M17L's current,
and MPU carries 8 times that; INV2 does the same for MPD through M25L and MRD. The firing currents are 24 uA at tt
and 38 uA at ff_hot. With EN low, MAOFF and MBOFF hold both OTA outputs low, which leaves PU at VIN, PD at VSS and
GPU at VIN. The gates of MGPD, MPU, MGPU and MPD are the nets GPD, PU, GPU and PD of the top cell.

The letter drives MPD from M17/M18 and MPU from M24/M25; the plan's table of paths, which the design follows,
pairs INV1 with MPU and INV2 with MPD. The design departs from the letter in three ways. MPU and MPD are limited by
their firing mirrors, because MPU and MPD as switches of 20 um at full gate drive made the two paths fire in turn
at 0 pF (attempt 1 of section 7.5). C_f joins G to VOUT beside Cc and Rc, so that G follows most of a fast VOUT step
(0.93 of it over the first 40 ns of the edge at tt and 0 pF, section 7.5) rather than M0's Cgd alone, and C_ff carries a fast VOUT step to FB past R1, whose
parallel resistance with R2 and the input capacitance of the EA and the OTAs made FB lag VOUT by tens of ns.
Both raise the least phase margin (50.8 deg against 47.0 deg of part 1, section 7.4). And the trips are derived
from the offsets (section 7.2), which puts them above the plan's budget of 10 mV.

### 7.2 Hand model of the enhancement loop

`figlio hand --kit sky130` evaluates the enhancement loop with the rest of the hand model, at every corner and VIN
(figlio.design.fast). The figures below were printed by it at commit 732a84b, but for those of the OTA delay, the
fast loop and the droop, which come from commit e67472e, where the delay counts the mirror's capacitance; the
tests' figures are from `PYTHONPATH=src .venv/bin/python -m pytest -s tests/test_ldo_benches.py` at that commit.

- Offsets. The EA's input-referred sigma is that of M1/M2 plus each mirror's (M3/M4, M5/M6, M7/M8) threshold
  mismatch times its gm/ID over the pair's, from the kit's A_VT and the tables: 2.29 mV at tt, 2.54 mV at most.
  Each OTA's is that of its unequal pair plus its mirror's, referred the same way: 2.59 mV at tt, 2.69 mV at
  most. Forty copies of OTA A with the kit's mismatch at tt (tt_mm, one seed), swept together over FB, put their
  trips at -25.17 mV on average with a sigma of 2.41 mV, and forty copies of the EA, open loop, give a sigma of
  2.19 mV; the tests hold each within 0.7 to 1.3 times the model's (commit ee1ad4e, `pytest -s
  tests/test_ldo_benches.py -k mismatch_samples`).
- Trip. The built-in trip is the narrow side's VSG less the wide side's where both carry half the tail, from the
  tables: 25.1 mV at FB at tt, 19.8 mV at ss_cold and 33.4 mV at ff_hot, because the pair works in weak
  inversion and its trip follows n UT ln(6/4). Each trip needs 3 sigma of the EA and the OTA combined, plus the
  drop of FB that 1 mV/mA gives at 10 mA (5 mV), plus 1 mV: 16.4 mV at tt and 17.1 mV at most. A sizing whose trip
  falls below its need is refused with one line (`figlio hand --kit sky130 --sizing FILE`). A dc sweep of FB at
  tt and VIN 2.7 V puts OTA A's output at mid-swing 25.2 mV below VREF and OTA B's 25.2 mV above it, against the
  model's 25.1 mV. A part 3 sigma the other way fires 86.3 mV below VOUT's target at worst (ff_hot).
- Fast loop. Each OTA's delay is its output's load charged to the threshold of the NMOS it drives by the whole
  tail. The load is the gates it drives, the Cgd of the narrow pair device, and the Cgd of the mirror's output
  device, which sits in triode at the idle output of about 50 mV and there holds half its channel's charge: 51 of
  the 60 fF at tt. Junction capacitance is left out. The delay is 33.4 ns at tt, 56.9 ns at ss_cold and 17.4 ns at
  ff_hot. A step of FB 100 mV below VREF at tt takes OTA A's output to that threshold in 51.8 ns, so the model
  reads 0.64 of the simulated delay (tests/test_ldo_benches.py, within 1.6 times). Within the delay MGPD or MGPU
  moves G by at most 21.5 mV, and the imbalance (MPU's or MPD's firing current and M0's answer to that step) moves
  VOUT by its charge over C_out, or by the imbalance over M0's fast path (gm0 times the share of a VOUT step that
  reaches G), the smaller. The window between the trips is 79.3 mV at VOUT at ss_cold and 100.5 mV at tt. With load
  or with 100 pF every firing stays inside the window (23.6 mV at most). At no load and 0 pF the model puts every
  corner outside it (99.0 mV at ss_cold, 254.7 mV at ff_hot) and so predicts that the paths can fire in turn,
  which the bench never shows (section 7.4): an excursion just past a trip gives the OTA too little overdrive to
  swing its output, and the model has no overdrive in it. The comparison at ss_cold, VIN 2.7 V and 0 pF is a
  listed miss (tests/misses.md). Before the mirror's capacitance was counted the model's delay was 6.8 ns at tt,
  and it kept those firings inside the window; that version stands at commit 732a84b.
- Droop. The large-signal droop of section 6 with OTA A's path added (MGPD's and MPU's firing currents switched
  on the OTA's delay after the droop reaches the far-side trip) gives 180 mV at tt, VIN 2.7 V and 0 pF, against
  189.5 mV from the load_step bench, and 285 mV at worst (ss_hot, VIN 3.6 V, 100 pF). The test of this comparison
  sizes the bias on three corners only and reads 169 mV.
- Injectors. The charge that the EA leaves in the 1 us edge (3.15 nC at ss_hot) needs an MPU 54 um wide at full
  gate drive, M0:MPU = 33.3, and an MPD 17 um wide, M0:MPD = 106, beside the letter's 60 as a comparison. The drawn
  MPU and MPD are 40 um wide each (M0:MPU = 45), but carry only their firing mirrors' current, for the reason
  given in section 7.1.

The second simulations of these figures are in tests/test_ldo_benches.py.

### 7.3 Bench and own rows

load_step (templates/sky130_load_step.sp.j2) holds EN low, raises it at 0.5 us, takes VOUT's settled 0 mA value at
9 us, then draws 0 to 10 mA in 1 us, 10 mA for 6 us, back to 0 in 1 us and 0 mA for 6 us, from an ideal current
sink, at VIN 2.7 and 3.6 V and C_L 0 and 100 pF, with a largest time step of 5 ns. At VIN 3.6 V and C_L 0 it also
applies the same pulse 10 us after a VIN ramp from 0 to 3.6 V in 5 us with EN high, and 10 us after a brown-out of
VIN to 1 V from 5 to 12 us with EN high (section 7.12). undershoot_mv is the deepest VOUT
below its settled value over the whole pulse and overshoot_mv the highest above it. For each plateau it prints
ripple_mv, the peak-to-peak VOUT over the last 2 us, and gate_drive_v, the largest of v(GPD), v(PD), VIN - v(PU) and
VIN - v(GPU) at the plateau's end. The own rows settled_ripple (at most 10 mV) and injectors_off (at most 0.3 V,
well below every threshold) of signoff/ldo_sky130.toml judge them, because a cycle of the two paths that stays
under 100 mV passes every row of the specification. The plateaus were first 4 us long, and at ss_hot with 100 pF
VOUT was then still recovering from the release (18.5 mV of ripple in a signoff run of the tree that became commit
732a84b), which 6 us removes (0.75 mV).

### 7.4 Measured

The table below gives the worst value of each row over the nine corners, from `signoff run
signoff/ldo_sky130.toml` on the schematic at commit 732a84b (spec/table.md and spec/values.csv), beside part 1's
values without the enhancement loop (section 6.3, commit c9f0b69).

| row | limit | with the enhancement loop | corner and case | part 1 |
|---|---|---|---|---|
| undershoot | 100 mV | 291.3 mV, missed (least 142.0 mV) | ss_hot, 2.7 V, 100 pF (least ff_cold, 3.6 V, 0 pF) | not built; 297 and 264 mV at tt, 2.7 V, 0 and 100 pF (loop alone) |
| overshoot | 100 mV | 268.7 mV, missed (least 107.4 mV) | ss_hot, 2.7 V, 0 pF (least ff_cold, 3.6 V, 100 pF) | not built; 372 and 212 mV at tt, 2.7 V, 0 and 100 pF (loop alone) |
| settled_ripple (own row) | 10 mV | 0.88 mV | sf_hot, 2.7 V, 100 pF, 0 mA plateau | not built |
| injectors_off (own row) | 0.3 V | 0.076 V | ff_hot | not built |
| load_regulation | 1 mV/mA | 0.382 mV/mA | fs_hot | 0.372 mV/mA |
| line_regulation | 5 mV/V | 0.558 mV/V | fs_hot | 0.534 mV/V |
| vout_accuracy | +-18 mV | 4.07 mV | fs_hot | 3.97 mV |
| phase_margin | 45 deg min | 50.75 deg | ff_hot | 47.01 deg |
| quiescent | 60 uA | 59.18 uA | ff_hot | 56.62 uA |
| enable_time | 5 us | 6.23 us, missed | ss_cold | 6.13 us, missed |
| turn_on_overshoot | 100 mV | 174.2 mV, missed | ff_cold | 97.94 mV |
| en_current (own row) | 500 nA | 71.9 nA | ss_cold | 71.7 nA |
| psr_100k (stretch) | -40 dB | -11.5 dB, missed | ss_cold | -14.8 dB |
| shutdown_current (stretch) | 100 nA | 32.5 nA | fs_hot | 31.3 nA |

At tt the enhancement loop takes the undershoot from 297 to 189 mV at 0 pF and from 264 to 219 mV at 100 pF, and
the overshoot from 372 to 199 mV and from 212 to 152 mV, all at VIN 2.7 V (the loop-alone figures are those of
section 6.3). The divider now draws 15.5 uA where part 1 drew 18 uA, to pay for the fast OTAs' tails in the
quiescent current. The turn-on overshoot misses because OTA A sees FB far below its trip at every turn-on and MGPD
and MPU are armed until the start latch of part 3 exists (design review R3). The settled ripple of 0.88 mV at most
and a gate drive of 76 mV at most show that neither path keeps firing once the pulse is over, at any corner.

### 7.5 Undershoot and overshoot

Both rows miss at every corner, by 1.1 to 2.9 times. The waveforms of tt and VIN 2.7 V show where (the first two
cases of the load_step deck that `signoff sim signoff/ldo_sky130.toml load_step --schematic --corner tt` wrote at
commit 732a84b, re-run with a largest step of 0.5 ns and VOUT, G, FB and GPD written out). At 0 pF VOUT
carries about 2 pF and M0 idles at the divider's current, in weak inversion; the load ramps at 10 uA/ns, FB crosses
OTA A's trip 4.5 ns into the edge, and VOUT reaches its lowest value, 189 mV below its target, 42 ns into the edge,
arrested by M0 alone as G follows VOUT through C_f. OTA A's output reaches 0.9 V, where MGPD and INV1 act, only
50 ns into the edge: its tail is one bias current (1.6 uA at tt) and its output node holds about 60 fF, so it slews
at about 27 mV/ns. At 100 pF the droop is slower, FB crosses the trip 24 ns into the edge, but the overdrive then
grows only as fast as VOUT falls, and OTA A's output reaches 0.9 V 84 ns into the edge, when VOUT is 220 mV low.
Its lowest value follows 4 ns later. The output node's capacitance is mostly the Cgd of the mirror's output
device M16, two fingers of 5/4 um in triode at idle, 24 fF a finger (an ngspice operating point at tt); the hand
model's delay of 33.4 ns counts it, and reads 0.64 of the simulated 51.8 ns (section 7.2).

The row thus needs OTA A to act within about 10 ns of the trip at 0 pF and within about 20 ns at 100 pF, with a
trip no larger than the combined offset allows, while the quiescent row leaves 0.8 uA at ff_hot for more tail
current. A faster OTA needs a larger tail: the delay falls about as the square root of the tail current with a
slowly growing overdrive, and as the current itself in slew. A smaller trip would need smaller offsets, that is
larger pairs and mirrors, whose junctions load the same output. The attempts below were run as signoff sim of
load_step at tt, ss_hot, ff_cold and ss_cold, with ac and dc at ff_hot, on copies of the tree carrying the change
(attempts 6 to 9 on the tree of commit 732a84b, attempts 10 and 11 on that of commit 95c1ffc, whose circuit is the
same); attempts 1 to 4 were ngspice runs at tt and VIN 2.7 V on the
netlist of commit c620924 with the enhancement loop added as a hand-written subcircuit, outside the repository.

| attempt | change | undershoot, 0 / 100 pF | overshoot, 0 / 100 pF | notes |
|---|---|---|---|---|
| 1 | the letter's injectors: MPU and MPD as 20 um switches at full gate drive, MGPD and MGPU 4 uA | relaxation oscillation | relaxation oscillation | VOUT swings between 0.9 and 2.47 V at 17 MHz at 0 pF |
| 2 | MPU and MPD limited by firing mirrors (8 times 2 bias currents), OTAs with a 3:2 pair of 5/1 um | 286 / 262 mV | 221 / 172 mV | at tt |
| 3 | attempt 2 with C_f 4 pF and C_ff 2 pF | 168 / 186 mV | 191 / 145 mV | at tt; the 5/1 um pair has an offset sigma near 5 mV, too large for its trip |
| 4 | attempt 3 with 2.5 times the firing current | cycles at 0 pF (quiescent 77 uA) / 164 mV | cycles / 104 mV | at tt |
| 5 | trips from the combined offset (pairs of 5/4 um, 6:4), the committed design | 142 to 259 / 167 to 291 mV | 130 to 269 / 107 to 203 mV | nine corners, section 7.4 |
| 6 | attempt 5 with C_f 8 pF and Cc 4 pF | 147 to 255 / 171 to 289 mV | 114 to 272 / 151 to 208 mV | phase margin 42.0 deg at ff_hot, missed |
| 7 | attempt 5 with four times MPU's and MPD's firing current | 75 to 762 mV | up to 608 mV | VOUT settles at 1.41 to 2.33 V after some turn-ons: the paths latch each other |
| 8 | attempt 5 with the OTA devices at L = 8 um in half the fingers | 142 to 259 / 171 to 300 mV | 134 to 275 / 157 to 209 mV | trip 28.6 mV at ss_cold |
| 9 | attempt 8 with MGPD and MGPU three times stronger | 142 to 259 / 171 to 300 mV | 111 to 398 mV | overshoot worse |
| 10 | attempt 5 with each OTA's mirror as one finger of 1/4 um (a tenth of the triode Cgd) | 182 and 247 / 203 and 275 mV | 140 to 264 mV | tt and ss_hot only; sizing edited, no hand model (the tables hold no 1 um finger) |
| 11 | attempt 5 with OTA A's tail boosted by VOUT's fall: a 2 pF capacitor from VOUT into a PMOS diode held at 40 nA, mirrored eight times into the tail | 188 and 258 / 219 and 291 mV | 142 to 268 mV | tt and ss_hot only; netlist edited. No change: the boost raises both sides of the pair until FB is past the trip, and OTA A's output reaches its threshold at the same 85 ns at 100 pF |

The best figures are those of the committed design: an undershoot of 142.0 mV at best and 291.3 mV at worst, and an
overshoot of 107.4 mV at best and 268.7 mV at worst. The rows stay open in signoff/pending as unmet with these
figures. The attempts show where the limits lie. A faster OTA output (attempt 10) gains 10 to 16 mV, and a
faster tail (attempt 11) none. MPU's and MPD's firing currents cannot grow much past the 24 to 38 uA of today
without the two paths latching each other at turn-on (attempt 7) or cycling at 0 pF (attempt 4), while at 100 pF
the droop calls for about 0.4 mA within 50 ns of the edge's start, and at 0 pF M0 alone arrests VOUT about 190 mV
low within 42 ns. The rows would need an injector that answers in proportion to the droop within about 20 ns
without a latching cycle, inside the 0.8 uA of quiescent current left at ff_hot; none of the eleven attempts found
one.

### 7.6 Planted faults

The four faults of the specification that the enhancement loop carries are patches of src/figlio/ldo_views.py in
tests/faults/sky130/, each opening with the words that it is a deliberate test bug. signoff's run at commit
732a84b gives the results below.

| fault | patch | must fail | result |
|---|---|---|---|
| mpd_removed | MPD left out | undershoot | not caught: the intact design misses undershoot, so signoff finds the fault can catch nothing. At tt the patched copy gives 187.4 to 219.5 mV against 187.5 to 219.5 mV intact, as design review R1 expected: the deepest VOUT comes on the rising edge, before OTA B acts. Its settled ripple rises to 16.1 mV, which the own row settled_ripple would catch |
| mpd_removed_overshoot | the same patch | overshoot | not caught for the same reason; at tt the patched copy raises the overshoot from 141.8 to 199.2 mV to 167.9 to 285.7 mV |
| mpu_removed | MPU left out | undershoot | not caught for the same reason; at tt the undershoot moves by less than 0.1 mV (187.4 to 219.5 mV), because MPU's firing current of 24 uA comes after the deepest VOUT |
| mpu_on_in_steady_state | INV1's gates tied to VIN, so PU sits low | quiescent | caught (70.8 uA at tt and VIN 3.6 V) |

The tt figures of the patched copies are `signoff sim signoff/ldo_sky130.toml load_step --schematic --corner tt`
and `... dc ...` on copies of the tree of commit 732a84b with each patch applied and `figlio views --kit sky130`
run. The intact figures are the same command on the unpatched tree.

### 7.7 Fast path on core devices

The fast OTAs were moved from VIN to VOUT and drawn in the kit's 1.8 V core devices, MGPD was made stronger, and
a VIN detector was added, so that the enhancement loop answers sooner within the same quiescent current and no
core device sees more than 1.95 V. The parts that changed against section 7.1 are listed below.

| cell | devices | role |
|---|---|---|
| figlio_ota_a, figlio_ota_b | M12 and M19 (pfet_01v8, 5 fingers of 1/2 um, source on VOUT), M13/M14 and M20/M21 (pfet_01v8_lvt, 6 and 4 fingers of 4/1 um, body on the tail node), M15/M16 and M22/M23 (nfet_01v8, 1/2 um) | fast OTAs on VOUT |
| figlio_ota_a | CX (0.5 pF MiM from VOUT into the diode node X) | pulls OTA A's mirror off as VOUT falls |
| figlio_ldo | MTR (nfet_g5v0d10v5 5/4 um on NB) into MTB (pfet_01v8 diode, 2 fingers of 1/2 um on VOUT) | tail reference PBV of both OTAs |
| figlio_ldo | MGPD (5/0.5 um) with MGPDL (3 fingers of 5/0.5 um on NB), M17L (8 fingers of 5/4 um) | stronger pull-down of G, INV1 firing at VIN 3.6 V |
| figlio_vdet | MVS, MVD, RVD, MVN, RVL, MVE, MVIN, MVIP, CVB | VL high and VLB low while VIN is below one PMOS VSG and an NMOS threshold (about 2 V); a comparator against VREF was added in section 7.17 |
| figlio_ldo | MGH (G to VIN), MDA (GPD to VSS), MDV (VOUT to VSS), driven by VLB and VL | hold M0 off, OTA A's output low and VOUT discharged while VIN is low |

The OTA tails and MTB's reference flow through M0, so the divider was halved to 7.75 uA at tt and M0's no-load
current stays about the same. The core devices sit only between VOUT and VSS, their gates see VREF, FB or their own
nodes, and their outputs drive only the gates of NMOS devices (MGPD, M17, MB1) and of the weak loads M18 and MB2,
as before. VLB rises into CVB through the long MVIP, so MGH lets G go about 1 us after VIN passes the detector's
threshold, once a returning VIN has come up. With EN low, MVS cuts the detector's current and MVE holds VL low,
so the shutdown current is unchanged. The enable bench prints core_stress_v, the largest spread between the nets
of the core devices at any instant, which bounds the voltage across any of them.

The table below gives the worst value of each row over the nine corners from `signoff run
signoff/ldo_sky130.toml` on the schematic of commit 346e966 (spec/table.md), beside the values of section 7.4.

| row | limit | fast path on core devices | corner and case | section 7.4 |
|---|---|---|---|---|
| undershoot | 100 mV | 227.1 mV, missed (least 108.8 mV) | fs_hot, 2.7 V, 100 pF | 291.3 mV, missed |
| overshoot | 100 mV | 256.7 mV, missed (least 105.5 mV) | ss_hot, 2.7 V, 0 pF | 268.7 mV, missed |
| phase_margin | 45 deg min | 53.82 deg | ff_hot | 50.75 deg |
| quiescent | 60 uA | 56.13 uA | ff_hot | 59.18 uA |
| enable_time | 5 us | 8.18 us, missed | ss_cold | 6.23 us, missed |
| turn_on_overshoot | 100 mV | 54.4 mV | sf_cold | 174.2 mV, missed |
| vout_peak (own row, enable) | 1.95 V | 1.932 V | sf_cold | not built |
| vout_peak_load_step (own row) | 1.95 V | 2.059 V, missed | ss_hot, release | not built |
| settled_ripple (own row) | 10 mV | 0.54 mV | ss_hot | 0.88 mV |
| injectors_off (own row) | 0.3 V | 0.126 V | fs_hot | 0.076 V |
| load_regulation | 1 mV/mA | 0.382 mV/mA | fs_hot | 0.382 mV/mA |
| line_regulation | 5 mV/V | 0.551 mV/V | fs_hot | 0.558 mV/V |
| vout_accuracy | +-18 mV | 4.09 mV | fs_hot | 4.07 mV |
| en_current (own row) | 500 nA | 71.9 nA | ss_cold | 71.9 nA |
| shutdown_current (stretch) | 100 nA | 32.8 nA | fs_hot | 32.5 nA |

The largest core_stress_v is 1.934 V (sf_cold), within the 1.95 V of the kit's 1.8 V devices. Every EN turn-on,
VIN ramp and brown-out stays within 55 mV of its final value. The enable time
misses by more than before, because OTA A on VOUT can no longer pull G down while VOUT is low, so each turn-on
follows the EA's slew alone. A tail M9 of 5 or 6 fingers, in place of 4, gave 6.8 or 5.85 us at ss_cold with 59.7
or 64.7 uA of quiescent current at ff_hot (signoff sim of enable at ss_cold and dc at ff_hot on copies of this
tree before the VIN detector was added), so the row waits for the bias with less spread.

The undershoot at 0 pF is bound by the first nanoseconds of the edge. At ss_hot, VIN 2.7 V and 0 pF, VOUT falls
100 mV within about 8 ns of the edge's start, when the load has reached only 80 uA, and reaches its lowest value
18.7 ns into the edge, 218 mV low, while OTA A's output passes MGPD's threshold about 15 ns into the edge (an
ngspice transient with a largest step of 0.2 ns on the netlist of this design before the VIN detector, with
MGPDL of 10 fingers, outside the repository). Until then VOUT
is held only by M0, whose gate follows 0.87 of VOUT's fall through CF, so VOUT must fall by about n U_T times
the logarithm of the load over M0's no-load current before M0 catches the ramp. Doubling and quadrupling the
divider's current, and with it M0's no-load current, gave 196 and 168 mV in the same run (217.7 mV as built), at
7.75 and 23 uA more quiescent current. A part whose offsets lie 3 sigma the other way also trips OTA A 113 mV
below VOUT's target at ff_hot (42.4 mV built-in trip at FB from a dc sweep plus 3 times the combined sigma of
4.8 mV, times 2), so a level trip cannot hold 100 mV there at any speed. At 100 pF the droop is slower and MGPD's
strength counts: 3, 5, 7 and 10 fingers of MGPDL give 199, 178, 168 and 160 mV at ss_hot's best case, but from 5
to 10 fingers the brown-out at no load and 0 pF carried VOUT to 2.01 to 2.12 V at sf_cold, where a transient
with 10 fingers showed the two paths firing in turn while VIN fell from 3.6 to 1 V, so 3 fingers were kept.

The attempts below continue the numbering of section 7.5. Attempts 12 to 21 were ngspice runs of the load_step
deck of commit 0565633 on its netlist, with devices added or the fast OTAs replaced by a script outside the
repository, at tt, ss_hot, ss_cold, ff_cold and ff_hot (attempt 14 at tt, ss_hot and ff_hot only). Attempt 22 was
one case of that deck with a largest step of 0.2 ns, and attempt 24 an ngspice brown-out deck, on the netlist of
this design before the VIN detector. Attempts 23 and 25 to 27 were `signoff run` or `signoff sim` on copies of
this tree with the change named.

| attempt | change | undershoot, 0 / 100 pF | notes |
|---|---|---|---|
| 12 | a droop detector: 0.5 pF from VOUT into a PMOS diode on VIN, its current mirrored into GPD, with MGPD 5 um wide and a limit of 20 fingers of 5/4 um | 35 to 158 / 1 to 202 mV | the two paths cycle at 100 pF (up to 205 mV of settled ripple); the narrow mirror device, of another model bin than the diode, fed GPD a standing current |
| 13 | attempt 12 with the standing current cut (diode of four fingers, mirror of one, 0.5 and 1 pF) | 27 to 205 / 32 to 222 mV | cycles after the release at VIN 3.6 V |
| 14 | the droop detector's current mirrored into a pull-down of G through a dead zone, or into a switch of its own with a limited current | 0 to 245 / 30 to 273 mV | cycles, or pulls G in steady state, at VIN 3.6 V |
| 15 | core OTAs on VOUT with an nfet_01v8 pair | 126 to 222 / 101 to 156 mV | the outputs idle at 0.33 V, above the injectors_off bound, and cycle at 0 pF |
| 16 | core OTAs with a pfet_01v8_lvt pair (the design of this section), MGPDL of 10 fingers of 5/0.5 um, INV1's and INVB's loads biased from PB | 118 to 209 / 98 to 162 mV | cycles after the release at 0 pF, because the current-source load lets GPU come back to VIN only slowly |
| 17 | attempt 16 with MGPDL of 5 or 20 fingers | 118 to 211 / 98 to 186 mV | cycles as attempt 16 |
| 18 | attempt 16 with VOUT coupled into OTA A's FB input through 1 pF, FB joined to it through a 300 um poly resistor | 117 to 206 / 86 to 152 mV | cycles as attempt 16 |
| 19 | attempt 16 with INV1's and INVB's loads on the OTA outputs again | 133 to 213 / 116 to 181 mV | no cycle |
| 20 | attempt 19 with M17L of 8 fingers | 133 to 213 / 116 to 179 mV | no cycle |
| 21 | attempt 20 with CX of 0.5 pF into X of OTA A | 121 to 209 / 97 to 153 mV | no cycle; CX kept |
| 22 | attempt 21 with the divider current doubled or quadrupled, VIN 2.7 V, 0 pF | 196.0 and 168.5 mV at ss_hot against 217.7 mV, 151.3 and 129.0 mV at tt | 7.75 or 23 uA more quiescent current |
| 23 | attempt 21 (MGPDL of 10 fingers) at nine corners | 99.0 to 212.1 mV | brown-out at no load carries VOUT to 2.57 V, turn_on_overshoot 761 mV |
| 24 | attempt 23 with a bias-ready pull-up on G (VIN 1 V still biases the cell at ff_cold) | vout_peak 2.32 and 2.54 V | no change: the detector must watch VIN itself |
| 25 | attempt 23 with the VIN detector holding G at VIN and OTA A's output low | vout_peak 2.13 to 2.24 V at the cold corners | G's rise with VIN lifts VOUT through Cc and CF |
| 26 | attempt 25 with MDV discharging VOUT, and VLB slowed by CVB | vout_peak 1.98 to 2.11 V at ff_cold and sf_cold | the two paths cycle while VIN falls at 0 pF |
| 27 | attempt 26 with MGPDL of 3, 5 or 7 fingers | 3 fingers: vout_peak 1.911 V, undershoot 110.0 to 227.1 mV | 3 fingers kept (this section) |

The undershoot therefore stays open in signoff/pending with its best figure of this circuit, 227.1 mV at worst.
The attempts show two limits of the circuit as built. At 0 pF the row needs an answer within a few ns of the
edge's start, which no path through an OTA gives, and the droop detectors that answered in time (attempt 12)
made the two paths cycle, because a firing that the detector starts is not stopped by a level. At every corner a
level trip that meets its offset budget also fires too far below VOUT's target at the hot corners. The overshoot
and vout_peak_load_step rows fail on the release, which part B of the fast path redesign addresses.

### 7.8 Turn-on switch

With the fast OTAs on VOUT, OTA A no longer pulls G down at turn-on, so each EN turn-on followed the EA's slew
alone: 8.18 us at ss_cold against the 5 us of enable_time. An ngspice transient of the turn-on at ss_cold, VIN
2.7 V and 10 mA shows three phases: G falls from VIN to M0's threshold in 2.1 us while VOUT stays near 0 V, VOUT
then rises at the EA's slew of about 0.35 V/us for 4 us, and OTA A fires only for the last 1.2 us. The first
phase is the EA's output current, about 6 uA at ss_cold, into the 13.5 pF at G (Cc 8 pF, C_f 4 pF and 1.5 pF of
M0's gate, 0.81 fF/um over 1800 um from `figlio gmid query` at ss_cold), 0.42 V/us. Meanwhile Cc and C_f carry the same current out of VOUT, which at C_L 0 only the
divider and the drain junctions hold, so VOUT fell to -468 mV (sf_cold, VIN 3.6 V, 0 pF).

The turn-on switch shortens the first phase and gives that charge a path that does not leave VOUT. It is drawn in
the top cell, in g5v0d10v5 devices:

| device | size | connection | role |
|---|---|---|---|
| MKW | nfet 5/4 um | G to KE, gate KON | pulls G towards VOUT while KON is high |
| MKE | nfet 5/0.5 um | KE to VOUT, gate EN_HV | keeps the path open while EN is low |
| MKN | nfet 1/0.5 um | KON to VSS, gate VOUT | pulls KON low once VOUT passes its threshold |
| MKP | pfet 1/0.5 um | VIN to KON, gate EN_HV | sets KON at VIN while EN is low |
| MKL | pfet 0.5/4 um | VIN to KON, gate PB | holds KON high after a brown-out or a VIN ramp with EN high |

While EN is low, MKP holds KON at VIN, MPOFF holds G at VIN and MDIS holds VOUT at VSS; MKE is off, so no current
flows from G to VOUT. When EN rises, MKW (with MKE) pulls G towards VOUT. The current leaving G through MKW enters
VOUT, while Cc and C_f take the current of G's fall out of VOUT, so VOUT is no longer pulled below VSS. Once M0
conducts and VOUT passes MKN's threshold (about 0.9 V at ss_cold), MKN pulls KON low and the path is off; the
EA and OTA A take VOUT the rest of the way, as before. In regulation only MKL's current flows, through MKN.
After a brown-out with EN high, MDV discharges VOUT, MKL raises KON again, and the switch acts on VIN's return
after the VIN detector lets G go.

Hand figures at ss_cold, VIN 2.7 V: MKW at V_GS = V_DS = 2.7 V carries 49.5 uA/um, 248 uA for its 5 um
(`figlio gmid query --kit sky130 --corner ss_cold --device nfet --w 5 --l 4 --vgs 2.7 --vds 2.7 --vsb 0`), about
40 times the EA's output current. It falls as G nears VOUT; at a mean of about 150 uA the 0.93 V from VIN to M0's
threshold across 13.5 pF takes 13.5 pF x 0.93 V / 150 uA = 0.08 us. The transient of the design with the switch gives
0.09 us for that fall (2.1 us without it).

The attempts below continue the numbering of section 7.7. Attempts 28 to 30 were ngspice runs of the eight EN
turn-ons of the enable bench (VIN 2.7 and 3.6 V, 0 and 10 mA, 0 and 100 pF, first and repeated) at ss_cold with
the kit's high resistors and capacitors, on the netlist of commit 346e966 with devices added by a script outside
the repository; attempt 30 also at tt, ss_hot, ff_cold and ff_hot. Attempt 31 is `signoff run
signoff/ldo_sky130.toml` on a copy of the netlist and benches of commit 24bac0b, before its configuration gained
the row vout_lowest; the lowest VOUT is the least vout_lowest_mv that the enable bench printed there.

| attempt | change | enable time, worst at ss_cold | lowest VOUT | notes |
|---|---|---|---|---|
| 28 | a sink from G to VSS through an NMOS on KON and a limit on NB of 4 or 8 fingers of 5/4 um, or 2 fingers of 5/0.5 um | 6.85, 6.06 and 4.65 us | -501, -651 and -726 mV | the sink's charge still leaves VOUT through Cc and C_f |
| 29 | MKW (1/4 um) from G to VOUT through MKE, with MKN, MKP and MKL (0.5/4 um) | 4.55 us | -185 mV | |
| 30 | MKW of 5/4 um (this section), or of 5/0.5 um with MKL of 0.5/20 um | 4.09 and 4.75 us | -2.0 and -2.0 mV | 5/4 um kept; at most 3.57 us at the four other corners, with at most 1.7 mV of turn-on overshoot |
| 31 | attempt 30 at the nine corners | 4.10 us (ss_cold) | -12.5 mV (sf_cold) | every other row as in section 7.7 |

A tail M9 of 5 or 6 fingers (6.8 or 5.85 us, section 7.7) would have met neither the row nor the quiescent current.
The table below gives the worst value of each row over the nine corners from attempt 31 (spec/table.md), beside
those of section 7.7.

| row | limit | with the turn-on switch | corner | section 7.7 |
|---|---|---|---|---|
| enable_time | 5 us | 4.10 us | ss_cold | 8.18 us, missed |
| vout_lowest (own row) | -300 mV min | -12.5 mV | sf_cold | -468 mV, no row |
| turn_on_overshoot | 100 mV | 58.4 mV | sf_hot | 54.4 mV |
| vout_peak (own row, enable) | 1.95 V | 1.911 V | sf_cold | 1.932 V |
| quiescent | 60 uA | 56.37 uA | ff_hot | 56.13 uA |
| phase_margin | 45 deg min | 53.81 deg | ff_hot | 53.82 deg |
| undershoot | 100 mV | 227.2 mV, missed (least 111.0 mV) | fs_hot | 227.1 mV, missed |
| overshoot | 100 mV | 256.7 mV, missed (least 105.6 mV) | ss_hot | 256.7 mV, missed |
| vout_peak_load_step (own row) | 1.95 V | 2.059 V, missed | ss_hot | 2.059 V, missed |
| settled_ripple (own row) | 10 mV | 0.54 mV | ss_hot | 0.54 mV |
| injectors_off (own row) | 0.3 V | 0.126 V | fs_hot | 0.126 V |
| load_regulation | 1 mV/mA | 0.382 mV/mA | fs_hot | 0.382 mV/mA |
| line_regulation | 5 mV/V | 0.551 mV/V | fs_hot | 0.551 mV/V |
| vout_accuracy | +-18 mV | 4.09 mV | fs_hot | 4.09 mV |
| en_current (own row) | 500 nA | 71.9 nA | sf_cold | 71.9 nA |
| shutdown_current (stretch) | 100 nA | 33.2 nA | fs_hot | 32.8 nA |

The largest core_stress_v is 1.911 V (sf_cold). The own row vout_lowest bounds the lowest VOUT of each EN turn-on
at -300 mV, the usual absolute-maximum rating of a CMOS pin below ground, under which the junctions of VOUT's
n-diffusions and of the core devices' n-wells to the substrate stay off. The own fault turn_on_switch_removed
leaves MKW out and must fail that row. A `signoff run signoff/ldo_sky130.toml` on a copy of the tree of commit
24bac0b, with the fault listed once for vout_lowest and once for enable_time, caught it by both: -467.9 mV at
sf_cold and 8.18 us at ss_cold, and the clean-clone CI of commit e10e126 caught it by vout_lowest (-462.9 mV at
sf_cold). There its enable bench at nine corners took 19.5 minutes of CI's two cores and the faults stage 2174 s,
which with the rest of CI passed the hour, so the fault now runs with `--release` only.

### 7.9 Load-following release

The release of the load pulse is the other half of the fast path redesign. This section covers its first part:
MPD's firing current follows the load that M0 carried. The bias with less spread, a sense device into the EA's
tail, the hand model of the release and the paths' asymmetry are not built yet (signoff/pending).

MSD is 11 fingers of M0's own 10/0.5 um pfet_g5v0d10v5 with their gates on G, 1/16 of M0, drawn from VIN into
NP beside M25L. When INV2 fires, M25 passes M25L's current and MSD's share of M0's current into MRD, and MPD sinks
8 times that from VOUT. At the release M0 still carries the 10 mA of the load, so MPD's firing current starts
near 0.49 of it and falls as MGPU and the EA turn M0 off; with M25 off, NP stands at VIN and MSD draws nothing.
MSDOFF (pfet 1/0.5 um on EN_HV) holds NP at VIN while EN is low. Without it, the dc bench's operating point with
EN low left NP floating at 3.09 V at ss_cold and VIN 2.7 V, with 31.6 uA from VIN.

The attempts below continue the numbering of section 7.8. Attempts 32 to 34 were ngspice runs of the load_step
bench on the netlist of commit 5dca12d with MSD added by a script outside the repository, at ss_hot, tt, ff_cold
and ss_cold (attempt 34 also at ff_hot), with the kit's high or low resistors and capacitors at the slow and fast
corners. Attempt 35 is `signoff run signoff/ldo_sky130.toml --only spec` on the tree of the commit that adds this
section.

| attempt | MSD | overshoot, worst | notes |
|---|---|---|---|
| 32 | 2 or 4 fingers (1/90, 1/45 of M0) | 246.5 and 235.4 mV (ss_hot, 2.7 V, 0 pF) | 257.1 mV without MSD in the same runs |
| 33 | 11 fingers (1/16) | 184.7 mV (ss_hot, 2.7 V, 0 pF) | no cycle: settled ripple at most 0.64 mV |
| 34 | 16 or 22 fingers (1/11, 1/8) | 181.6 mV (ss_hot) and 223.5 mV (ff_hot) | 22 fingers overshoot more at 0 pF, where MPD's sink passes the load |
| 35 | 11 fingers with MSDOFF, nine corners | 199.9 mV (fs_hot, 3.6 V, 0 pF) | 11 fingers kept; table below |

The table below gives the worst value of each row that changed over the nine corners from attempt 35
(spec/table.md), beside those of attempt 31 (section 7.8). The rows not listed are within 0.3 % of section 7.8.

| row | limit | with MSD | corner and case | section 7.8 |
|---|---|---|---|---|
| overshoot | 100 mV | 199.9 mV, missed (least 76.0 mV) | fs_hot, 3.6 V, 0 pF | 256.7 mV (ss_hot, 2.7 V, 0 pF) |
| undershoot | 100 mV | 230.9 mV, missed (least 111.7 mV) | fs_hot, 2.7 V, 100 pF | 227.2 mV (fs_hot, 2.7 V, 100 pF) |
| vout_peak_load_step (own row) | 1.95 V | 2.004 V, missed | fs_hot | 2.059 V |
| turn_on_overshoot | 100 mV | 79.3 mV | sf_hot | 58.4 mV |
| phase_margin | 45 deg min | 53.57 deg | ff_hot | 53.81 deg |
| settled_ripple (own row) | 10 mV | 0.69 mV | ss_hot | 0.54 mV |
| vout_lowest (own row) | -300 mV min | -11.3 mV | sf_cold | -12.5 mV |

The largest core_stress_v is 1.911 V (sf_cold), as in section 7.8.

MSD loads G with 6 % more gate capacitance, which costs 3.7 mV of undershoot at fs_hot and 100 pF; the undershoot
is therefore 3.7 mV worse than part A of the redesign left it. The overshoot at 0 pF stays above 100 mV because
VOUT rises within the first tens of ns of the release, before OTA B fires, as the undershoot does on the rise
(section 7.7).

The dc bench prints the ground current at 10 mA, i_ground_ua, what VIN supplies beyond the load, beside the
quiescent current iq_ua, because the letter's figure of merit takes the quiescent current only. In attempt 35
(which printed it as i_gnd_ua, a name that ngspice's echo prints without spaces) it is 56.34 uA at ff_hot and VIN 3.6 V against 56.37 uA of quiescent current, and within 0.1 uA of it at every corner:
no branch of the cell follows the load in steady state, since MSD conducts only while INV2 fires.

`bash scripts/pulse_train.sh` runs 20 pulses of 0-10-0 mA back to back (1 us edges, 3 us plateaus) at VIN 2.7 V
and 0 pF, followed by 6 us at 0 mA, at ss_hot and ff_cold, outside CI. On the tree of the commit that adds this
section it printed the figures below; the two paths do not cycle after twenty releases.

| corner | undershoot, first and 20th pulse | overshoot, first and 20th pulse | peak-to-peak VOUT over the last 2 us |
|---|---|---|---|
| ss_hot | 223.2 and 221.8 mV | 184.4 and 184.4 mV | 0.67 mV |
| ff_cold | 135.9 and 135.3 mV | 126.0 and 126.0 mV | 0.006 mV |

### 7.10 Bias with less spread, INVB and the hand model of the release

The bias of figlio_ldo on SKY130 no longer sets its current by a beta multiplier. The loop MA1 to MA4 (a PMOS
pair in its own well with an NMOS mirror, tail MAT on PB) forces VR to VREF through the native follower MNF
(nfet_05v0_nvt, 5/2 um), and the current VREF/R of the mix flows through MNF into the diode MP1 on PB, which
MP2 copies into MN1 on NB. RBH is 11 segments of res_high_po, 1 um wide and 1022 squares in all, and RBX is 56
squares of res_xhigh_po, a quarter of the mix at the nominal corner and 27 C. MNF is native because A must stand
one VGS above VR below the pair's common source: a nfet_g5v0d10v5 of 10/2 um at 2.4 uA with its source at 0.9 V
needs 1.26 V at ss_cold, the pair itself only 1.30 V, while MNF needs 0.43 V. CA (10/10 um MiM) holds the loop's
output A. The start-up branch of the beta multiplier (CS, MS1 to MS4) is kept: its kick from EN_HV draws current
through MP1 and MN1, which opens MAT. MAO holds A low while EN is low, and MFS, at the foot of the mix, opens it,
because MNF still conducts some 100 nA at VGS 0 V and 125 C. Drawn between PB and MNF, MFS let the dc bench's
operating point at ss_hot, VIN 2.7 V and 10 mA settle on a false state with PB and VR below VSS and VOUT 172 mV
high, under the kit's ngspice initialisation (ngbehavior hsa) that signoff uses; at the foot of the mix it
does not.

The hand model takes the current as VREF over the mix at each corner from the sheet resistances and temperature
terms of the two bodies (`figlio hand --kit sky130`). A quarter of res_xhigh_po, whose card has a temperature
coefficient of -2.5e-3/K against +0.5e-3/K of res_high_po, puts the largest current at ff_hot (2.4 uA, the
design's bias_a) and the least at ss_cold, 1.38 times apart. The beta multiplier that it replaces spread 2.37 times
in the same model. [reference] in designs/sky130/hand.toml bounds the spread at 1.45, and a mix that spreads
more is refused with one line (tests/test_bias.py). ngspice applies no temperature coefficient to the body of
res_xhigh_po, whose resistance is an expression of its own voltage (tests/misses.md), so the simulated current
peaks at ff_cold instead. The table below gives the current of the committed cell, read by a 0 V source at the
foot of the mix, from `pytest tests/test_bias.py -k committed_reference -s` on the tree of the commit that adds
this section. The hand figure stands within 10 % of ngspice at every corner, and 8 to 9 % high at 125 C for the
reason above.

| corner | hand model | ngspice | hand over ngspice |
|---|---|---|---|
| tt | 2.036 uA | 1.978 uA | 1.029 |
| ss_cold | 1.739 uA | 1.786 uA | 0.974 |
| ss_hot | 1.806 uA | 1.671 uA | 1.081 |
| ff_cold | 2.342 uA | 2.353 uA | 0.995 |
| ff_hot | 2.400 uA | 2.201 uA | 1.090 |
| sf_cold, fs_cold | 1.990 uA | 2.022 uA | 0.984 |
| sf_hot, fs_hot | 2.052 uA | 1.891 uA | 1.085 |

In ngspice the bias spreads 1.41 times, from ss_hot to ff_cold. The slow corners gain most: at ss_cold the bias
is 0.76 of its largest value against 0.42 before, and the enable time falls from 4.10 us (ss_cold) to 3.63 us
(ss_hot). The quiescent current now peaks at ff_cold, where the bias and the divider are both largest, at 57.59 uA
against 56.37 uA at ff_hot before; the ground current at 10 mA is within 0.04 uA of it at every corner (57.57 uA
at ff_cold, VIN 3.6 V).

OTA B's output rises only to the common source of its pair, 1.0 to 1.3 V, so the ratioed inverter INVB, a
1/0.5 um MB1 against the weak MB2, left GPU between 0.5 and 1.2 V for hundreds of ns after OTA B fired: M24 stayed
half on against M25, and MSD passed 2 to 3 % of M0's current into MRD rather than 1/16. MB1 is now four fingers.
The attempts below continue the numbering of section 7.9. Attempts 37 to 42 are ngspice runs of the benches of
attempt 36 (signoff's decks, with the kit's initialisation) with the change made in the netlist by a script
outside the repository, at ff_hot and ss_hot (ac), fs_hot and ss_hot (load_step) and ff_cold (dc). Attempts 36
and 40 are `signoff run signoff/ldo_sky130.toml --only spec` at the nine corners.

| attempt | change | overshoot, fs_hot and ss_hot | notes |
|---|---|---|---|
| 36 | the VREF/R bias, nine corners | 198.4 and 188.7 mV | undershoot 232.6 mV, quiescent 57.59 uA (ff_cold), enable 3.63 us, PM 53.32 deg |
| 37 | a sense PMOS on G into the EA's tail M9, 2/0.5 um (1/900 of M0) | 228.2 and 170.5 mV | the EA slews faster at ss_hot, but overshoots more at fs_hot and 3.6 V |
| 38 | the same, 5/0.5 um (1/360) | 220.1 and 173.5 mV | PM 53.13 deg |
| 39 | MB1 of 2 fingers | 163.9 and 188.5 mV | |
| 40 | MB1 of 4 fingers, nine corners | 150.6 and 188.1 mV | kept; table below |
| 41 | MB1 of 8 fingers | 152.2 and 187.5 mV | no further gain |
| 42 | attempt 40 with the sense PMOS of attempt 37 | 156.3 and 171.3 mV | the dc operating point at ff_cold, VIN 2.7 V and no load settles at 570.8 uA from VIN; not kept |

At ss_hot, VIN 2.7 V and 0 pF, OTA B's output passes 0.7 V 342 ns into the 1 us release, GPU falls through 1.5 V
62 ns later and PD passes MRD's threshold 91 ns after that, yet with attempt 40 VOUT rises until the load has gone,
1009 ns into the edge: MGPU's limit of four fingers on PB, about 4.8 uA at ff_hot, and the EA's slew cannot turn M0
off as fast as the load falls. The EA's tail sense of the plan helps there (attempt 37) but overshoots more at
fs_hot, so it is not built. Attempts 43 to 46 raise MGPU's limit instead, with the same runs as attempts 37 to 42
(attempt 46 also at tt and ff_cold, and at the cold corners and sf_hot and ff_hot from the netlist of attempt 45).

| attempt | MGPUL | overshoot, worst of the corners run | notes |
|---|---|---|---|
| 43 | 16 fingers | 173.7 mV (fs_hot) | 130.4 mV at ss_hot; a stronger MGPU overshoots at fs_hot and tt |
| 44 | 6 fingers | 156.0 mV (sf_cold, 100 pF) | 154.0 mV at ss_hot |
| 45 | 8 fingers, nine corners | 155.6 mV (sf_cold, 2.7 V, 100 pF) | kept; table below |
| 46 | 10 or 12 fingers | 174.3 and 180.6 mV (sf_cold, 100 pF) | 142.6 mV at ss_hot with 10 |

With twice MGPU's limit the release at 0 pF is over within the edge at the hot corners, and the worst case moves to
100 pF at sf_cold, where a stronger MGPU turns M0 off further than the load needs and VOUT's recovery rings; more
fingers raise it there. The table below gives the worst value of each row that changed over the nine corners from
attempt 45, beside those of attempt 35 (section 7.9). The rows not listed are within 0.5 % of section 7.9.

| row | limit | attempt 45 | corner and case | section 7.9 |
|---|---|---|---|---|
| overshoot | 100 mV | 155.6 mV, missed (least 71.9 mV) | sf_cold, 2.7 V, 100 pF | 199.9 mV (fs_hot, 3.6 V, 0 pF) |
| undershoot | 100 mV | 232.7 mV, missed (least 89.8 mV) | fs_hot, 2.7 V, 100 pF | 230.9 mV |
| vout_peak_load_step (own row) | 1.95 V | 1.957 V, missed | sf_cold | 2.004 V (fs_hot) |
| enable_time | 5 us | 3.65 us | ss_hot | 4.10 us (ss_cold) |
| turn_on_overshoot | 100 mV | 77.8 mV | sf_cold | 79.3 mV (sf_hot) |
| quiescent | 60 uA | 57.59 uA | ff_cold, 3.6 V | 56.37 uA (ff_hot) |
| phase_margin | 45 deg min | 53.32 deg | ff_hot | 53.57 deg |
| vout_peak (own row) | 1.95 V | 1.912 V | ff_cold | 1.911 V (sf_cold) |
| settled_ripple (own row) | 10 mV | 0.38 mV | ss_hot | 0.69 mV |
| vout_lowest (own row) | -300 mV min | -24.9 mV | ss_cold | -11.3 mV (sf_cold) |

Attempt 40 at the nine corners gave 188.1 mV of overshoot (ss_hot, 3.6 V, 0 pF), 1.991 V of vout_peak_load_step
and 3.63 us of enable time, with the other rows as in the table.

The hand model now carries the release (`fast.release`): the load falls over its 1 us edge on the network of the
large-signal droop, OTA B fires its delay after FB crosses its trip, at the slope there, and MGPU and MPD then
act, MPD with M25L's mirrored current plus MSD's share of M0's present current, held on for OTA B's delay after
FB falls back below the trip. It prints overshoot_release_mv with the time of the peak, and ranks ss_hot, VIN
2.7 V and 0 pF worst at 204.7 mV, where load_step gives 143.0 mV (1.43 times; tests/test_ldo_benches.py compares
them within 1.5). It has no term for the ring at 100 pF that sets the bench's worst case. The fast-loop check
gains the load-following share, bounded by what M25 passes, takes M0's answer to each gate step from its current
curve and judges one firing of each path against the other's trip (cycle_margin_mv). At no load and 0 pF it still
finds cycles, the least margin -124.9 mV (fs_cold, VIN 3.6 V), that neither load_step (settled ripple at most
0.38 mV) nor the train of 20 pulses shows, so figlio hand prints the margin and does not refuse on it; the
refusal itself (`fast.check_cycle`) is tested on its own, and the committed design's margin is a listed miss.

`bash scripts/pulse_train.sh` on the tree of the commit that raises MGPU's limit to eight fingers printed the
figures below; the two paths still do not cycle after twenty releases. On the tree of the commit that adds this
section (MGPUL of four) it gave 186.8 mV of overshoot at ss_hot and 105.6 mV at ff_cold, with 0.62 and 0.002 mV
of ripple.

| corner | undershoot, first and 20th pulse | overshoot, first and 20th pulse | peak-to-peak VOUT over the last 2 us |
|---|---|---|---|
| ss_hot | 221.3 and 220.4 mV | 143.2 and 143.2 mV | 0.35 mV |
| ff_cold | 114.1 and 112.4 mV | 106.7 and 106.7 mV | 0.004 mV |

### 7.11 Start-up without an edge

The clean-clone CI of the commit that raises MGPU's limit to eight fingers found the ac bench's operating point at
sf_cold, VIN 2.7 V and no load in a state with the bias at zero current: VOUT at 1.717 V, 0.96 uA from VIN and the
psr_100k stretch figure at -0.20 dB. The start-up pull-up MS3 then mirrored PB, so it switched off together with
the bias, and nothing lifted X unless CS kicked it on an edge of EN_HV. MS3's gate is now ENB: while EN is high
MS3 lifts X whenever MS2, which mirrors NB, carries no current, so a zero-current bias is no operating point.

One finger of 0.5/20 um outdrew MS2 at VIN 3.6 V at tt and at the cold corners: X stood near 2 V, MS1 fed PB, and
the quiescent current at ff_cold, 3.6 V rose to 66.61 uA (`signoff run signoff/ldo_sky130.toml --only spec` on
the working tree). Four fingers in series left X at 24 mV and 57.13 uA, eight at 10 mV. MS3 is eight fingers of
0.5/20 um in series. tests/test_bias.py starts the committed bias cell from its zero state (PB at VIN, NB, X,
A and VR at VSS, EN held high, so CS gives no kick) at the nine corners and both VIN, and asks for the bias
current within 0.7 of the hand figure and X below 0.2 V after 100 us; the single finger fails it at seven
corners. The cell with MS3 on PB also passes that test, so it does not reproduce the state that the whole cell
settled on in the ac bench.

The turn-on overshoot on the VIN routes is sensitive to the start-up branch. The brown-out and the VIN ramp at
no load and 0 pF were run at the nine corners with MS3 as one 5/4 um finger on PB, and with 4, 8 and 16 fingers of
0.5/20 um in series on ENB (signoff's enable decks of this tree, with the EN-edge cases left out and the netlist
changed by a script outside the repository). The worst case moved between 70.8 mV (on PB), 114.0 mV (4), 90.2 mV
(8) and 88.0 mV (16), each at sf_cold, and at ff_cold the brown-out gave 57.6, 78.0, 10.5 and 59.4 mV. MS3 barely
moves the bias during those runs (NB within 1 %), but OTA A sees FB far below its trip while VOUT comes up and
fires MGPD and MPU, so the end of the rise depends on when they fire (design review R3). The start latch of the
plan, which disarms both until FB reaches OTA A's trip, is not built yet. In the whole enable bench the same
case gives 98.03 mV, within the 100 mV row by 2 %.

Rows at the nine corners with eight fingers of MS3, from `signoff run signoff/ldo_sky130.toml --only spec` on the
tree of the commit that adds this section, beside attempt 45 (section 7.10). Rows not listed are within 0.5 % of
attempt 45.

| row | limit | eight fingers of MS3 | corner and case | attempt 45 |
|---|---|---|---|---|
| turn_on_overshoot | 100 mV | 98.03 mV | sf_cold, brown-out, no load, 0 pF | 77.8 mV (sf_cold) |
| quiescent | 60 uA | 56.74 uA | ff_cold, 3.6 V | 57.59 uA |
| vout_peak (own row) | 1.95 V | 1.928 V | ff_cold | 1.912 V |
| vout_lowest (own row) | -300 mV min | -10.3 mV | sf_cold | -24.9 mV (ss_cold) |
| settled_ripple (own row) | 10 mV | 0.37 mV | ss_hot | 0.38 mV |
| overshoot | 100 mV | 155.67 mV, missed (least 71.8 mV) | sf_cold, 2.7 V, 100 pF | 155.6 mV |
| undershoot | 100 mV | 232.62 mV, missed (least 89.8 mV) | fs_hot, 2.7 V, 100 pF | 232.7 mV |
| psr_100k (stretch) | -40 dB | -11.73 dB, missed | ss_hot | -11.5 dB (ss_cold) |
| shutdown_current (stretch) | 100 nA | 33.42 nA | fs_hot | 32.5 nA |

### 7.12 Start latch

The start latch figlio_latch keeps MGPD and MPU disarmed while VOUT comes up (design review R3, R18 and R34). Its
state LS, at VIN while set, drives MLG (1/0.5 um), which holds OTA A's output GPD low, so MGPD stays off and INV1
holds MPU's gate at VIN; OTA B and MPD stay armed.

| part | devices | function |
|---|---|---|
| set | MLE (PMOS on EN_HV), MLV (PMOS on the detector's VLB), 1/0.5 um each | LS to VIN while EN is low or VIN is below the detector's threshold; wins over the reset |
| comparator | MLT (1/4 um on PB), MLA (VREF, 3 fingers of 5/2 um), MLB (FB, 2 fingers), MLC and MLD (5/4 um mirror), MLO and MLL (LA low while EN or VIN is low) | LA rises once FB stands within 17 to 24 mV of VREF, inside OTA A's least trip of 24.7 mV; off with the bias |
| reset | MLS (1/0.5 um on LA) in series with MLR (2 fingers of 5/4 um on NB) | a current of the bias pulls LS low, so an unbiased cell cannot clear the latch |
| state | MLIP and MLIN (inverter to LSB), MLKP (8 fingers of 0.5/20 um in series) and MLKN (0.5/20 um), CL (1 pF MiM on LS) | weak keepers hold LS; CL makes a clear take about 1 us |

The clear is a level, FB above the comparator's threshold while the bias runs, and it is honoured as soon as both
set conditions have ended. Two faults of the first build showed in the runs below. With LA left floating while
EN was low, the latch cleared within 0.4 us of EN's edge; MLO and MLL now hold LA low. With LA held low but no
CL, LA rose for a moment as the comparator's tail started before its mirror did, and the latch cleared at once on
EN's edge at sf_hot, VIN 3.6 V and 0 pF, where OTA A then fired and VOUT overshot by 80.9 mV in signoff's enable
bench; with CL the same case peaks at the settled VOUT.

The comparator's threshold, where LA passes 1 V, comes from a dc sweep of FB on figlio_latch with figlio_en and
figlio_bias at the nine corners and VIN 2.7 and 3.6 V (a deck outside the repository, on the tree of the commit
that adds this section, with VR set near VREF by a .nodeset, since the bias alone otherwise settles on the
state of tests/misses.md at ff_cold, 3.6 V): 17.5 to 17.9 mV below VREF at the cold corners, 19.8 mV at tt and
22.4 to 23.6 mV at the hot corners, within 0.2 mV between the two VIN. At fs_hot and 3.6 V the sweep, run after
the one at 2.7 V, gave 238.8 mV; operating points of their own at FB 0.875 and 0.880 V put LA at 0.82 and 1.37 V
there, in line with the others. With MLA of four fingers the threshold was 30.2 to 41.7 mV, past OTA A's trip.

`bash scripts/latch_routes.sh` on the tree of the commit that adds this section printed the table below, at no
load and C_L 0. The latch clears once FB has settled, MGPD's gate GPD stays below 9 mV and MPU's source-gate
voltage below 0.12 V while the latch is set, and the latch ends cleared on every route.

| corner | route | LS clears at | FB below VREF then | GPD while set, most | VIN - PU while set, most | LS at the end | VOUT after the route's start, most |
|---|---|---|---|---|---|---|---|
| ss_cold | EN edge at 2.01 us, VIN 2.7 V | 5.995 us | 0.72 mV | 6.6 mV | 0.9 mV | 11 uV | 1.8011 V |
| ff_hot | EN edge at 2.01 us, VIN 2.7 V | 4.717 us | 1.14 mV | 8.7 mV | 7.1 mV | 3 uV | 1.8036 V |
| ss_cold | VIN 0 to 3.6 V in 5 us, EN high | 9.138 us | 0.06 mV | 3.6 mV | 36.9 mV | 16 uV | 1.8011 V |
| ff_hot | VIN 0 to 3.6 V in 5 us, EN high | 7.578 us | -0.30 mV | 7.1 mV | 52.1 mV | 5 uV | 1.8040 V |
| ss_cold | brown-out to 1 V from 5 to 12 us, EN high | 16.728 us | 0.05 mV | 3.6 mV | 117.4 mV | 12 uV | 1.8011 V |
| ff_hot | brown-out to 1 V from 5 to 12 us, EN high | 15.608 us | -0.30 mV | 7.1 mV | 16.3 mV | 5 uV | 1.8040 V |

The VIN detector's threshold as first built, from `bash scripts/vdet_threshold.sh` (VIN ramped from 0 to 3.6 V in
200 us and back with EN high), beside the hand model (`figlio hand --kit sky130`, figlio.design.vdet: MVD's diode voltage
at the current of RVD, plus the gate at which MVN outdraws RVL at VL = VIN / 2). tests/test_vdet.py compares the
two at tt and ss_cold within 3 %, with the hand figure at the sheet resistance of 27 C, because ngspice applies
no temperature term to res_xhigh_po (tests/misses.md). The rise and the fall differ by 8 to 12 mV, the lag of a
ramp of 18 mV/us; the detector has no hysteresis of its own.

| corner | VIN rising | VIN falling | hand model (card's temperature term) |
|---|---|---|---|
| tt | 1.768 V | 1.758 V | 1.795 V |
| ss_cold | 2.064 V | 2.052 V | 2.067 V |
| ff_hot | 1.351 V | 1.344 V | 1.428 V |

Over the nine corners the hand model gives 1.428 V (ff_hot) to 2.067 V (ss_cold), below the least VIN of 2.7 V at
the slowest corner. At the hot corners the detector lets go below the VIN at which the bias and the EA can hold
FB, about 1.9 V; the latch then stays set by its level clear, because the comparator needs the bias and FB, so
the turn-on still waits for FB. The plan asks for a threshold above that voltage at every corner, which this
detector, a PMOS diode and an NMOS threshold spreading 0.64 V over the corners, did not give. Section 7.17
adds a comparator against VREF that sets the threshold at every corner.

Rows at the nine corners with the latch, from `signoff run signoff/ldo_sky130.toml --only spec` on the tree of the
commit that adds this section, beside section 7.11. Rows not listed are within 0.5 % of section 7.11.

| row | limit | with the latch | corner and case | section 7.11 |
|---|---|---|---|---|
| turn_on_overshoot | 100 mV | 2.52 mV | ff_hot | 98.03 mV (sf_cold, brown-out) |
| enable_time | 5 us | 4.46 us | ss_hot | 3.66 us |
| quiescent | 60 uA | 57.14 uA | ff_cold, 3.6 V | 56.74 uA |
| vout_lowest (own row) | -300 mV min | -8.95 mV | sf_cold | -10.3 mV |
| settled_ripple (own row) | 10 mV | 0.42 mV | ss_hot | 0.37 mV |
| undershoot | 100 mV | 233.71 mV, missed (least 91.3 mV) | fs_hot, 2.7 V, 100 pF | 232.62 mV |
| overshoot | 100 mV | 156.61 mV, missed (least 72.5 mV) | sf_cold, 2.7 V, 100 pF | 155.67 mV |
| shutdown_current (stretch) | 100 nA | 33.59 nA | fs_hot | 33.42 nA |

The enable time grows by 0.8 us because MGPD and MPU no longer speed the EN turn-on: VOUT now rises at the EA's
slew and the turn-on switch's pull alone. MLG's drain adds to GPD's load, and the undershoot grows by 1.1 mV.
load_step now also pulses after a VIN ramp and after a brown-out with EN high, at VIN 3.6 V and C_L 0 (section
7.3). In `signoff run signoff/ldo_sky130.toml --only spec` on the tree of the commit that adds those cases, both
gave the undershoot and overshoot of the EN-edge case at VIN 3.6 V and 0 pF within 0.1 mV at every corner, and no
row's worst value changed (undershoot 233.70 mV at fs_hot, overshoot 156.58 mV at sf_cold, settled ripple
0.42 mV, vout_peak_load_step 1.9577 V). `bash scripts/route_pulse.sh` on the tree of commit 87df401 runs the same
0-10-0 mA pulse 10 us after each route, outside CI, and prints the latch and OTA A's output as well:

| corner | LS at the pulse | undershoot, EN edge / VIN ramp / brown-out | overshoot, all three routes | GPD during the rise, most |
|---|---|---|---|---|
| ss_cold | 29 to 32 uV | 129.66 / 129.65 / 129.65 mV | 95.82 mV | 1.533 V |
| tt | 7 to 9 uV | 156.13 / 156.13 / 156.12 mV | 107.11 mV | 1.329 V |
| ff_hot | 5 to 6 uV | 195.14 / 195.14 / 195.14 mV | 141.58 mV | 1.075 V |

On every route the latch has cleared before the pulse and OTA A drives MGPD's gate past 1 V, and the pulse gives
the same undershoot and overshoot within 0.01 mV as after the EN edge. The fault latch_stuck_set
(tests/faults/sky130/latch_stuck_set.patch) cuts the latch's reset, so the latch stays set after the turn-on that
begins each load_step case. `signoff sim signoff/ldo_sky130.toml load_step --schematic --corner C` on a patched
copy of this tree gave 180.6 to 209.6 mV of undershoot at tt, against 125.2 to 156.5 mV intact, and 250.4 to
289.1 mV at fs_hot, against 223.7 to 233.7 mV. With the undershoot row missed at every corner the fault cannot
turn it from passing to failing, so it runs with --release only and stays listed in signoff/pending.

`bash scripts/pulse_train.sh` on the tree of commit 87df401 printed,
for the first and the 20th pulse, 223.9 and 222.9 mV of undershoot and 141.6 mV of overshoot at ss_hot, with
0.36 mV of ripple after the train, and 112.5 mV, 109.5 mV and 0.002 mV at ff_cold: with the latch the two paths
still do not cycle after twenty releases.

### 7.13 Mismatch bench

The mismatch bench (templates/sky130_mismatch.sp.j2, rendered to benches/sky130/mismatch.sp by `figlio views
--kit sky130`) runs once for each of signoff's 40 fixed-seed mismatch samples at tt and VIN 3.6 V (design review
R13 and R20). A run keeps its sample across every analysis, so all its figures are of one part:

- an operating point at no load: iq_ua (the row quiescent_mismatch) and vout_error_mv (the stretch row
  vout_offset);
- an operating point at a steady 10 mA: gate_drive_v, the largest of v(GPD), v(PD), VIN - v(PU) and VIN - v(GPU),
  as load_step prints it, judged by the own row injectors_off_mismatch to the 0.3 V of injectors_off;
- the loop opened at 10 mA: VSNS is tied to VOUT through a 0 V source, and a 1 mOhm resistor then joins VOUT to a
  source at VOUT's 10 mA value, so that the source on VSNS moves FB while OTA A's and OTA B's supply stays where
  it was. VSNS is ramped 0.12 V down and then up in 24 us each (5 mV/us, 0.25 mV in an OTA delay of 50 ns),
  and trip_a_mv and trip_b_mv are the distances from VOUT at no load, the level from which undershoot and
  overshoot are measured, at which GPD and OB cross half of VOUT, the mid-swing at which the hand model and
  tests/test_ldo_benches.py take each OTA's trip. The own rows trip_a_mismatch and trip_b_mismatch hold 3
  sigma about the mean of the 40 samples between 10 mV, the drop that the load_regulation limit allows at
  10 mA, and 100 mV, the undershoot and overshoot limits. A sample that does not fire within the ramp gives no
  value, and the row fails.

A dc sweep of VSNS for the same search needed gmin stepping at every point once the EA's output had railed (7 min
51 s for one run), so the search is a slow transient (6.4 s of one core a run, over the 40 samples at tt). The start latch is bistable in an operating
point, and the bench starts it cleared (.nodeset of LS at 0 V) with VR at VREF. At fs_hot one sample's operating
point still landed on a non-physical state, VR at -1.28 V and PB below VSS with 3.67 mA from VIN (sample 32 of
40, in ngspice's hs a compatibility mode as signoff runs it; without that mode the same deck found the working
state). The bench therefore prints no figure and exits non-zero when VR stands more than 50 mV from VREF or PB
below VSS (tests/test_ldo_benches.py plants PB at -0.5 V), so such a sample fails its rows rather than passing or
missing them with a current that no part draws.

`signoff run signoff/ldo_sky130.toml --only spec` on the tree of the commit that adds this section gives, at tt on
the schematic:

| row | limit | 40 samples | worst sample or bound |
|---|---|---|---|
| quiescent_mismatch | 60 uA | 45.42 to 50.71 uA, sigma 1.29 uA | 50.71 uA (sample 11) |
| injectors_off_mismatch (own row) | 0.3 V | 0.087 to 0.201 V, sigma 0.023 V | 0.201 V (sample 31) |
| trip_a_mismatch (own row) | 10 to 100 mV, 3 sigma | 36.7 to 80.7 mV, sigma 9.5 mV | 30.0 to 87.0 mV |
| trip_b_mismatch (own row) | 10 to 100 mV, 3 sigma | 31.6 to 86.1 mV, sigma 11.2 mV | 24.8 to 91.9 mV |
| vout_offset (stretch) | -18 to 18 mV, 3 sigma | -7.54 to 11.49 mV, sigma 3.94 mV | -10.0 to 13.6 mV |

Without mismatch the same bench gives trip_a_mv 59.8 mV and trip_b_mv 56.3 mV at tt (`signoff sim
signoff/ldo_sky130.toml mismatch --schematic --corner tt --samples 0`). OTA A's sigma of 9.5 mV at VOUT is 4.75 mV
at FB, against the hand model's 2.24 mV for the EA and 4.87 mV for OTA A at their worst corners
(`figlio hand --kit sky130`, ea_sigma_mv and ota_a_sigma_mv; tests/test_ldo_benches.py compares each with 40
samples of the cell alone at tt).

The specification runs its samples at tt only. At fs_hot the bench without mismatch finds OTA A firing with VSNS
122.3 mV below VOUT's no-load value (OTA B 84.9 mV above), and 39 samples there (`signoff sim signoff/ldo_sky130.toml mismatch --schematic
--corner fs_hot --samples 40` on a copy with the ramp widened to 0.3 V, before the bias check above) gave 90.2 to
149.7 mV, 121.3 mV mean and 13.6 mV sigma, and OTA B 61.5 to 113.7 mV. At fs_hot OTA A's output on the 1.8 V core
devices tops out at 0.95 V: GPD passes 0.2, 0.5 and 0.7 V with VSNS 29.5, 49.2 and 61.3 mV below VOUT, and half
of VOUT only at 122 mV, while the built-in trip of the 6:4 pair grows to 58.8 mV at FB in the hand model. That is
a listed miss (tests/misses.md) and figlio:plan:trip_at_hot_corners in signoff/pending, and it bounds the
undershoot at fs_hot from below whatever the speed of the path.

Three more attempts at the undershoot, after the start latch had lifted the brown-out limit on MGPD's strength
(section 7.7), continue the numbering of sections 7.5 to 7.10. Each is `signoff sim signoff/ldo_sky130.toml
load_step --schematic --corner C` on a copy of this tree with the netlist or the sizing changed by a script
outside the repository; none was kept.

| attempt | change | undershoot | overshoot | notes |
|---|---|---|---|---|
| 47 | MGPDL of 12 fingers in place of 3 | 192.8 to 218.8 mV at fs_hot (223.7 to 233.7 built) | 83.2 to 142.8 mV at fs_hot | MGPD's source stays within 50 mV of VSS, so MGPDL no longer limits; GPD peaks at 1.01 V and OTA A's slew and MGPD's own drive do |
| 48 | divider taps for the OTAs (R1 and R2 split 13.9 and 13.0 um from FB), pairs of 5:5 in place of 6:4 | not run | not run | trip without mismatch 71.1 mV at tt, 67.7 mV at ss_cold, 87.5 mV at ff_hot and 108.7 mV at fs_hot: the taps take out the pair's ratio but not the output's swing at fs_hot |
| 49 | two core inverters on VOUT (1/0.5 um NMOS, 1/0.5 and 2/0.5 um PMOS) from GPD to MGPD's gate, MGPDL of 3 or 20 fingers | 3: 204.9 to 214.0 mV at fs_hot, 119.1 to 154.6 mV at tt; 20: 133.5 to 196.4 mV and 97.1 to 135.8 mV | 3: 83.1 to 136.7 mV at fs_hot; 20: 134.4 to 247.3 mV at fs_hot and 232.9 to 420.2 mV at tt, vout_peak_load_step 2.22 V | a full-swing MGPD pulls G past M0's need, and the release overshoots |

Attempt 49 shows the trade of the circuit: a pull-down of G strong enough to follow the 100 pF droop within
its 45 ns leaves G too low when the edge ends, and the overshoot row and the 1.95 V of the core devices fail
before the undershoot is met.

### 7.14 Figure of merit

`figlio fom --run build/signoff/ldo_sky130 --kit sky130` computes the letter's transient figure of merit, K C_TOT
dV I_Q / I_LOAD^2, from a signoff run folder at tt (figlio.fom.design_fom). dV is the largest sum of undershoot and
overshoot of one load_step case at each C_L, read from the run's load_step log in the order of the cases of
benches/sky130/load_step.sp, which the tool reads from the deck's alter lines; I_Q is the largest iq_ua of the dc
log at tt (VIN 2.7 and 3.6 V); I_LOAD is 10 mA and K is 1 for the 1 us edges. C_TOT is C_L plus the plate
capacitance of every MiM capacitor of figlio_ldo's hierarchy in designs/sky130/figlio_ldo.spice at the kit's
2 fF/um2 without its edge term: Cc, CF, CFF, CX, CD, CS, CA, CVB and CL, 19.14 pF. tests/test_fom.py compares the
figure of a small run folder, deck and netlist with a hand calculation, and the committed netlist's plate area
with the sum of the plate sizes of its capacitors; it checks that a missing or garbled log, deck or netlist raises
an error naming what is wrong, and that the command stops with one line when --kit is missing.

On the run of section 7.13 (`signoff run signoff/ldo_sky130.toml --only spec` on the tree of the commit that adds
this section):

| C_L | C_TOT | dV at tt | I_Q at tt | FOM | the letter |
|---|---|---|---|---|---|
| 0 pF | 19.14 pF | 268.8 mV (VIN 2.7 V) | 48.08 uA | 2475 fs | 12.19 fs |
| 100 pF | 119.14 pF | 208.0 mV | 48.08 uA | 11920 fs | |

By hand at 0 pF: 19.14 pF x 268.8 mV x 48.08 uA / (10 mA)^2 = 2.474 ps. The letter's figure takes 100 mA through
5 pF with 243.8 uA; its I_LOAD^2 alone makes it 100 times smaller at the same capacitance, swing and current.

### 7.15 Runs outside CI: duty cycling and the crossing run

`bash scripts/duty_cycle.sh` (on the tree of the commit that adds this section, 18.5 minutes on two cores) switches
figlio_ldo on five times in a row at each off time: EN high, load_step's 0-10-0 mA pulse 8.5 us later, EN low 1
us after the pulse, then EN low for the off time, at VIN 2.7 V. Per turn-on it prints the highest VOUT between EN's
edge and the pulse above VOUT at the pulse's start, that VOUT, and the pulse's undershoot and overshoot as
load_step takes them. Over the five turn-ons of each run:

| corner | off time | C_L | turn-on overshoot, most | VOUT at the pulse | undershoot | overshoot |
|---|---|---|---|---|---|---|
| tt | 0.5, 2, 20, 200 us | 0 | 0.002 mV | 1.8016 V | 156.80 to 156.82 mV | 110.06 mV |
| tt | 0.5, 2, 20, 200 us | 100 pF | 0.463 mV | 1.8016 V | 126.52 to 127.26 mV | 81.14 mV |
| ss_cold | 0.5, 2, 20, 200 us | 0 | 0.002 mV | 1.8011 V | 130.46 to 130.47 mV | 93.44 to 93.45 mV |
| ss_cold | 0.5, 2, 20, 200 us | 100 pF | 0 mV | 1.8011 V | 117.06 to 117.07 mV | 73.90 mV |

Every turn-on settles to the same VOUT within 0.1 mV before its pulse, whatever VOUT was left at by the off time.
Against load_step's EN-edge cases at VIN 2.7 V in the run of section 7.13 (tt: 156.50 and 126.51 mV of undershoot,
112.30 and 81.47 mV of overshoot at 0 and 100 pF; ss_cold: 130.22, 116.24, 99.17 and 73.80 mV), the undershoot
is within 0.82 mV and the overshoot at 100 pF within 0.33 mV; at 0 pF the overshoot reads 2.2 mV (tt) and 5.7 mV
(ss_cold) lower, a peak of tens of ns sampled at a largest step of 5 ns in a longer run. The misses are those
of the undershoot and overshoot rows, no new one.

`bash scripts/crossing.sh` (the same tree, 15 minutes on one core) runs every bench of the specification with
`signoff sim scripts/ldo_sky130_crossing.toml BENCH --schematic --corner C` at four corners where devices and
passives move apart: ss devices with the kit's low resistors and capacitors, and ff devices with the high ones,
each at -40 and 125 C. The specification's own corners already hold slow and cold (ss_cold) and fast and hot at
VIN 2.7 V (ff_hot, every bench steps VIN). signoff's worst value of each row there:

| row | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|
| load_regulation | 0.1153 mV/mA | 0.2903 mV/mA | 0.122 mV/mA | 0.3487 mV/mA |
| line_regulation | 0.1017 mV/V | 0.2435 mV/V | 0.1133 mV/V | 0.4816 mV/V |
| vout_accuracy | 1.175 mV | 3.1 mV | 1.279 mV | 3.837 mV |
| quiescent | 57.45 uA | 54.25 uA | 43.09 uA | 40.64 uA |
| phase_margin | 59.32 deg | 53.03 deg | 65.05 deg | 60.39 deg |
| enable_time | 2.118 us | 2.681 us | 3.555 us | 4.651 us |
| turn_on_overshoot | 0.4834 mV | 2.692 mV | 0.278 mV | 0.7716 mV |
| en_current | 71.5 nA | 70.4 nA | 71.74 nA | 68.75 nA |
| vout_peak | 1.92 V | 1.867 V | 1.841 V | 1.804 V |
| vout_lowest | -6.778 mV | -1.979 mV | -2.833 mV | -1.581 mV |
| undershoot | 117.5 mV, missed | 199.6 mV, missed | 128.4 mV, missed | 215.1 mV, missed |
| overshoot | 136.1 mV, missed | 129.2 mV, missed | 99.45 mV | 140.9 mV, missed |
| settled_ripple | 0.003602 mV | 0.06659 mV | 0.05202 mV | 0.4413 mV |
| injectors_off | 0.1103 V | 0.1289 V | 0.09642 V | 0.1104 V |
| vout_peak_load_step | 1.937 V | 1.932 V | 1.901 V | 1.944 V |
| psr_100k (stretch) | -19.56 dB, missed | -15.79 dB, missed | -15.68 dB, missed | -11.67 dB, missed |
| shutdown_current (stretch) | 0.002587 nA | 6.511 nA | 0.003595 nA | 31.05 nA |

The crossed corners miss only the rows that the specification's corners miss. The quiescent current is highest
with ss devices and low resistors at -40 C, 57.45 uA, 0.3 uA above the specification's worst (57.14 uA at ff_cold),
because the bias current VREF/R rises with the low resistors; the enable time is longest with ff devices and high
resistors at 125 C, 4.65 us, 0.19 us above the specification's worst (4.46 us at ss_hot), with the bias current at
its least. The mismatch rows were not run at these corners.

### 7.16 Optimiser

`figlio size --kit sky130` (`make size KIT=sky130`, figlio.design.size) searches four design values of
designs/sky130/hand.toml, the divider current divider_a (4 to 16 uA), Cc (4 to 12 pF), CF (1 to 8 pF) and CFF (0.5
to 4 pF), with scipy's differential evolution (seed 1 unless --seed, Latin hypercube start with the committed
values as its first member, no polishing) and stops after --budget evaluations of the hand model at the nine
corners (40 unless given). Each candidate's binding rows are the hand model's worst figures scaled by their
hand-to-simulation ratios (design review R21): signoff's worst value of the row in spec/values.csv, which every
signoff run or sim rewrites, over the committed sizing's hand figure.

| row | hand figure | limit | target with 20 % margin | ratio from doc/release1.md, section 1 |
|---|---|---|---|---|
| phase_margin | loop_pm_deg | at least 45 deg | 54 deg | 53.29 / 48.02 = 1.110 |
| undershoot | droop_enhanced_mv | at most 100 mV | 80 mV | 233.7 / 203.0 = 1.151 |
| overshoot | overshoot_release_mv | at most 100 mV | 80 mV | 156.6 / 204.7 = 0.765 |
| quiescent | quiescent_ua | at most 60 uA | 48 uA | 57.14 / 36.29 = 1.574 |

The objective is the scaled quiescent current over its target, plus 1000 times the sum of each row's shortfall
below its target as a fraction of it. The best candidate is the one of least quiescent current among those with
no shortfall, or, if there is none, the one of least shortfall. A candidate with no shortfall is rendered in a
copy of the project (the files of `git ls-files`, its sizing.json written as `figlio hand --write` writes it, and
`figlio views` run there), and `signoff sim signoff/ldo_sky130.toml BENCH --schematic --corner C` runs there for
the bench of each binding row (ac, load_step, dc) at tt and the two corners where the hand model puts that row
worst. The committed sizing.json, netlist and views are replaced only when every run ends with every row met,
stretch rows aside. No candidate, a failed simulation (a binding row without signoff's row line, or an exit
that does not match the lines) and an interrupted run each end with one line and leave the committed sizing as it
was; a progress bar on stderr counts the candidates. `--check-best` sends the least-shortfall candidate through
the same simulations when no candidate holds, to compare its scaled hand figures with signoff's, and replaces
nothing. tests/test_size.py runs the search twice with one seed on a stand-in for the hand model and gets the same
candidate, refuses a budget below one evaluation, a missing or garbled specification and missing or garbled
signoff figures with one line, checks the targets with a case just past each, the ratios and the worst corners
in both orders of their inputs, runs the command once on the committed design at the corners of its own
tables, and interrupts a run after its first candidate, which ends with one line and writes nothing. The command
and mcplot read spec/values.csv through one reader, figlio.values.

`figlio size --kit sky130 --budget 40 --check-best --values V` with the code of commit 29d6be4, which adds this section,
with V the spec/values.csv of the run of doc/release1.md, section 1 (commit 7c17447), on two cores (taskset -c
2,3), found no candidate with the margins. Its best, of least shortfall, is divider_a 13.41 uA, Cc 5.68 pF, CF
3.37 pF and CFF 3.89 pF, with scaled worst figures of 53.94 deg, 209.8 mV, 136.3 mV and 65.99 uA against 54 deg,
80 mV, 80 mV and 48 uA; four runs with seed 1 this session gave the same candidate. Its simulations, beside the scaled hand
figure at the same corner:

| row | corner | signoff sim | scaled hand figure |
|---|---|---|---|
| phase_margin | tt | 57.12 deg, met | 64.22 deg |
| phase_margin | ss_hot | 59.08 deg, met | 53.94 deg |
| phase_margin | sf_hot | 56.06 deg, met | 57.44 deg |
| undershoot | tt | 145.6 mV, missed | 155.2 mV |
| undershoot | fs_hot | 213.1 mV, missed | 209.8 mV |
| undershoot | ss_hot | 206.2 mV, missed | 204.8 mV |
| overshoot | tt | 113.4 mV, missed | 103.2 mV |
| overshoot | fs_hot | 138.8 mV, missed | 128.8 mV |
| overshoot | ss_hot | 136.4 mV, missed | 136.3 mV |
| quiescent | tt | 52.74 uA, met | 56.49 uA |
| quiescent | ff_cold | 62.69 uA, missed | 65.99 uA |
| quiescent | ff_hot | 59.00 uA, met | 65.30 uA |

At the corners where the hand model puts each row worst the scaled figures lie 1.5 % (undershoot, fs_hot),
0.1 % (overshoot, ss_hot), 5.3 % (quiescent, ff_cold) and 8.7 % (phase margin, ss_hot) from signoff's; at tt,
where the ratio taken at each row's worst corner fits less, 6.6 %, 9.0 %, 7.1 % and 12.4 %. The candidate trades 20.6 mV of undershoot at fs_hot (213.1 against 233.7 mV) for 5.6 uA of
quiescent current at ff_cold, past the 60 uA of its row: the circuit, not its sizes, bounds the undershoot
(sections 7.5 to 7.13). The run took 19 min 48 s, of which the 40 evaluations 15 min and the nine signoff sims
about 5 min; an earlier run of the 40 evaluations alone took 10 min 48 s on the same two cores with less else
running. `signoff run signoff/ldo_sky130.toml --only spec` on a clone of commit 7c17447 on two other cores (taskset
-c 6,7) in the same session took 18 min 16 s.

### 7.17 VIN detector against VREF

The detector of section 7.7 lets go where a PMOS diode and an NMOS threshold allow, between 1.35 V (ff_hot) and
2.06 V (ss_cold), while the bias and the EA hold FB only from about 1.8 to 2.1 V upwards. figlio_vdet therefore
gains a comparator that sets its threshold by a ratio of resistors against VREF, with its first stage kept for
the range of VIN in which the comparator cannot work. The devices added are listed below.

| part | devices | function |
|---|---|---|
| divider | MVSD (1/0.5 um PMOS on ENB), RH (1), RT (10) and RB (6) segments of one 0.35/175 um res_xhigh_po body, CDT (0.55 pF) and CDB (1 pF) | VD = VIN RB / (RH + RT + RB) with EN high, the same ratio in the MiM pair while ND steps |
| hysteresis | MVH (5/0.5 um PMOS on OKB) | shorts RH once VIN is good |
| comparator | MCT (1/4 um on PB), MCA (VREF) and MCB (VD), 2 fingers of 5/2 um each, mirror MCC and MCD (5/4 um), CCO (0.2 pF) | CO high while VD is below VREF |
| output | MCIP/MCIN (OK), MCJP/MCJN (OKB), MVK (5/0.5 um in series with MVN), MVA (1/0.5 um PMOS from NS to VL) | while OK is low, VL is held high however the first stage stands |
| off state | MCO (1/0.5 um on ENB) | holds CO low while EN is low, so nothing conducts |

VIN must rise past VREF (RH + RT + RB) / RB = 2.55 V before the detector lets go, and once it has let go it holds
VL high again only below VREF (RT + RB) / RB = 2.40 V. The ratio is that of one resistor body, so the threshold
does not move with the sheet resistance or the temperature. The comparator's tail runs from PB, so it compares
whenever the bias runs, and with a starved tail MCB, whose gate stands lowest, takes what current there is and
holds CO high. Below the comparator's working voltage the first stage holds VL high by itself. Four faults of the
first builds showed in the runs of this change, and each shaped a part of the table above.

- With CO held at VIN while EN was low, CO fed MCB backwards into the tail and MCA on into the mirror's diode,
  and the cell drew 76 uA with EN low at sf_hot. MCO now holds CO at VSS.
- With only an NMOS in series with MVN (MVK now), VL was held by res_xhigh_po bodies alone whenever OK was low,
  and ngspice found operating points with VL at 635 V and NS at -5.7 V at ss_cold, where the body's voltage
  coefficient turns its resistance negative. VOUT then sat at 0.68 V in the brown-out case of load_step, read as
  1494 mV of undershoot, and in 16 of the 40 operating points of the ac bench. MVA now pulls VL to NS while OK
  is low, so VL is never left to the resistor bodies.
- With the divider on NS, the crowbar current of MVA and MVK while OK moved sagged NS and held VD back, so the
  threshold of a dc sweep rose by 30 mV at tt. The divider now has its own switch MVSD.
- After EN rose, MCB charged CO before the mirror's gate CD had risen, and CO passed the inverter's threshold
  for 0.3 us at ss_hot. VLB, discharged at once, let G go 2.5 us later, and the enable time rose to 6.86 us.
  CCO holds CO below 0.14 V there, and CDT and CDB set VD at once when EN rises.

The hand model (figlio.design.vdet) gives the comparator's two thresholds from the squares of RH, RT and RB, and
the detector lets go at the greater of these and the first stage's threshold. The VIN at which the bias and the
EA hold FB is taken as VREF plus the VSG of M1 at half the EA's tail plus the saturation voltage of the tail M9,
2 / (gm/ID), which puts M9 at the edge of saturation. `figlio hand --kit sky130` refuses a detector that lets go
at or above the least VIN of 2.7 V at any corner, or that falls back at or below the hold voltage. The table
below gives these figures beside `bash scripts/vdet_threshold.sh` (VIN rising from 2 to 3 V and falling back at
2 mV/us, EN high) and `bash scripts/vin_hold.sh` (figlio_ldo with its detector cut out, VIN falling from 3.0 V at
7.5 mV/us, VIN at which FB has fallen 5 mV), each on the tree of the commit that adds this section.

| corner | hand, rising / falling | ngspice, rising / falling | first stage, hand | hold voltage, hand | hold voltage, ngspice |
|---|---|---|---|---|---|
| tt | 2.550 / 2.400 V | 2.561 / 2.376 V | 1.795 V | 2.180 V | 1.877 V |
| ss_cold | 2.550 / 2.400 V | 2.565 / 2.376 V | 2.067 V | 2.284 V | 2.031 V |
| ss_hot | 2.550 / 2.400 V | 2.560 / 2.366 V | 1.559 V | 2.081 V | 1.838 V |
| ff_cold | 2.550 / 2.400 V | 2.558 / 2.384 V | 1.936 V | 2.238 V | 1.934 V |
| ff_hot | 2.550 / 2.400 V | 2.552 / 2.375 V | 1.428 V | 2.050 V | 1.817 V |
| sf_cold | 2.550 / 2.400 V | 2.564 / 2.381 V | 2.000 V | 2.343 V | 2.064 V |
| sf_hot | 2.550 / 2.400 V | 2.560 / 2.373 V | 1.485 V | 2.147 V | 1.844 V |
| fs_cold | 2.550 / 2.400 V | 2.559 / 2.377 V | 2.000 V | 2.174 V | 1.901 V |
| fs_hot | 2.550 / 2.400 V | 2.550 / 2.368 V | 1.498 V | 1.976 V | 1.817 V |

The detector lets go between 2.550 and 2.565 V and holds again between 2.366 and 2.384 V on the slow ramp, which
is 135 mV below 2.7 V at worst and 0.32 V above the simulated hold voltage at sf_cold. The hand model's hold
voltage lies 9 to 16 % above the simulated one at every corner, because the loop still holds FB within 5 mV
with M9 somewhat out of saturation, so the hand model's margin of 57 mV (2.400 against 2.343 V at sf_cold) is the
smaller one. On the ramp the falling threshold lies 16 to 34 mV below the hand figure, because the comparator
lags. A dc sweep of the detector alone has no lag: tests/test_vdet.py puts both thresholds within 1 % of the hand
figures at tt and ss_cold (2.5435 / 2.3955 V at tt), and the hand model's hold voltage between the simulated one and 20 % above it at
ss_cold (2.284 against 2.031 V).

`bash scripts/latch_routes.sh` on the same tree printed the table below, at no load and C_L 0. Against section
7.12 the latch clears 0.56 us later on the VIN ramp at ff_hot, where VIN must now reach 2.55 V, and within
0.01 us of before on the other routes.

| corner | route | LS clears at | FB below VREF then | GPD while set, most | VIN - PU while set, most | LS at the end | VOUT after the route's start, most |
|---|---|---|---|---|---|---|---|
| ss_cold | EN edge at 2.01 us, VIN 2.7 V | 6.000 us | 0.72 mV | 6.5 mV | 0.9 mV | 11 uV | 1.8011 V |
| ff_hot | EN edge at 2.01 us, VIN 2.7 V | 4.717 us | 1.14 mV | 8.7 mV | 7.0 mV | 3 uV | 1.8036 V |
| ss_cold | VIN 0 to 3.6 V in 5 us, EN high | 9.133 us | 0.06 mV | 3.6 mV | 36.6 mV | 16 uV | 1.8011 V |
| ff_hot | VIN 0 to 3.6 V in 5 us, EN high | 8.138 us | -0.31 mV | 7.1 mV | 52.0 mV | 5 uV | 1.8040 V |
| ss_cold | brown-out to 1 V from 5 to 12 us, EN high | 16.728 us | 0.04 mV | 3.6 mV | 117.9 mV | 12 uV | 1.8011 V |
| ff_hot | brown-out to 1 V from 5 to 12 us, EN high | 15.608 us | -0.29 mV | 7.1 mV | 16.4 mV | 5 uV | 1.8040 V |

Rows at the nine corners from `signoff run signoff/ldo_sky130.toml --only spec` on the same tree, beside the run
of doc/release1.md, section 1 (commit 7c17447). Rows not listed are within 0.5 % of it.

| row | limit | with the comparator | corner and case | before |
|---|---|---|---|---|
| quiescent | 60 uA | 57.74 uA | ff_cold, 3.6 V | 57.14 uA |
| enable_time | 5 us | 4.47 us | ss_hot | 4.46 us |
| turn_on_overshoot | 100 mV | 2.52 mV | ff_hot | 2.52 mV |
| vout_peak (own row) | 1.95 V | 1.923 V | ss_cold | 1.923 V |
| vout_lowest (own row) | -300 mV min | -9.88 mV | sf_cold | -8.95 mV |
| shutdown_current (stretch) | 100 nA | 33.90 nA | fs_hot | 33.59 nA |
| quiescent_mismatch | 60 uA | 51.20 uA | tt, sample 23 | 50.71 uA |
| injectors_off_mismatch (own row) | 0.3 V | 0.157 V | tt, sample 32 | 0.201 V |
| trip_a_mismatch (own row, 3 sigma) | 10 to 100 mV | 34.7 to 84.9 mV | tt | 30.0 to 87.0 mV |
| trip_b_mismatch (own row, 3 sigma) | 10 to 100 mV | 24.7 to 86.9 mV | tt | 24.8 to 91.9 mV |
| undershoot | 100 mV | 233.71 mV, missed | fs_hot, 2.7 V, 100 pF | 233.71 mV |
| overshoot | 100 mV | 156.59 mV, missed | sf_cold, 2.7 V, 100 pF | 156.58 mV |

The comparator and its divider draw 0.6 uA more at ff_cold. The overshoot at tt, VIN 2.7 V and 0 pF rose from
112.30 to 116.55 mV in these runs, but with a largest step of 1 ns in place of the bench's 5 ns the same case gives
120.50 mV before and 121.69 mV after the change: the release's peak falls between the 5 ns steps, and the bench
reads it 5 to 8 mV low at tt and 3.9 mV low at sf_cold, the worst corner (tests/misses.md). `figlio fom --run` on
the run gives 2772 fs at 0 pF (C_TOT 20.89 pF with the detector's three new MiM plates, dV 273.1 mV, I_Q
48.59 uA) and 12210 fs at 100 pF, against 2475 and 11920 fs in section 7.14. The mismatch samples are drawn anew, because the
detector's devices take their own draws from the seeded sequence, which moves every later device's draw, so
their spread changes although no device of the rows changed.
