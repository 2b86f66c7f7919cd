# figlio_ldo capacitor-less LDO regulator

The regulation loop of figlio_ldo exists on SKY130 as a schematic (section 6). Its transient enhancement loop,
start latch, layout and the SG13G2 version are not built yet, and every open row is listed in signoff/pending.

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

The transient enhancement loop contains two fast five-transistor OTAs that sense FB against VREF. Each OTA has a
built-in offset, its trip point, so that all four enhancement devices are off in steady state. The two paths are
given in the following table.

| path | senses | drives | acts on |
|---|---|---|---|
| OTA A, then INV1 (M17/M18) | FB below VREF by the trip point | MGPD pulls G to VSS, and INV1 turns on MPU, which injects current into VOUT | undershoot |
| OTA B, then INVB and INV2 (M24/M25) | FB above VREF by the trip point | INVB turns on MGPU, which pulls G to VIN, and INV2 turns on MPD, which sinks current from VOUT | overshoot |

Both OTAs idle with their outputs low. INVB is a VIN-powered inverter with a ratioed threshold, because an OTA
output that stays below about 1.8 V cannot hold off a PMOS whose source is at 3.6 V. For the same reason the gate
of any PMOS with its source on VIN is driven by a stage that swings to VIN. The size of MPU and MPD relative to
M0 is computed from the charge needed during the 1 us load edge.

The bias is a self-biased beta multiplier with a source resistor Rb, after "Integrated 0.35-um CMOS Control
Circuits for High-Performance Voltage Mode DC-DC Boost Converter" (Electronics, 2023), section 2.1. Its start-up
branch conducts only while the bias is at zero current. Because the bias current scales about as 1/(mu Rb^2) and
nearly doubles between 27 and 125 C, each current is budgeted at the hot, low-resistance corner.

EN reaches the core through an input stage that accepts 1.2 V logic at VIN = 3.6 V. A start latch keeps MGPD and
MPU disarmed while VOUT comes up, and it is cleared when FB first reaches the trip point of OTA A. Turn-on
therefore follows the slew rate of the EA (I/Cc), and VOUT cannot be driven towards VIN.

## 2. Ports

The ports are listed below in the order used in all views.

| port | direction | range | description |
|---|---|---|---|
| VIN  | supply | 2.7 to 3.6 V | input supply |
| VOUT | output | 1.8 V (SKY130), 1.2 V (SG13G2) | regulated output for 0 to 10 mA into 0 pF or 100 pF |
| VSNS | input | VOUT | Kelvin sense at the top of R1, joined to VOUT at the load |
| VREF | input | 0.9 V | reference from the system, which drives a gate only |
| EN   | input | 0 V or logic high (1.8 V on SKY130, 1.2 V on SG13G2), at most VIN | enable from always-on logic |
| VSS  | ground | 0 V | the only ground, which also taps the substrate |

VSNS is a port because the loop-gain testbench breaks the loop between VOUT and VSNS.

## 3. Modes

The modes are listed below. In each mode each gate is held by a driver.

| mode | EN | state |
|---|---|---|
| regulate | high | The injectors are off, and the EA loop alone sets VOUT. |
| load step | high | OTA A or OTA B acts within the load edge, and the EA then takes over again. |
| off | low | The bias is off, G and the gate of MPU are at VIN, and the gate of MPD is at VSS. VOUT is discharged to VSS through an NMOS, and only leakage is drawn from VIN. |
| turn-on | rising | The start-up branch fires, the bias settles and the EA slews G down. MGPD and MPU are disarmed by the start latch, while OTA B and MPD are armed. |

A rise of VIN with EN already high, and the return of VIN after a brown-out, are turn-ons as well. They are
covered by the latch rule of section 5.2.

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
g5v0d10v5 device drawn one instance a finger. The cells are listed below.

| cell | devices | role |
|---|---|---|
| figlio_ldo | M0 (5 figlio_pass cells, 180 fingers of 10/0.5 um), R1, R2, Cc (5 MiM plates, 8 pF), Rc, MPOFF, MDIS, MDS | pass device, divider, compensation, power-down, VOUT discharge, VIN-rise sink |
| figlio_ea | M1/M2 (figlio_inpair), M3 to M11, CD, MDB, MDC, MDF, MFN, MFP, MFG, MFQ | symmetrical OTA with B = 3, and the VIN-rise feed-forward |
| figlio_bias | MN1, MN2 (K = 4), MP1, MP2, Rb, CS, MS1 to MS4, MF1, MF2 | beta multiplier, start-up, power-down |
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

Attempt 6 is the committed design. A bias with less spread over the corners, or a slew boost of the EA that does
not raise its small-signal transconductance, would meet the row; neither is built yet.
