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
       -38.4 dB at worst (ff_cold).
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
       ratios lie between 0.982 and 1.013.
   * - R3
     - Route inductance from the cascode node to its pin is in no netlist, and 10 pH moves the
       notch enough to lose about 9 dB of rejection at ss_cold.
     - blocking
     - ``lna2460`` holds an estimated series inductor at every RF pin of a cell that will be
       drawn (b, e, x, c), at 0.5 pH/um of route inside the core, and every network is tuned
       with them in place.
     - ``make studies`` scales all eight route inductors by 0.5, 1 and 2 at ss_cold and ff_cold
       (doc/studies.md). Rejection stays at 29.5 dB or more, the least with the route doubled at
       ss_cold. The inductors will take their lengths from the drawn core once it exists.
   * - R4
     - cap_cmim at bcs moves each 40 GHz resonance up by 5.4%, and a notch of 60 pH and 264 fF
       then gives -13.4 dB a stage instead of -21.3 dB.
     - serious
     - The notches and the two dual-band loads, which have their own 40 GHz zeros, were tuned
       together against the device data of all four corners with cap_cmim scaled by 0.9 and 1.1.
     - sparam at every corner (rejection is 33.2 dB at worst, at ss_cold), and ``make studies``
       with both notch capacitors scaled by 0.9 and 1.1 at tt (doc/studies.md), where the 0.9
       case gives 32.4 dB.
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
     - The CB bypass has its ground plate on its own pin (base_ground), and ``lna2460`` returns
       it to vss through 5 pH, the estimate for the 10 um loop of a bypass drawn beside the
       device.
     - ``make studies`` runs mu_min at ff_cold with that return doubled and with the local bypass
       removed (doc/studies.md). Doubling the return takes mu_min from 1.174 to 1.165. Removing
       the bypass moves it too, but up, to 1.233, so with these estimates the base route is not
       what limits mu. The drawn length will replace the estimate.
   * - R7
     - The gain budget leaves out the detuning of every LC network by the capacitor corners, about
       4 dB at 61 GHz for a response of Q 10.
     - serious
     - The networks were tuned against all four corners at once, for 15 dB or more at the band
       edges at typical.
     - sparam prints S21 at 23.5, 24.5, 59 and 61 GHz at every corner. The lowest passband S21 is
       15.3 dB (ss_hot).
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
     - The supply bench at every corner reads -32.5 dB at worst (tt).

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
     - Not built yet. The rule stands with the core_layout row in signoff/pending.
   * - 2
     - The bypass capacitors inside the drawn cells are seen with no inductance, so the rail
       filter reads 10 dB better than the chip and mu cannot see a long CB base loop.
     - serious
     - Every bypass cap in the cascode cells has its ground plate on its own pin (base_ground,
       filter_ground, rail_ground), and ``lna2460`` returns each to vss through its estimated
       loop inductance (5 pH for the CB base, 10 pH for the 3 pF rail caps), in every bench.
     - Every bench carries them. They exposed S1 above. ``make studies`` doubles all six returns
       (doc/studies.md), which takes supply_band to -18.5 dB at ff_cold, still inside -15 dB.
   * - 3
     - The line from core to coil is counted in the coil's L and again in the pin inductor, which
       mistunes the notch by 2.5 ohm at 40 GHz on the chip.
     - serious
     - The pin inductors in ``lna2460`` cover only the route inside the core. Each coil's L holds
       the line from the core edge to the coil, as the coil table of the datasheet says.
     - By construction of the netlist. No run can show the split, so it stays a rule for the
       layout.
