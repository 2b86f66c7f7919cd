=============================
Figlio design review findings
=============================

1. Findings of the design review
--------------------------------

The findings of "Design review of the Figlio plan" are listed in the table below, each with the fix adopted in
the plan (Figlio architecture) and the part of the repository that covers it. The severity is the rank that the
review gives, with 1 as the most severe. A part that is not built yet is named by its row in signoff/pending.
The only sign-off run cited is ``make views KIT=sky130 && signoff run signoff/cells_sky130.toml`` at commit
71a01f2, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 12 24 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1, MPD fault and the undershoot row
     - With MPD removed at 0 pF, an undershoot taken on the rising load edge changes only by the drain
       capacitance of MPD, because only OTA A, MGPD and MPU act while FB falls.
     - 1 (highest)
     - The undershoot figure is the deepest VOUT below its settled 0 mA value over the whole 0-10-0 mA pulse,
       including the recovery after the release. The mpd_removed fault is kept as the requirements word it,
       and mpd_removed_overshoot and mpu_removed are the sense-correct proofs. A schematic run at 0 pF must
       show the intact design passing and the patched copy failing before the patch is committed.
     - The undershoot row of the locked specification carries the whole-pulse definition, and the load_step
       bench takes it so (doc/figlio_ldo.md, section 7.3). MPD and the patches mpd_removed and mpu_removed
       are built (tests/faults/sky130/). The intact design misses undershoot and overshoot at every corner on
       the schematic (``ldo_sky130:spec:undershoot/schematic``, ``ldo_sky130:spec:overshoot/schematic``),
       so no 0 pF run can show it passing, and signoff reports that the three faults can catch nothing. At
       tt the patched copies show what R1 expects: without MPD the undershoot stays at 187.1 to 219.6 mV
       against 187.1 to 219.5 mV intact, while the overshoot rises from 141.8 to 199.6 mV to 167.9 to
       285.4 mV; without MPU the undershoot does not change by more than 0.2 mV (doc/figlio_ldo.md,
       section 7.6; ``ldo_sky130:faults:mpd_removed``, ``ldo_sky130:faults:mpd_removed_overshoot``,
       ``ldo_sky130:faults:mpu_removed``).
   * - R2, OTA B drive of MGPU and INV2
     - In regulate mode at VIN = 3.6 V, a five-transistor OTA with a PMOS pair near 0.9 V cannot raise its
       output above about 1.8 V, which leaves MGPU on to pull G to VIN and turn M0 off.
     - 2
     - OTA B idles low like OTA A and drives INVB, a VIN-powered inverter with a ratioed threshold, which in
       turn drives MGPU and INV2. The gate of any PMOS whose source is on VIN is driven by a stage that swings
       to VIN.
     - OTA B idles low and drives INVB (MB1 against the weak MB2, on VIN), which drives MGPU and INV2; INV1
       of OTA A is a VIN-powered ratioed inverter too (doc/figlio_ldo.md, section 7.1). The load_step bench
       prints the gate drive of MGPD, MPU, MGPU and MPD at the end of each plateau, judged by the own row
       injectors_off (at most 0.3 V), met on the schematic at all nine corners, and the dc bench judges the
       quiescent current at 3.6 V and ff_hot (59.2 uA). The layout and the quiescent_mismatch row are
       pending (``ldo_sky130:spec:quiescent``, ``ldo_sky130:spec:quiescent_mismatch``).
   * - R3, turn-on drives VOUT towards VIN
     - When EN rises with VOUT at 0 V, OTA A sees FB far below VREF and MGPD pulls G to VSS, and M0 then
       drives 30 to 45 mA into at most 100 pF and carries VOUT past 1.8 V within nanoseconds.
     - 3
     - A start latch keeps MGPD and MPU disarmed during turn-on until FB first reaches the trip point of
       OTA A. OTA B and MPD stay armed, and the EA brings VOUT up at its slew rate I/Cc. The binding row
       turn_on_overshoot judges each turn-on.
     - The turn_on_overshoot row is in the locked specification, and the enable bench judges first and
       repeated turn-on at both C_L. With the enhancement loop armed and no latch yet, the row misses on the
       schematic (174 mV at ff_cold), as R3 predicts. The start latch figlio_latch now holds OTA A's output
       low through MLG while it is set, and the row is met on the schematic at 2.5 mV (ff_hot), from 98.0 mV
       before the latch (datasheet, section 7.12). The fault latch_stuck_set is built but runs with
       --release only, because the undershoot row it must fail is missed with and without it; load_step
       pulses after the VIN ramp and the brown-out as well (``figlio:review:latch_power_up``).
   * - R4, CI budget of 60 minutes
     - With one ngspice process for each corner and operating point, ldo_sky130 and its faults needed about
       430 processes and 18 minutes of model loading alone, and the first plan budgeted 90 minutes in all.
     - 4
     - Each bench steps VIN, C_L and load inside one deck, which makes one corner cost four processes (dc,
       load_step, ac and enable), and the two mismatch rows share one bench. Each configuration has a budget
       within the 60 minutes, and .ci/run prints the time of each stage.
     - Partly covered. .ci/run prints the time of each stage. On a clean clone of commit 752cbe8 with an
       empty HOME, ``CI=true taskset -c 0,1 bash .ci/run`` passed in 74 s (install 19 s, make test 12 s,
       signoff 43 s), before figlio_ldo's decks existed. With the dc, ac, enable and load_step benches of
       figlio_ldo at nine corners and its faults, the clean clone of commit bd7f56d passed the same run on
       two cores in 2738 s (install 17 s, make test 532 s, signoff 1888 s of which ldo_sky130's rows 823 s
       and its faults 1052 s, gm/ID tables 193 and 108 s). With the mismatch bench (40 runs of about 6.4 s of
       one core each at tt) and the tests of figlio size, the clean clone of commit 186cb85 passed on two
       cores in 3034 s (install 19 s, make test 729 s, signoff 1992 s of which ldo_sky130's rows 1014 s and
       its faults 970 s, gm/ID tables 182 and 111 s).
   * - R5, single-RC pad clamp
     - At ff_hot, holding the clamp on through the 150 ns decay of the discharge needs an RC of about
       1.3 us, while the 0 to 3.6 V ramp in 5 us leaves the clamp quiet only with an RC below about 0.3 us.
     - 5
     - The trigger is split into a detector RC of a few tens of ns and a hold stage of about 1 us that only
       the detector sets, and the clamp gate has a firm pull-down at low VIN. The planted fault cuts each RC
       of the trigger tenfold.
     - Not built yet. figlio_vinpad, its trigger and ramp benches and the clamp_rc_tenfold_smaller fault are
       pending (``figlio:cell:figlio_vinpad``, ``padclamp_sky130:*``, ``padclamp_sg13g2:*``).
   * - R6, first nanosecond of the discharge
     - Unpowered at ss_cold, the edge of 0.133 A/ns charges the pad capacitance of 2 to 5 pF to 5 V in under
       0.6 ns, before an inverter chain powered from the same rising VIN has turned the clamp on.
     - 6
     - The hand model of the clamp covers the turn-on interval (pad capacitance, dI/dt and gate-drive delay)
       as well as the 1.33 A peak. A VIN to VSS MiM capacitor in the pad cell and a short drive chain are
       used to meet it.
     - Not built yet. The hand model and the trigger bench at ss_cold and ff_hot are pending
       (``figlio:cell:figlio_vinpad``, ``padclamp_sky130:*``, ``padclamp_sg13g2:*``).
   * - R7, ramp row after extraction
     - The ramp bench probed the drain current of the clamp device, which extraction renumbers and splits
       into fingers, and this would have voided all runs on the extracted netlist.
     - 7
     - The clamp gate net is labelled GATE in the top cell, and the ramp row judges its peak voltage instead
       of a current.
     - The ramp_immunity row on ramp.vgate_peak_v is in both locked pad specifications. The pad cell and its
       ramp bench on the extracted netlist are not built yet (``padclamp_sky130:*``,
       ``padclamp_sg13g2:*``).
   * - R8, quiescent budget at the typical corner only
     - At 125 C, VIN 3.6 V and the low resistor corner, the constant-gm bias nearly doubles and rhigh on
       SG13G2 falls to 0.6 of nominal, which breaks a 60 uA split that was made at the typical corner.
     - 8
     - The 60 uA is split at the worst corner with 54 uA as the target there (the plan, section 2.4). The hand
       model carries the sheet corner and temperature coefficients of each resistor, low-TC resistors (rppd
       on SG13G2) are used for Rb, R1 and R2 where area allows, and the rows named in that section are also
       checked at ss_cold with the reduced bias.
     - Partly covered. The hand model (figlio.design.ldo) sizes the bias and the divider with each
       resistor's sheet corner and temperature terms from the kit files, and finds the worst corner in
       either order of the corners (tests/test_design.py). The terms are compared with ngspice in
       tests/test_passives.py, where xhigh_po on SKY130 is a listed miss because ngspice applies no
       temperature coefficient to it. On SKY130 the dc bench judges the quiescent current of the
       schematic at all nine corners (doc/figlio_ldo.md, section 6), and the worst lies at ff_hot. The
       mismatch bench, the layout and SG13G2 are open (``ldo_sky130:spec:quiescent_mismatch``,
       ``ldo_sky130:spec:quiescent``, ``ldo_sg13g2:*``).
   * - R9, OTA A fires too late at 0 pF
     - At 0 pF, VIN 2.7 V and ss_cold, a skew of 12 to 19 mV and an input swing of 6 to 18 mV at FB,
       scaled up by VOUT/FB, put the trip point near 100 mV at VOUT before MGPD moves G.
     - 9
     - VREF is raised from 0.6 to 0.9 V, which makes VOUT/FB 2 on SKY130 and 1.33 on SG13G2. OTA A has
       45 to 50 dB of gain and an offset sigma of at most 3 mV, its skew is derived from the mismatch spread,
       and the hand model computes the first 200 ns of droop at 0 pF. The trip budget is given in the plan,
       section 2.2.
     - Partly covered. The input pair of the EA (figlio_inpair) is judged at the new common mode of 0.9 V by
       the inpair_offset row of signoff/cells_sky130.toml (benches/sky130/inpair_offset.sp, 40 fixed-seed
       samples), which is part of the SIGNOFF PASS at 71a01f2. OTA A and the load_step bench at 0 pF are
       built. Its offset sigma is 2.6 to 2.7 mV, but its trip, derived from the EA's and its own offset,
       lies at 19.8 to 33.4 mV at FB, above the 10 mV budget, and OTA A fires 7 to 12 ns after crossing it
       (hand model). The undershoot at 0 pF misses (doc/figlio_ldo.md, section 7.5,
       ``ldo_sky130:spec:undershoot/schematic``). The mismatch bench (benches/sky130/mismatch.sp, 40
       fixed-seed samples at tt) finds OTA A firing 30.0 to 87.0 mV below VOUT at 3 sigma about the mean,
       and at fs_hot without mismatch 122.3 mV (doc/figlio_ldo.md, section 7.13,
       ``figlio:plan:trip_at_hot_corners``).
   * - R10, make views wrote no GDS
     - On a clean clone, and in the guard_ring_deleted fault whose build step is make views, no GDS was
       written and a file was needed that only signoff writes.
     - 10
     - make views writes all netlists, schematics, benches and GDS. The datasheet and the figures of the
       Verilog-A model come from make datasheet, which runs after signoff and reads its spec/values.csv.
     - Partly covered. ``make views KIT=sky130`` writes the netlists (designs/sky130/) and the GDS
       (build/sky130/gds/) of figlio_pass and figlio_inpair from designs/sky130/cells.json, and the
       SIGNOFF PASS at 71a01f2 was taken on that GDS. tests/test_cli.py checks that the views are written
       in a fresh folder from the committed sizing alone (test_good_sizing_writes_both_views). M0 is drawn in
       figlio_pass in a separate n-well whose only tie is its guard ring. tests/test_primitives.py checks that
       this well is one piece holding the ring and that a guard ring is closed
       (test_pass_well_is_one_piece_with_its_ring, test_guard_ring_is_closed), and the fault
       pass_ring_deleted of signoff/cells_sky130.toml, which draws figlio_pass without its ring, is caught by
       LVS in the same run. The guard_ring_deleted fault
       needs the layout of figlio_ldo and is not built yet (``ldo_sky130:faults:guard_ring_deleted``,
       ``figlio:cell:figlio_ldo_layout``). The schematics, make datasheet and the Verilog-A model are not
       built yet (``figlio:views:ldo``).
   * - R11, sizing re-implemented signoff
     - figlio size needed separate corner headers, a parser and a judge for each row, and the decks that it
       ran did not exist until sizing.json had been written.
     - 11
     - The optimiser writes the views of a candidate with the code of make views, calls
       ``signoff sim CONFIG BENCH --schematic --corner C`` at tt and at the two corners that the hand model
       ranks worst, and reads spec/values.csv. sizing.json is written only when all binding rows hold
       there. The batch runner of the project serves the gm/ID sweeps only.
     - The gm/ID sweeps use the project's batch runner (figlio.gmid.runner) and nothing else. ``figlio
       size`` (figlio.design.size) renders its best candidate in a copy of the project with ``figlio views``,
       runs ``signoff sim signoff/ldo_sky130.toml BENCH --schematic --corner C`` of each binding row's bench at
       tt and the two corners where the hand model puts the row worst, and reads signoff's row lines and
       exit; it replaces sizing.json and the views only when every row of those runs is met. On the
       committed specification no candidate holds the 20 % margin, so no sizing has been replaced
       (``figlio:plan:optimiser``; doc/figlio_ldo.md, section 7.16). The hand sizing of the first cells
       (``make cells KIT=sky130``) runs no simulation and judges no row, and its cells are judged by
       signoff/cells_sky130.toml alone.
   * - R12, sizing pass and full run in one issue
     - On two cores, ``make ldo KIT=sky130`` takes about 1.5 hours a pass, which one issue cannot hold
       together with a full signoff run.
     - 12 (lowest)
     - The working loop uses ``signoff sim --corner`` and ``signoff run --only``. The full run is made once
       per issue and is started in the background while other work goes on.
     - A rule of the working loop (the plan, section 8), with no test. No row of signoff/pending holds it.

2. Cases of the second review
-----------------------------

The four cases of a second review of the plan are listed in the table below. Each case holds for the plan as
written, and the rule adopted for it applies to parts that are not built yet. The rules are stated as
requirements in the datasheet of figlio_ldo, section 5.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Case
     - Failing case
     - Rule adopted
     - Covered by
   * - Trip point budget
     - On SKY130 at 10 mA, OTA A trips 10 mV below VREF at FB with a sigma of 3 mV, the EA adds about 3 mV
       of sigma at FB, and a load regulation of 1 mV/mA lowers FB by 5 mV. This leaves about 1.2 sigma of
       margin (1.8 sigma on SG13G2), and about 12 % of parts then have MGPD and MPU conducting in steady
       state.
     - The trip point of each fast OTA at FB is derived from the combined offset of the EA and the OTA at
       3 sigma plus the load-regulation drop at 10 mA. A mismatch run at 10 mA must show all four
       enhancement devices off.
     - Partly covered. On SKY130 the hand model derives each trip from the sizes: the EA's offset sigma
       from M1/M2 and its three mirrors, each OTA's from its pair and mirror, 3 sigma of both combined plus
       5 mV of drop (1 mV/mA at 10 mA, at FB) plus 1 mV, and it refuses a sizing whose built-in trip falls
       below that (tests/test_ldo_benches.py). The built-in trip is 19.8 mV at ss_cold against 17.1 mV
       needed, and a dc sweep of FB at tt gives 25.2 mV against the model's 25.1 mV (doc/figlio_ldo.md,
       section 7.2). The mismatch bench runs each of 40 fixed-seed samples at tt and VIN 3.6 V at a steady
       10 mA, and the own row injectors_off_mismatch of signoff/ldo_sky130.toml holds the gate drive of
       MGPD, MPU, MGPU and MPD within the 0.3 V of injectors_off in every sample: 0.087 to 0.201 V on the
       schematic (doc/figlio_ldo.md, section 7.13).
   * - Latch at power-up
     - The start latch is set only on the rising edge of EN. When VIN rises with EN already high, or comes
       back after a brown-out, that edge can come before the latch has a supply, and the latch can then wake
       cleared and let OTA A drive VOUT towards VIN.
     - The start latch powers up set and is set again whenever VIN has been below the working voltage of
       the core. An enable testbench ramps VIN from 0 to 3.6 V with EN high and includes a brown-out.
     - The enable bench holds both cases, judged by turn_on_overshoot on the schematic of the regulation
       loop. They miss without the enhancement loop and the latch, because the EA cannot slew G as fast as
       VIN rises (doc/figlio_ldo.md, section 6, ``ldo_sky130:spec:turn_on_overshoot/schematic``). The latch
       figlio_latch is set while EN is low and while the VIN detector sees VIN below 2.55 V (2.40 V once
       VIN has been above), from 135 mV below the least VIN down to 0.3 V above the VIN at which the bias
       and the EA hold FB at every corner, and it clears on every route at ss_cold and ff_hot
       (doc/figlio_ldo.md, sections 7.12 and 7.17); its fault latch_stuck_set cannot be
       caught while the undershoot row is missed (``figlio:review:latch_power_up``).
   * - Load step after turn-on
     - The load_step bench starts from a settled operating point, which does not pass through a real
       turn-on. A latch that stays set after turn-on and keeps MGPD and MPU disarmed can therefore pass
       all rows.
     - The load_step testbench starts with EN low, raises EN, lets VOUT settle and then applies the
       0-10-0 mA pulse.
     - The load_step bench of SKY130 starts with EN low, raises EN at 0.5 us, takes VOUT's settled value
       at 9 us and then applies the pulse (doc/figlio_ldo.md, section 7.3). At VIN 3.6 V and 0 pF it also
       pulses 10 us after a VIN ramp with EN high and after a brown-out (section 7.12).
   * - Nominal VOUT
     - The binding rows judge changes of VOUT or its distance from its settled or final value, and none
       checks VOUT against 1.8 V or 1.2 V. An R1/R2 ratio of 0.89 gives 1.70 V on SKY130 while all rows
       still pass.
     - The dc testbench prints VOUT minus its nominal value at each VIN, load and corner and bounds it at
       1 %. The enable and mismatch figures are taken against the same nominal value.
     - The rule is now the binding row vout_accuracy of both locked LDO specifications (dc.vout_error_mv,
       within 18 mV on SKY130 and 12 mV on SG13G2). On SKY130 the dc bench judges it on the schematic at
       all nine corners, both VIN and both loads (doc/figlio_ldo.md, section 6). The layout and SG13G2 are
       open (``ldo_sky130:spec:vout_accuracy``, ``ldo_sg13g2:*``).

3. Later findings
-----------------

The later findings of "Design review of the Figlio plan" (sections 3 to 5, findings R17 to R28) are listed in the
table below. R13 to R16 are the four cases of section 2.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R17, gm/ID lookup off the tested points
     - At a finger of 10 um the SKY130 nfet's current per um lay about 12 % from a table swept at 5 um, and a
       pfet just below L = 2 um read about 10 % off because the lookup joined values across the bin edge.
     - The tables hold every finger width that the layout draws (5, 10 and 26.5 um) and fill each model bin
       of SKY130 in L, read from the kit's model cards. The lookup takes the finger width, refuses a width it
       does not hold, and interpolates in L only inside the bin of the query. A length on a bin edge is taken
       into the bin below, as ngspice does.
     - tests/test_gmid.py compares the lookup with direct ngspice runs at SKY130 tt and ff_hot and SG13G2 tt,
       at each bin edge from 0.5 to 4 um and 10 nm either side, three widths and three biases, within 2 %
       (doc/hand_model.md, section 3). Five points of pfets near L = 2 um at a VSD of 1.7 V and more, where
       the kit's impact-ionisation terms change sign, and one point of SG13G2 at the edge of saturation are
       listed misses (tests/misses.md).
   * - R18, latch cleared by an unbiased OTA A
     - An OTA A that idles low before its bias arrives clears an output-triggered latch at once, and an
       edge-triggered clear can be lost while the detector still holds the latch set.
     - The clear is a level, FB above the trip while the bias is ready, honoured once both set conditions
       end. load_step also pulses after a VIN ramp with EN high and after a brown-out.
     - The clear is a level: a VIN-powered comparator on FB against VREF, with its tail on PB, drives a
       reset in series with a device on NB, so an unbiased cell cannot clear the latch; its output is held
       low while EN or VIN is low, and 1 pF on the latch node makes a clear take about 1 us, so a glitch at
       the bias's start does not clear it (datasheet, section 7.12). The set (EN low, or the detector's VLB
       low) wins over the reset. load_step pulses after the VIN ramp and the brown-out at VIN 3.6 V and
       0 pF, with the undershoot of the EN-edge case within 0.1 mV at every corner.
   * - R19, fast paths without a budget of their own
     - At 0 pF and ss_cold, 20 uA of imbalance crosses the 71 mV window between the trips within one OTA
       delay, and the two paths can fire in turn below every limit.
     - The hand model covers the fast loop, and load_step prints the settled ripple and the gate margins of
       the four enhancement devices at the end of each plateau, judged by an own row.
     - The hand model's fast loop (figlio.design.fast) takes each OTA's delay, the step on G of the limited
       MGPD or MGPU, and the imbalance against the window between the trips at every corner, and predicts no
       cycle where a firing stays inside the window. The load_step bench prints the ripple over the last 2 us
       of each plateau and the gate drive of the four devices, judged by the own rows settled_ripple (10 mV)
       and injectors_off (0.3 V), both met on the schematic at all nine corners. The model's OTA delay is
       compared with a step of FB at tt (0.64 of the simulated 51.8 ns). At no load and 0 pF the model
       predicts at every corner that the paths can fire in turn, which the bench never shows; the comparison
       at ss_cold is a listed miss (tests/misses.md, doc/figlio_ldo.md, section 7.2).
   * - R20, trip budget on one side only
     - A part 3 sigma the other way trips at about 61 mV at VOUT on SKY130, and 40 samples showing all
       devices off reach only about 2.2 sigma.
     - The mismatch bench drives VSNS open-loop at 10 mA and finds each sample's trip distance, judged at
       3 sigma by an own row, and the hand droop takes the far side.
     - The hand droop with OTA A's path takes the trip 3 sigma on its far side (at VOUT, 86.3 mV at worst),
       and lies within 1.5 times the simulated undershoot at tt and 0 pF (tests/test_ldo_benches.py). The
       mismatch bench holds VOUT at its 10 mA value, ramps VSNS alone and takes each sample's distance from
       VOUT at no load to the point where each OTA's output crosses half of VOUT; the own rows
       trip_a_mismatch and trip_b_mismatch hold 3 sigma about the mean of 40 samples at tt between the
       10 mV of load-regulation drop and the 100 mV of the undershoot and overshoot rows: 30.0 to 87.0 mV
       and 24.8 to 91.9 mV on the schematic. The specification runs its samples at tt only; at fs_hot OTA A
       fires with VSNS 122.3 mV below VOUT's no-load value without mismatch, a listed miss (``figlio:plan:trip_at_hot_corners``,
       doc/figlio_ldo.md, section 7.13).
   * - R21, optimiser margins against model error
     - A candidate on its active bound, with a hand figure 1.5 times low, fails signoff sim, and every later
       candidate sits on the same misjudged bound.
     - Each hand figure is scaled by its hand-to-simulation ratio, renewed after every signoff sim.
     - ``figlio size`` takes each binding row's ratio afresh on every run, signoff's worst value of the row
       in spec/values.csv over the committed sizing's hand figure: 1.110 (phase margin), 1.151
       (undershoot), 0.765 (overshoot) and 1.574 (quiescent current) from the run of doc/release1.md,
       section 1; every signoff run or sim rewrites spec/values.csv. tests/test_size.py checks the ratios and
       the worst values in both orders (doc/figlio_ldo.md, section 7.16).
   * - R22, EN above VIN
     - EN held at 1.8 V during a VIN ramp or a brown-out sits above VIN, and an EN stage with a junction to
       VIN back-powers the core.
     - EN drives gates only, and the enable bench prints the current into EN, judged by an own row.
     - figlio_en takes EN on the gates of a ratioed inverter alone. The enable bench prints the largest
       current into EN during the VIN ramp and the brown-out, which the own row en_current of
       signoff/ldo_sky130.toml bounds at 500 nA. It is met on the schematic at all nine corners
       (doc/figlio_ldo.md, section 6).
   * - R23, capacitances without overlap
     - The operating-point cgg of a 10/0.5 um pfet read 9.2 fF where an AC run gives 13.4 fF, and Cgd read
       0.06 fF, which made M0's Cgg 35 to 49 % low.
     - Each corner's sweep ends with AC points at VSB 0, gate and drain driven in turn, and the overlap they
       show is added to the operating-point values over the whole grid. The tables hold cgd as well, and the
       lookup prints cgd_ff_per_um.
     - tests/test_gmid.py compares cgg and cgd with the gate current of an AC run of the same device at every
       test point, within 2 % (largest errors 0.45 % and 0.37 %, doc/hand_model.md, section 3). The hand
       model's figures with the new tables are in doc/hand_model.md, section 6. M0's Cgd enters the loop as
       a branch from G to VOUT (R28).
   * - R24, droop overstated
     - At 0 pF the model gave about 790 mV of droop after 200 ns where a transient of the same linear circuit
       gives about 60 mV.
     - The closed-loop linear circuit, or gm0 Cc/(Cc + Cg) as the fast path.
     - The droop is integrated from the closed loop's output impedance, and the closed form with the fast
       path is printed beside it. tests/test_loop_ac.py runs a transient of the same linear circuit at 0 pF
       and tt (within 20 %). Because the linear figure leaves out the rise of M0's gm with its current, the
       model also integrates the loop with M0 on its current curve from the tables and the EA clipped at its
       slew current, compared with a transient of the kit's M0 (within 20 %).
   * - R25, phase margin at one corner
     - 39 deg was quoted at ff_hot while the model gives 34 deg at ss_hot, and M0 was re-sized at each corner.
     - One design evaluated at all nine corners, the least margin reported.
     - M0 is sized once, at the corner that needs it widest, in whole fingers, and R1/R2 and Rb once in
       squares. `figlio hand` prints each figure's worst value with its corner and case over nine corners,
       VIN 2.7 and 3.6 V, five loads and both C_L. tests/test_design.py finds the worst corner in either
       order of the corners, for single figures and for the whole evaluation.
   * - R26, closed-form poles out of their range
     - At 0 mA and 100 pF the second pole lies below the unity-gain frequency, and at 2 mA and 0 pF the
       non-dominant roots are complex.
     - Poles from the roots of the full polynomial, the closed form marked invalid outside its assumptions.
     - Poles and zeros are the roots of the loop's numerator and denominator, with Cgd and the pole at FB.
       The closed form is printed with "invalid" and its reason where the second pole lies below twice the
       unity-gain frequency or the poles hold a complex pair. tests/test_design.py holds a case of each.
   * - R27, bias from the square law
     - The bias device sits at 35 to 90 mV of overdrive, where the square law gives a spread over corners of
       3.6 times against 2.3 times simulated.
     - The beta multiplier is solved from the lookup at each corner and VIN.
     - figlio.design.bias solves the four devices of the beta multiplier from the tables at each corner and
       VIN, and tests/test_bias.py compares it with a transistor-level beta multiplier of the same sizes at
       tt, ss_cold and ff_hot (within 15 %).
   * - R28, loop test on the model's own circuit
     - tests/test_loop_ac.py simulates the two-node circuit of the model and so checks only the linear solve.
     - The kit's M0 at its operating point, a current-sink load and the loop broken at VSNS, with the model
       within 3 deg.
     - tests/test_loop_ac.py runs M0 as one kit instance a finger, the EA as a transconductance with its
       output resistance and capacitance, a current-sink load, and Middlebrook's double injection at VSNS.
       The model lies within 0.3 deg of it at 0 and 10 mA and both C_L (doc/hand_model.md, section 5).

4. Findings on the redesigned fast path
---------------------------------------

The findings of section 6 of "Design review of the Figlio plan" (R29 to R38) are listed in the table below with
the part of the repository that covers each. The circuit is described in the datasheet of figlio_ldo,
sections 7.7 and 7.8, and the open rows are named by their keys in signoff/pending. The figures are those of
`signoff run signoff/ldo_sky130.toml` on the tree of commit 24bac0b (datasheet, section 7.8).

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R29, VOUT-powered OTAs and the brown-out
     - With the OTAs on VOUT and the divider at a quarter, VOUT reached 2.58 V when VIN returned from a 1 V
       brown-out at no load.
     - Part of M0's minimum load independent of the bias and VIN, and the own row vout_peak at 1.95 V.
     - The divider keeps half of its former current (7.75 uA at tt). The own rows vout_peak (enable bench) and
       vout_peak_load_step (load_step bench) of signoff/ldo_sky130.toml bound VOUT at 1.95 V, and the enable
       bench prints core_stress_v. vout_peak is met on the schematic at all nine corners (1.911 V at sf_cold)
       once the VIN detector of R36 is in; without it the brown-out gave 2.57 V. vout_peak_load_step misses on
       the release (2.059 V at ss_hot, ``ldo_sky130:spec:vout_peak_load_step/schematic``).
   * - R30, offset of the core pair
     - A 6:4 pfet_01v8_lvt pair of 4/1 um has 4.35 mV of offset sigma and trips below its budget at the cold
       corners.
     - A larger pair or mirror, sized by the hand model at every corner.
     - The pair is 6:4 of 4/1 um with a 1/2 um nfet_01v8 mirror. Forty mismatch samples at tt give 4.25 mV for
       OTA A and 4.92 mV for OTA B, and a dc sweep puts the least trip at 25.1 mV at FB (ss_cold), above the
       budgets that these sigmas and the EA's 2.29 mV give at tt (20.5 mV for OTA A, 22.3 mV for OTA B). The hand model's check of the budget at every corner
       and its comparison with mismatch samples are in doc/hand_model.md.
   * - R31, two strong paths cycle
     - MGPD and MGPU both 20 times stronger gave up to 1.2 V of settled ripple at 0 pF.
     - Only MGPD is made strong, with an asymmetry that the hand model shows.
     - MGPD's limit is 3 fingers of 5/0.5 um; MGPU's limit is doubled to 8 fingers on PB, about 9.6 uA at ff_hot,
       beyond which VOUT rings at 100 pF (datasheet, section 7.10). settled_ripple (0.38 mV) and injectors_off
       (0.124 V) are met on the schematic at all nine corners. A stronger MGPD (5 to 10 fingers) cycled while
       VIN fell at 0 pF (datasheet, section 7.7). Twenty pulses back to back at ss_hot and ff_cold show no
       cycle (``bash scripts/pulse_train.sh``, datasheet, section 7.10). The hand model's cycle check
       (cycle_margin_mv) finds cycles that the bench does not show, so it is printed and does not refuse a
       sizing (tests/misses.md, ``figlio:plan:cycle_refusal``).
   * - R32, load-following MPD
     - MPD's firing current at 0.8 of M0's current made OTA B and INVB chatter.
     - A small share, checked at every turn-on route.
     - MSD, 1/16 of M0 on G, adds a share of M0's current to MPD's firing current only while INV2 fires
       (0.49 of the load at the release with MPD's mirror of 8). A share of 0.71 gave about the same overshoot
       and 0.98 a larger one at 0 pF (datasheet, section 7.9, attempts 32 to 35); twenty pulses back to back at
       ss_hot and ff_cold show no cycle (``bash scripts/pulse_train.sh``). The overshoot stays open
       (``ldo_sky130:spec:overshoot/schematic``).
   * - R33, VREF over resistor bias
     - The resistor-mix bias moved the binding quiescent corner to ff_cold.
     - A mix whose current peaks hot, checked at all nine corners.
     - VREF over 1022 squares of res_high_po and 56 of res_xhigh_po, forced by a loop with a native follower
       (datasheet, section 7.10). The hand model puts its largest current at ff_hot and its spread at 1.38,
       and refuses a mix above its bound of 1.45 (tests/test_bias.py). ngspice applies no temperature term to
       res_xhigh_po, so in simulation the bias and the quiescent current still peak at ff_cold (57.59 uA,
       within 60 uA; ``figlio:plan:bias_peak_ff_hot``). tests/test_bias.py compares the committed cell with
       the hand model at the nine corners within 10 %. The enable time is 3.63 us (ss_hot). The start-up
       pull-up MS3 now sits on ENB, eight 0.5/20 um fingers in series, so a zero-current bias is no operating
       point (56.74 uA at ff_cold; datasheet, section 7.11).
   * - R34, latch clear without OTA A's supply
     - OTA A on VOUT sits low while VOUT is near 0 V, so a clear from "FB above the trip" arms MGPD and MPU too
       early.
     - The clear also needs VOUT good, read by a VIN-powered detector.
     - The latch's comparator runs from VIN, not from VOUT, so it reads FB while VOUT is low, and the clear
       needs the bias (its tail on PB and the reset on NB). `bash scripts/latch_routes.sh` at ss_cold and
       ff_hot shows the latch clearing with FB within 1.2 mV of VREF on the EN edge, the VIN ramp and the
       brown-out, with MGPD's gate below 9 mV and MPU's source-gate voltage below 0.12 V while it is set
       (datasheet, section 7.12).
   * - R35, level trip too late at 0 pF
     - VOUT passes 100 mV about 23 ns into the edge, while a level trip behind the 2:1 divider fires later, and
       a fast pfet_01v8_lvt pair has a large offset.
     - Trigger on the droop as well, through a capacitor from VOUT, with the level trip as a backstop.
     - CX couples VOUT into OTA A's mirror. Droop detectors through a capacitor into OTA A's output, into G and
       into OTA A's input were tried (datasheet, section 7.7, attempts 12 to 14 and 18); those that answered in
       time made the paths cycle, and none was kept. The undershoot stays open
       (``ldo_sky130:spec:undershoot/schematic``).
   * - R36, nothing bounds VOUT below 1.95 V
     - A brown-out of VIN to 1 V and back at 100 pF gave 2.58 V; with M0 off only the divider sinks.
     - A sink on VOUT that needs neither M0's current nor the bias, G held at VIN while VIN is low, and the own
       row vout_peak.
     - figlio_vdet, powered from VIN, drives MGH (G to VIN), MDA (OTA A's output low) and MDV (VOUT to VSS)
       while VIN is below 2.55 V, or below 2.40 V once it has been above: a divider of VIN against VREF, a
       comparator on the bias and a switch that shorts part of the divider set both thresholds at every
       corner, and a PMOS diode with an NMOS threshold holds VL high below the comparator's working voltage
       (doc/figlio_ldo.md, section 7.17). vout_peak is met on the schematic at all nine corners (1.923 V).
   * - R37, VOUT-powered OTA on SG13G2
     - VOUT 1.2 V leaves no headroom for a PMOS pair and tail.
     - An NMOS pair on SG13G2, or HV OTAs on VIN there.
     - Not built yet: figlio_ldo on SG13G2 (``ldo_sg13g2:*``).
   * - R38, open-loop mismatch bench
     - Driving VSNS open-loop at 10 mA moves VOUT to VIN or to 0 V, where the VOUT-powered OTAs are measured at
       the wrong supply.
     - Hold VOUT with a source at the sample's closed-loop value and drive VSNS apart.
     - The mismatch bench joins VOUT to a source at the sample's 10 mA value through 1 mOhm and ramps VSNS
       apart through a source between VSNS and VOUT, so each OTA is measured on its closed-loop supply
       (doc/figlio_ldo.md, section 7.13; rows trip_a_mismatch and trip_b_mismatch).

5. Findings after the review
----------------------------

The finding below was reported after the review of the plan, from a case that no bench of the project runs.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - Short EN low pulse
     - A 200 ns EN low pulse at ss_cold, VIN 2.7 V, no load, 0 pF fails turn_on_overshoot.
     - No circuit change. Turn-on rows hold after 2 us of EN low.
     - Datasheet, sections 2 and 4, and signoff/pending.
