Design review of the lna2460 plan
=================================

The plan was reviewed before any design work, and a second set of cases was read against the plan
and the specification later. Each finding below is kept with its failing case, the fix that is now in
the circuit or in the plan, and the test or run that covers it. Figures come from the schematic
runs of ``signoff run signoff/lna2460.toml`` unless the entry says otherwise. A finding whose test
has not run yet says so and names the work that will cover it.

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
       -37.6 dB at worst (ff_cold).
   * - R2
     - The RF base current drops across Rf and Rb with no matching drop in the reference, so
       the stages run at 2.5 to 3.15 mA instead of 3.5 mA.
     - serious
     - 10 (Rb + Rf) of the same rppd width sits in the reference base, with one RC section a
       stage (``lna_bias``). iref also carries the base currents of all three devices, so the
       reference base resistor is 4.5 kOhm above 10 (Rb + Rf), which makes up for them as beta
       moves, and a 3 ohm emitter trim makes up for the DC drop of the stage emitter coils.
     - Every bench prints ic1_ma, ic2_ma, the current into iref and their ratios. The project
       rows bias_stage1 and bias_stage2 hold each ratio within 5% of 10 at every corner. The
       ratios lie between 0.982 and 1.015.
   * - R3
     - Route inductance from the cascode node to its pin is in no netlist, and 10 pH moves the
       notch enough to lose about 9 dB of rejection at ss_cold.
     - blocking
     - ``lna2460`` holds an estimated series inductor at every RF pin of a cell that will be
       drawn (b, e, x, c), at 0.5 pH/um of route inside the core, and every network is tuned
       with them in place.
     - ``make studies`` scales all eight route inductors by 0.5, 1 and 2 at ss_cold and ff_cold
       (doc/studies.md). Rejection stays at 35.5 dB or more, the least with the route halved at
       ff_cold. The inductors will take their lengths from the drawn core once it exists.
   * - R4
     - cap_cmim at bcs moves each 40 GHz resonance up by 5.4%, and a notch of 60 pH and 264 fF
       then gives -13.4 dB a stage instead of -21.3 dB.
     - serious
     - The two notches and the traps of the two dual-band loads are staggered from 30 to 46 GHz
       and were tuned together against all four corners, so the stop band is wide enough for
       the capacitor corners.
     - sparam at every corner (rejection is 36.0 dB at worst, at ff_cold), and ``make studies``
       with both notch capacitors scaled by 0.9 and 1.1 at tt (doc/studies.md), where the 0.9
       case gives 35.0 dB.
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
     - The CB bypass is four 0.5 pF plates around the device, each with its ground plate on its
       own pin and returned through 9.5 pH, its 19 um side at 0.5 pH/um.
     - ``make studies`` runs mu_min and the ringing after a kick at ff_cold with those returns
       doubled and with the local bypass removed (doc/studies.md). mu_min reads 1.071 in all
       three cases, because its least value sits at 1 GHz, where the two-port is passive and mu
       is 1/abs(S22). The ringing row is what sees the CB base (case K1 below). The drawn
       lengths will replace the estimates.
   * - R7
     - The gain budget leaves out the detuning of every LC network by the capacitor corners, about
       4 dB at 61 GHz for a response of Q 10.
     - serious
     - The networks were tuned against all four corners at once, for 15 dB or more at the band
       edges at typical, with each band's peak within 2 dB of its band at typical.
     - sparam prints S21 at 23.5, 24.5, 59 and 61 GHz at every corner. The lowest passband S21 is
       13.9 dB (ss_hot).
   * - R8
     - A fault planted in a cell that is later drawn stops acting on every figure once the
       extracted netlist replaces the schematic.
     - serious
     - The second circuit fault is a unit slip in Le of ``lna_input``, a cell that stays schematic.
     - Not written yet. It stands in signoff/pending (emitter_coil_fault) and comes with the
       model, whose gain it must move.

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
     - The supply bench at every corner reads -35.4 dB at worst (tt).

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
     - The core is to be drawn and checked as one cell, ``lna_core``, which joins both cascodes
       and the bias and takes the layout key in both configurations.
     - ``lna_core`` exists as a schematic cell and ``lna2460`` instantiates it. Its drawing, DRC
       and LVS are not built yet and stand with the core_layout row in signoff/pending.
   * - 2
     - The bypass capacitors inside the drawn cells are seen with no inductance, so the rail
       filter reads 10 dB better than the chip and mu cannot see a long CB base loop.
     - serious
     - Every bypass cap in the cascode cells has its ground plate on its own pin, and
       ``lna2460`` returns each to its ground pin through a loop as long as its plate's side
       (case F5 below), in every bench.
     - Every bench carries them. They exposed S1 above. ``make studies`` doubles all sixteen
       returns (doc/studies.md), which takes supply_band to -20.9 dB at ff_cold, still inside
       -15 dB, and leaves mu_ground at 1.071.
   * - 3
     - The line from core to coil is counted in the coil's L and again in the pin inductor, which
       mistunes the notch by 2.5 ohm at 40 GHz on the chip.
     - serious
     - The pin inductors in ``lna2460`` cover only the route inside the core. Each coil's L holds
       the line from the core edge to the coil, as the coil table of the datasheet says.
     - By construction of the netlist. No run can show the split, so it stays a rule for the
       layout.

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
     - drc of the drawn ``lna_core``, which is not built yet (core_layout in signoff/pending).
   * - F2
     - The coils had no capacitance. Half of a TopMetal2 estimate and no retune took rejection
       to 14.7 dB at ss_cold, and the 786 pH output shunt coil resonated near 34 GHz.
     - serious
     - ``coil`` carries the substrate capacitance of a 6 um one-turn TopMetal2 loop as a pi, and
       every network was retuned with it, with no coil above 286 pH.
     - Every row at every corner with the pi in place, the project row coil_self_resonance
       (69.8 GHz at least, the coils bench), and ``make studies`` at 0.5 and 1.5 times the
       capacitance at ss_cold, ss_hot and ff_cold, where rejection stays at 24.9 dB or more,
       S21 at 12.0 dB, S11 at -9.3 dB and NF at 5.7 dB.
   * - F3
     - mu was shown only with an ideal common ground. 10 pH in the one vss pin gave 0.67 at
       ff_cold, and 0.5 fF from c2 to b1 gave 0.79.
     - serious
     - Two ground pins (G1). Stage 1 and stage 2 are to sit at opposite ends of the drawn core.
     - The project row mu_ground (10 pH in each pin, every corner) reads 1.071 at least. mu on
       the extracted core and the extracted c2 to b1 capacitance wait for the drawing.
   * - F4
     - Rb ended ``lna_bias``, so the whole bias route hung on the RF base. 20 fF more at b1 took
       S11 to -6.7 dB at ss_hot.
     - serious
     - Rb sits in each cascode cell beside the CE base, and ``lna_bias`` ends at its filter
       capacitors, so the route runs on the filtered feed.
     - s11_max and nf_max at every corner on the schematic. S11 and NF on the extracted core
       wait for the drawing.
   * - F5
     - The bypass returns were shorter than their plates. 20 pH on the rail returns took
       supply_band to -17.8 dB at ff_cold, and 25 pH on the CB base returns mu to 0.96.
     - serious
     - Each return is as long as its plate's side at 0.5 pH/um. The 3 pF rail capacitors are
       two 1.5 pF plates each (16 pH a return), and the 2 pF CB base bypass four 0.5 pF plates
       (9.5 pH a return).
     - supply_band (-35.4 dB at worst), mu_min, mu_ground and ringing at every corner, and
       ``make studies`` at twice the returns. The drawn lengths wait for the drawing.
   * - G1
     - One vss pin shared by both ports cannot hold mu above 1 with 10 pH, and damping that
       helps costs 3.3 dB of gain at ss_hot.
     - serious
     - Pins vss (input side and substrate) and vss_out (output side), with the substrate on
       vss alone.
     - The project row mu_ground. ``make studies`` finds 4.7 pH (ff_cold) as the largest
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
     - The two [[fault]] entries. With the staggered resonators the slip now sits in notch 1,
       which leaves 29.0 dB at ss_cold and 32.7 dB at tt.
   * - G4
     - The Le slip entered against s21_min runs that row alone, and model_gain_24 cannot see
       it, because the model's blocks carry the same slip.
     - serious
     - The model bench is to print the model's own 24 GHz gain, held by a project row, and a
       second entry of the same patch names that row.
     - Waits for the model (model and emitter_coil_fault in signoff/pending).
   * - G5
     - One piece of work for the realism repairs, the retune and the drawn core does not fit
       the time it was given.
     - serious
     - The schematic repairs and the retune come first, and the drawing of the core follows
       on its own.
     - None needed. The drawing stands in signoff/pending (core_layout).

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
     - Four 0.5 pF plates a stage, each on its own 9.5 pH return.
     - The kick bench and its project row ringing at every corner (0.001 at most), and the
       function row at ff_cold, which read -1.5 dB before the fix.
   * - K2
     - With every coil's substrate pi on vss, mu with 10 pH in each pin read -0.49 at 64 GHz,
       because 47 fF of the output shunt coil returned through the input side's pin.
     - serious
     - Each coil's pi returns to the ground of its own network, and the output-side coils need
       their substrate rings on vss_out.
     - mu_ground at every corner.
