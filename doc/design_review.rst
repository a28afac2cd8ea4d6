Design review of the lna2460 plan
=================================

The plan was reviewed before any design work, and a second set of cases was read against the plan
and the specification later. Each finding below is kept with its failing case, the fix that is now in
the circuit or in the plan, and the test or run that covers it. Figures come from
``signoff run signoff/lna2460.toml`` with lna_core extracted from its drawing and the networks
around it schematic, unless the entry says otherwise.

.. list-table:: First review
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A CB base tied to the raw vcc pin injects in-band ripple into c1 and c2, about -9 to +1 dB
       at the output against -15 dB.
     - blocking
     - Each CB base is fed from vcc through 500 ohm of rppd into 2 pF of cap_cmim beside the
       device (``lna_cascode1``, ``lna_cascode2``).
     - The supply bench at every corner (row supply_band), and the diagnostic bench
       ``supply_cb_base``, which drives only the two CB base nets through the Norton form of
       their feeds. Its project row cb_base_ripple holds that share under -25 dB. It reads
       -37.7 dB at worst (ff_cold).
   * - R2
     - The RF base current drops across Rf and Rb with no matching drop in the reference, so
       the stages run at 2.5 to 3.15 mA instead of 3.5 mA.
     - serious
     - 10 (Rb + Rf) of the same rppd width sits in the reference base, with one RC section a
       stage (``lna_bias``). iref also carries the base currents of all three devices, so the
       reference base resistor is 4.5 kOhm above 10 (Rb + Rf), which makes up for them as beta
       moves, and an 8 ohm emitter trim makes up for the DC drop of the stage emitter coils and
       their drawn routes (H1).
     - Every bench prints ic1_ma, ic2_ma, the current into iref and their ratios. The project
       rows bias_stage1 and bias_stage2 hold each stage current within 5% of ten times iref at
       every corner. The ratios to ten times iref lie between 0.985 and 1.007.
   * - R3
     - Route inductance from the cascode node to its pin is in no netlist, and 10 pH moves the
       notch enough to lose about 9 dB of rejection at ss_cold.
     - blocking
     - ``lna2460`` holds a series inductor at every RF pin of the drawn core (b, e, x, c), at
       0.5 pH/um of route inside the core, and every network is tuned with them in place.
     - The inductors hold the lengths that layout/core.py prints for the drawn core, from 11.1 pH
       at e to 23.9 pH at c, and tests/test_layout.py fails if ``lna2460`` differs from them.
       ``make studies`` scales all eight by 0.5, 1 and 2 at ss_cold and ff_cold (Studies,
       Route inductance).
       Rejection stays at 34.9 dB or more, the least with the route halved at ff_cold.
   * - R4
     - cap_cmim at bcs moves each 40 GHz resonance up by 5.4%, and a notch of 60 pH and 264 fF
       then gives -13.4 dB a stage instead of -21.3 dB.
     - serious
     - The two notches and the traps of the two dual-band loads are staggered from 32 to 47 GHz
       and were tuned together against all four corners, so the stop band is wide enough for
       the capacitor corners.
     - sparam at every corner (rejection is 35.8 dB at worst, at ff_cold), and ``make studies``
       with both notch capacitors scaled by 0.9 and 1.1 at tt (Studies, Notch capacitor
       corners), where the 0.9 case gives 39.8 dB.
   * - R5
     - With Q set to 15 at 24 and 60 GHz, a notch coil peaks at Q 16.6 near 40 GHz and flatters
       the notch by 0.8 dB a stage.
     - serious
     - A coil has Q of 15 where it works. Notch coils and the 40 GHz branches of the loads use
       f1 = f2 = 40 GHz (``coil``).
     - ``benches/coil.sp`` prints Q at 24, 40 and 60 GHz for both uses, and tests/test_coil.py
       checks 15 at the working frequencies, 16.6 between the bands for a dual-band coil and 13 to
       14 in the passbands for a notch coil.
   * - R6
     - Inductance in the CB base makes negative resistance at its emitter near 100 GHz, and the
       mu row cannot see it because the bench holds the pin with no inductance.
     - serious
     - The CB bypass is four 0.5 pF plates around the device, none more than 5 um from it in
       the drawing, each with its ground plate on its own pin and returned through 10.9 pH, its
       drawn 21.8 um loop at 0.5 pH/um.
     - ``make studies`` runs mu_min and the ringing after a kick at ff_cold with those returns
       doubled and with the local bypass opened (Studies, CB base route and local bypass). The
       plates are part of the extracted core, so the second case opens their eight returns with
       1 H each. Removing the plates from the schematic cascode cells, as the study did before
       the drawing, would no longer reach the simulation. mu_min reads 1.078 in all three cases, because its least
       value sits at 1 GHz, where the two-port is passive and mu is 1/abs(S22). The ringing reads
       0.0025, 0.0014 and 0.0002. The ringing row is what sees the CB base (case K1 below).
   * - R7
     - The gain budget leaves out the detuning of every LC network by the capacitor corners, about
       4 dB at 61 GHz for a response of Q 10.
     - serious
     - The networks were tuned against all four corners at once, for 15 dB or more at the band
       edges at typical, with each band's peak within 2 dB of its band at typical.
     - sparam prints S21 at 23.5, 24.5, 59 and 61 GHz at every corner. The lowest passband S21 is
       12.1 dB (ss_hot).
   * - R8
     - A fault planted in a cell that is later drawn stops acting on every figure once the
       extracted netlist replaces the schematic.
     - serious
     - The second circuit fault is a unit slip in Le of ``lna_input``, a cell that stays schematic.
     - The [[fault]] emitter_coil_unit (tests/faults/emitter_coil_unit.patch, 37.5 nH for
       37.5 pH) on s21_min, caught at every corner. With the slip S21 falls to 0.8 dB at best
       (ss_cold), and stage 1's current to a tenth.

.. list-table:: Found in the first supply run
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The plan expected the load tank to divide rail ripple by 15 to 20 dB at c1. The collector
       is a current source, so c1 follows vr almost whole, and with one section of 8 ohm and
       3 pF behind a 10 pH return the first cut read +8 dB at 60 GHz against -15 dB.
     - blocking
     - Two RC sections feed each load rail, 40 ohm and 3 pF twice for stage 1 (whose ripple
       stage 2 amplifies) and 25 ohm and 3 pF twice for stage 2. The drop is nominally 280 mV and
       175 mV, and the CB keeps 0.50 V of Vce or more (stage 1 at ss_hot, printed by every bench
       as vce_cb1_v).
     - The supply bench at every corner reads -31.3 dB at worst (ff_cold).

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The drawn cells are checked one by one, so a short or swap between them in the core, and
       the capacitance between cells, would pass every row.
     - blocking
     - The core is drawn and checked as one cell, ``lna_core``, which joins both cascodes and
       the bias and takes the layout key in both configurations.
     - layout/core.py draws ``lna_core``, and ``signoff run signoff/lna2460_core.toml`` ends
       SIGNOFF PASS: DRC with no errors, a unique LVS match, extraction, the function row on the
       extracted core at every corner, and the planted fault below (L5), which LVS catches. Every
       row of signoff/lna2460.toml runs on the same extracted core.
   * - 2
     - The bypass capacitors inside the drawn cells are seen with no inductance, so the rail
       filter reads 10 dB better than the chip and mu cannot see a long CB base loop.
     - serious
     - Every bypass cap in the cascode cells has its ground plate on its own pin, and
       ``lna2460`` returns each to its ground pin through a loop as long as its plate's side
       (case F5 below), in every bench.
     - Every bench carries them. They exposed S1 above. ``make studies`` doubles all sixteen
       returns (Studies, Bypass returns), which takes supply_band to -15.8 dB at ff_cold, still
       inside -15 dB, and mu_ground to 1.014 at ff_cold.
   * - 3
     - The line from core to coil is counted in the coil's L and again in the pin inductor, which
       mistunes the notch by 2.5 ohm at 40 GHz on the chip.
     - serious
     - The pin inductors in ``lna2460`` cover only the route inside the core. Each coil's L holds
       the line from the core edge to the coil, as the coil table of the datasheet says.
     - layout/core.py measures each route from the device to its pad on the core edge, where the
       coil's line begins. No run can show the split, so it stays a rule for the chip's layout.

.. list-table:: Review of the first circuit and of the updated plan
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Each 10 pF bias filter capacitor was one 81.6 um cap_cmim, 6,659 um2 of MIM, above the
       5,625 um2 that one device may hold (MIM.g).
     - blocking for layout
     - Each 10 pF is two 57.7 um devices in ``lna_bias``.
     - drc of the drawn ``lna_core`` passes with the four 57.7 um plates.
   * - F2
     - The coils had no capacitance. Half of a TopMetal2 estimate and no retune took rejection
       to 14.7 dB at ss_cold, and the 786 pH output shunt coil resonated near 34 GHz.
     - serious
     - ``coil`` carries the substrate capacitance of a 6 um one-turn TopMetal2 loop as a pi, and
       every network was retuned with it, with no coil above 286 pH.
     - Every row at every corner with the pi in place, the project row coil_self_resonance
       (71.8 GHz at least, the coils bench), and ``make studies`` at 0.5 and 1.5 times the
       capacitance at ss_cold, ss_hot and ff_cold, where rejection stays at 26.6 dB or more,
       S21 at 9.8 dB, S11 at -8.6 dB and NF at 5.9 dB.
   * - F3
     - mu was shown only with an ideal common ground. 10 pH in the one vss pin gave 0.67 at
       ff_cold, and 0.5 fF from c2 to b1 gave 0.79.
     - serious
     - Two ground pins (G1). Stage 1 and stage 2 sit at the two ends of the drawn core, 137.5 um
       apart, with two grounded strips and the reference between them.
     - On the extracted core mu_min reads 1.078 and the project row mu_ground (10 pH in each pin,
       every corner) 1.069 at least. The sparam bench prints c2_b1_ff from the extracted
       netlist, and Magic extracts no capacitance between c2 and b1 (0 fF).
   * - F4
     - Rb ended ``lna_bias``, so the whole bias route hung on the RF base. 20 fF more at b1 took
       S11 to -6.7 dB at ss_hot.
     - serious
     - Rb sits in each cascode cell beside the CE base, and ``lna_bias`` ends at its filter
       capacitors, so the route runs on the filtered feed.
     - s11_max and nf_max at every corner on the extracted core, where b1 carries 11.3 fF of
       wiring. S11 is -10.0 dB at worst (ff_cold) and NF 5.6 dB (ss_hot).
   * - F5
     - The bypass returns were shorter than their plates. 20 pH on the rail returns took
       supply_band to -17.8 dB at ff_cold, and 25 pH on the CB base returns mu to 0.96.
     - serious
     - Each return is its plate's side and tab as drawn, at 0.5 pH/um. The 3 pF rail capacitors
       are two 1.5 pF plates each (17.6 pH a return), and the 2 pF CB base bypass four 0.5 pF
       plates (10.9 pH a return).
     - supply_band (-31.3 dB at worst), mu_min, mu_ground and ringing at every corner, and
       ``make studies`` at twice the returns (second review, case 2).
   * - G1
     - One vss pin shared by both ports cannot hold mu above 1 with 10 pH, and damping that
       helps costs 3.3 dB of gain at ss_hot.
     - serious
     - Pins vss (input side and substrate) and vss_out (output side), with the substrate on
       vss alone.
     - The project row mu_ground. ``make studies`` finds 4.45 pH (ff_cold) as the largest
       inductance both pins may share, which the datasheet gives.
   * - G2
     - supply_cb_base drove a net inside a cascode cell, which does not survive extraction, so
       the row would read a floating node.
     - serious
     - ``lna_core`` brings out both CB bases (and every other net a bench drives or probes) as
       ports. The bench drives xdut.cb_base1 and xdut.cb_base2 and stops with an error unless
       each sits within 50 mV of vcc.
     - supply_cb_base at every corner (cb_base_ripple). A renamed node made the run exit 1,
       and a probe of a missing node voids the run as an ngspice error.
   * - G3
     - The notch slip does not fail the rejection row, so a done criterion of SIGNOFF PASS could
       not be met while that listed miss stands.
     - serious
     - The fault entry on the rejection row is a listed miss, and the project row
       rejection_typical catches the same patch.
     - The two [[fault]] entries. With the staggered resonators the slip sits in notch 1. Since
       the retune on the extracted core, and with the drawn wires' resistance and the 60 fF
       interstage block, it leaves 37.0 dB at tt and 32.3 dB at ss_hot, so rejection_typical no
       longer catches it either, and both
       entries are listed misses. The resonators bench catches it (H5).
   * - G4
     - The Le slip entered against s21_min runs that row alone, and model_gain_24 cannot see
       it, because the model's blocks carry the same slip.
     - serious
     - The model bench prints the model's own 24 GHz gain, held at 9 dB or more by the project
       row model_gain_own, and a second entry of the same patch names that row.
     - The [[fault]] emitter_coil_unit_model, caught at every corner. Without the slip the
       model's 24 GHz gain is 18.1 dB at tt, 18.9 dB at ss_cold, 15.2 dB at ss_hot and 19.5 dB at
       ff_cold. With it the gain is -1.1, 0.9, -1.6 and -1.1 dB, and the chain's gain moves
       with it to within 0.002 dB, so model_gain_24 passes under the slip as expected.
   * - G5
     - One piece of work for the realism repairs, the retune and the drawn core does not fit
       the time it was given.
     - serious
     - The schematic repairs and the retune come first, and the drawing of the core follows
       on its own.
     - None needed. The drawing followed on its own, and the table below holds what it found.

.. list-table:: Found in the retune
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - With each CB base bypass as one 2 pF plate on an 18.5 pH return, the circuit rang near
       175 GHz at tt and broke into a 28 GHz oscillation at ff_cold, with mu at 1.07 or more
       from 1 to 100 GHz.
     - blocking
     - Four 0.5 pF plates a stage, each on its own return, 9.5 pH at the fix and 10.9 pH as drawn.
     - The kick bench and its project row ringing at every corner (0.0017 at most), and the
       function row at ff_cold, which read -1.5 dB before the fix.
   * - K2
     - With every coil's substrate pi on vss, mu with 10 pH in each pin read -0.49 at 64 GHz,
       because 47 fF of the output shunt coil returned through the input side's pin.
     - serious
     - Each coil's pi returns to the ground of its own network, and the output-side coils need
       their substrate rings on vss_out.
     - mu_ground at every corner.

.. list-table:: Found in the drawing of the core
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The first floorplan put the vr pads 250 um from the c pads, out of reach of a 119 pH load
       coil.
     - blocking
     - Each stage's rail plates stand beside its collector pad, 7.5 um from it.
     - By the drawing. layout/core.py prints the 5.9 um route from the plates to the vr pad, and
       ``lna2460`` holds it as lvr1 and lvr2.
   * - L2
     - The interstage's 9 pH base coil stood for a line that is 121 um long between the c1 and
       b2 pads.
     - serious
     - The base coil is at least that line's 60.5 pH, and the retune on the extracted core set
       it to 63.5 pH.
     - tests/test_layout.py holds the coil at or above the line that layout/core.py prints.
   * - L3
     - Two vss islands were joined only through the substrate, which LVS refuses.
     - serious
     - A Metal5 bridge across the centre column.
     - lvs of ``lna_core``.
   * - L4
     - With the schematic tune and the extracted core, mu with 10 pH in each pin read 0.85 at
       ff_cold near 85 GHz, because stage 2's wiring capacitance to the substrate returns
       through vss.
     - serious
     - Every network retuned on the extracted core with mu_ground in the search.
     - mu_ground at every corner, 1.069 at least (ff_cold).
   * - L5
     - A CE emitter left unconnected in the drawing must not pass.
     - serious
     - The planted fault tests/faults/emitter_unconnected.patch leaves out the Via2 array that
       joins the stage 1 emitter strip to its route.
     - The [[fault]] of signoff/lna2460_core.toml with fails = "lvs", which LVS catches. It
       reports port e1 without its npn13G2 emitter.

.. list-table:: Review of the drawn core, and of the plan for wires, large signal and modes
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - Each emitter route was about 2.9 ohm at the kit's typical via and sheet values, and the
       netlist held only its inductance. With it in, the stages fell to 0.857 of ten times iref
       and S21 by 3 dB at tt.
     - blocking
     - Every metal from Metal2 to Metal5 over the emitter strip and a TopMetal2 lead to the pad,
       0.415 ohm. Every port route's resistance stands in ``lna2460`` beside its inductor, and the
       bias emitter trim is 8 ohm.
     - tests/test_layout.py holds each resistor equal to the printout of ``make layout`` and the
       emitter route within 0.5 ohm. The bias rows read 0.987 (ss_hot) to 1.012 (ff_cold), and
       every row holds at every corner with the resistors in.
   * - H2
     - The supply feed of each load rail broke the kit's maximum current densities at 3.65 mA (one
       TopVia1, 2 x 2 cuts, 1 um Metal1 and Metal4).
     - serious
     - Every stage-current route is drawn for 4.5 mA, with via arrays as wide as their plates.
     - ``make layout`` prints each route's use of its rating, and tests/test_layout.py fails over
       100%. The most used step is the 5 um rail resistor body of stage 1, at 75%.
   * - H3
     - The same feeds added about 30 ohm that no netlist held.
     - serious
     - The routes inside the core are 0.24 to 1.09 ohm each (vcc trunk to stage 2's first rail
       resistor the largest), 2 ohm or less by the same test.
     - tests/test_layout.py. What the rail drop costs in large signal is left to the large-signal
       benches.
   * - H4
     - The CB collector lead was 1 um of Metal3 carrying the whole stage current.
     - serious
     - The collector bar climbs to TopMetal2 over the device and runs to the pad on it, 0.679 ohm.
     - tests/test_layout.py (26% of its rating).
   * - H5
     - The planted notch slip is caught by no rejection row, as four staggered resonators share
       the stop band.
     - serious
     - The resonators bench holds each notch and trap resonance, in place with its route, in its
       own window.
     - The fault entry notch_capacitor_unit_resonance, caught at every corner (notch 1 at 1.59 to
       1.75 GHz against 40 to 45 GHz). The two rejection entries stay listed misses.
   * - H6
     - Large signal is not characterised.
     - serious
     - The Large signal section of the plan.
     - The compression, intermodulation and desense benches, with a row for each of their seven
       figures at every corner. The least is ip1db_24 at -24.8 dBm (ss_cold), after the
       interstage block went to 60 fF.
   * - I1
     - Large-signal records and a wake-up judged on S21 would take CI past half an hour.
     - serious
     - Tones on a 1 GHz grid, 1 ns records, bisection with a fixed count, wake-up on the stage
       currents.
     - The large-signal benches run as planned, each family under 3 minutes at one corner. The
       intermodulation records settle for 1 ns, as the 24 GHz tanks still ring 63 dB below the
       tone after 0.5 ns. The standby bench judges the wake-up on the stage currents in a 410 ns
       transient with no RF, within a band set by the stage-current study.
   * - I2
     - Half current misses 9 dB of S21 at ss_hot.
     - serious
     - Low-power rows at the datasheet's low-power minimums.
     - The _lp rows, set from the first low-power run with the extracted core (S21 of 6.3 dB at
       ss_hot), and power_lp at 6.5 mW at tt.
   * - I3
     - A standby fault in the schematic alone changes only the LVS reference.
     - serious
     - The slip goes into both the schematic and the layout script.
     - The standby_gate fault, built with make layout, fails standby_stages.
   * - I4
     - A low-power switch in the second reference's emitter sits in the mirror's Vbe loop.
     - serious
     - The switch stays out of the Vbe loop.
     - The switch sits in the second reference's base feed and carries its base current alone.
       bias_stage1_lp and bias_stage2_lp hold five times iref within 5%.
   * - I5
     - The standby current row would read the bench's 50 kOhm and miss the worst leakage corner.
     - serious
     - Measure at the vcc pin without the reference source, at every corner with at.
     - standby_current, with an ammeter at the vcc pin, the reference source at 0 A and its 50
       kOhm at 1 TOhm, at -40 and 85 C and 1.4 and 1.6 V at every corner.

The same review saw that the README sent the reader to the datasheet for results, and that S22
was not reported. The README now opens with a table of each row at its worst corner, and the sparam
bench prints S22 in each band (-4.6 dB at 24 GHz at ss_hot), which the datasheet gives at every
corner. It also saw that the model agrees with the chain by construction, since both use the same
extracted blocks. That stays as it is.

.. list-table:: Found in the drawing of the wires
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The first redrawn leads ran every metal from Metal2 or Metal3 to TopMetal2 along their whole
       length. That added 23 fF at c1, 10 fF at x1, 11 fF at e1 and 7 fF at b1 to the extracted
       core, and S21 at ss_hot fell to 8.5 dB at 61 GHz.
     - blocking
     - The lower metals stay where a lead climbs, and each lead runs to its pad on TopMetal2
       alone. The extra capacitance is now 8 fF at c1, 6 fF at x1 and e1, and 3 fF at b1.
     - s21_min at every corner, 12.1 dB at ss_hot.
   * - M2
     - With the route resistors and the redrawn leads in, S21 at 61 GHz fell by 2.1 dB at ss_hot,
       and the balance stretch row reads 2.67 dB there.
     - minor
     - None. ``make retune`` searches the two load tanks from the cells' values, and raises the
       least S21 over tt, ss_hot and ff_cold from 12.1 to 13.5 dB only by giving up 1.3 dB of S21
       at tt, so the loads keep their tune. The 60 fF interstage block later met the balance goal.
     - doc/retune.md, from ``make retune``.

The crossed corners of ``make crossed`` (Crossed corners), six crossings of process, supply,
temperature and passives outside the locked set, found no failing case with the 60 fF
interstage block. Every row that gates holds there. With 55 fF, S21 read 8.9 dB at the crossing
of slow HBTs and fast passives at 85 C, which is why the block is 60 fF.

.. list-table:: Review of the wires, large signal and modes as built, and of the plan for drawn networks, EM and model fidelity
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - The model's compression was held at 24 GHz at full power only. Its low-power fits used levels
       set at tt, which at ss_hot gave stage 2 a saturation of 842 V, and the model's low-power
       ip1db_24 read 7 dB above the chain's.
     - serious
     - Ladders in the whole chain bracket each stage's own 1 dB point at each corner and mode, a
       shape in each band, and the bench refuses a shape outside 0.3 to 30, a saturation more than
       ten times the ladder's largest wave and a ladder that does not bracket the point.
     - model_compression_24, model_compression_61, model_compression_24_lp and
       model_compression_61_lp at every corner, each its own bench. The pytest case
       test_rapp_fit_refuses_the_low_power_stage_2_drops_at_ss_hot makes the fit fail on the
       0.600 and 0.827 dB drops.
   * - J2
     - iip3_24 is the intercept of the 24/25 GHz pair, whose products lie outside the band, and
       the datasheet gave it as the band's intercept.
     - minor
     - The rows and the datasheet name both figures for their 1 GHz spacing, and an in-band pair
       runs as a make target.
     - The in-band intermodulation study in doc/studies.md at every corner, which the datasheet
       gives beside the rows. The 23.9/24.1 GHz pair reads 2.5 to 4.1 dB above iip3_24. The
       59.9/60.1 GHz pair reads -10.27 dBm at ss_cold, 0.6 dB below iip3_60 there and below its
       -10 dBm minimum, which no row holds for the in-band pair.
   * - J3
     - The desense figures are read while the blocker's own settling still moves them.
     - minor
     - The settling study holds each desense figure at its level for 100 ns.
     - The desense settling study in doc/studies.md at every corner, which the datasheet gives
       beside the rows. The settled levels are estimates from the drop after 100 ns and the slope
       of the drop at the bench's level. The cross-band figures settle up to 0.6 dB lower than the
       benches read (desense_24_by_60 at ss_hot), so the rows are not conservative everywhere, and
       every settled estimate still holds its row.
   * - J4
     - Wake-up was timed with iref kept on through standby, a state that the standby-current row
       does not allow.
     - minor
     - The standby bench times wake-up from both states, and the wakeup row takes the larger.
     - wakeup at every corner, 137.7 ns at ss_cold with iref switched off and on with en, against
       126.8 ns with iref kept on.
   * - J5
     - Stage 2 carries 5.0 mA at ip1db_24 at ff_cold after 100 ns, above the routes' 4.5 mA
       rating current.
     - minor
     - ``make layout`` prints each stage-current route's use at 5.0 mA as well.
     - tests/test_layout.py fails above 100% at either current. The largest use at 5.0 mA is 83%
       (stage 1's rail resistor body and supply route).
   * - K1
     - No return was chosen for a drawn coil's substrate capacitance. With the stage 2 and output
       coils' pis on vss, mu_ground read -0.93 at ff_cold.
     - blocking
     - Each coil's return is chosen before drawing, the inductor's third terminal a port of its
       cell.
     - Not covered yet. The coils as the kit's inductor PCells with their returns, and the
       mu_ground_q40 and ringing_q40 rows, are the next work and stand in signoff/pending.
   * - K2
     - The coil expression left out the PCell's two leads, about 13 pH a coil.
     - serious
     - L of loop and leads together, held within 5% of the kit's own estimates.
     - Not covered yet, by the same work as K1.
   * - K3
     - Q of 15 is not conservative for stability. With every coil at Q 24 mu_ground read 0.925
       at ff_cold.
     - serious
     - Rows mu_ground_q40 and ringing_q40, with the design tuned against them.
     - Not covered yet, by the same work as K1. Both rows stand in signoff/pending.
   * - K4
     - ``make em`` as first planned needs about 26 GB for the 277 pH coil on the finer mesh.
     - serious
     - Single coils on the coarse mesh, the largest first, with coupling from a Neumann sum.
     - Not covered yet. The EM check follows the drawn networks and stands in signoff/pending.
   * - K5
     - The model bench's chain searches and the emitter-coil fault's reruns of it would take CI
       past 30 minutes.
     - serious
     - Each compression comparison is its own bench, and the fault's model entry runs the model
       bench, which fits no compression and takes a few seconds a corner.
     - CI in a fresh clone, with its time in the README.

.. list-table:: Found in the low-power claims
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Low-power minimums read as holding over all conditions. S21 in low power fails at ff, 85 C,
       and at ss_hot with 350 uA into iref.
     - minor
     - The Modes section names where they hold.
     - None, words only.

.. list-table:: Found in the wide-line spacing
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Each stage's cascode node bar stood 0.23 um from the CE emitter strip, under M2.e, and the
       kit's deck passed it.
     - serious
     - The bar starts 0.24 um above the strip.
     - tests/test_spacing.py runs M1.e, M1.f, Mn.e and Mn.f unshielded on the drawn core, and finds
       both places in the planted tests/faults/node_bar_space.patch.
