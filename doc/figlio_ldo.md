# figlio_ldo capacitor-less LDO regulator

figlio_ldo is not built yet, and all of its specification rows and faults are open in signoff/pending.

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
