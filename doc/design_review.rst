Design review
=============

The first table holds each finding of the plan's design review (Design review of the channel plan), R1 to R11, with the failing case, its severity, the change it caused and the test or run that covers it. Where that test is not built yet, the row says so and names its open item in ``signoff/pending``. The second table holds the four cases of a second review of the plan, S1 to S4, with the rule that each part must follow and where it stands. The third table holds the findings of the review of the changed plan that this project has answered so far, and the fourth the findings of the review of the changed design.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With IN set by an NMOS Vgs less a PMOS Vsg, IN spreads by 0.25 V over the corners in a window 0.02 V wide. The sinks leave saturation at ss, 20 °C, and M1 enters triode at ff, 100 °C.
     - high
     - The booster is a differential stage that holds IN at a reference VRI, about 0.1 V above the sinks' saturation voltage, through matched followers on IN and VRI.
     - The row ``headroom_in`` of the headroom bench (``benches/headroom.sp``, ``benches/headroom.py``), binding at the 18 points at Ipheff of -150 and +150 µA and offset codes 0110 and 1111, with ``headroom_in_crossing`` and ``headroom_in_mismatch``, and ``tests/test_headroom.py``. It is met on the schematic and not yet judged on the extracted netlist, because the channel has no layout (``todo:cell:rx_channel``). Its least value stands in the rx_channel operating point, section Headroom.
   * - R2
     - G1 was checked without body effect. With IN at 0.25 V it reaches 0.944 V at ss, 20 °C, 1.08 V, above its 0.93 V limit, and ff was checked only at 1.32 V.
     - medium
     - M1 sits in an isolated p-well with its body on IN and W about 160 µm. The booster load has at most 0.1 V saturation voltage, and the headroom table includes ff at 1.08 V.
     - The row ``headroom_g1`` of the headroom bench, with ``headroom_g1_crossing`` and ``headroom_g1_mismatch``. It is met on the schematic and not yet judged on the extracted netlist, because the channel has no layout (``todo:cell:rx_channel``). Its least value stands in the rx_channel operating point, section Headroom.
   * - R3
     - The fold source's output conductance takes signal current from D1, and the output mirror's drains differ by up to 0.8 V. At Ipheff = 0 the gain falls to 3.47 A/A at tt and 3.77 A/A at ss, 1.08 V, under the 3.8 A/A row.
     - high
     - The fold source is cascoded with 1 % budgeted for its loss, and low-voltage cascodes hold both mirror drains near 0.3 V.
     - The rows ``gain_ac`` and ``gain_step`` (``benches/ac.sp``, ``benches/step.sp``) and ``headroom_drains`` at the 18 points, met on the schematic and not yet judged on the extracted netlist (``todo:cell:rx_channel``). Their worst values stand in the rx_channel operating point, sections Gain, bandwidth and settling, and Headroom. ``tests/test_channel_gain.py`` holds the two gains within 1 % of each other at tt. The ratio of mirror_1x4 alone with matched drains is held by the row ``mirror_ratio`` at 18 points on mirror_1x4's extracted layout, with ``tests/test_mirror_bench.py``, and its figures stand in the rx_channel operating point, section Crossings.
   * - R4
     - The output mirror, sized for matching, carried only 50 µA at Ipheff = -150 µA, and its pole gave 31 to 49 MHz.
     - high
     - Ib = 300 µA and IF = 600 µA keep the mirror and M1 at 150 µA or more. The ac bench reports the lowest bandwidth of Ipheff -150, 0 and +150 µA.
     - The row ``bandwidth`` of the ac bench, the lowest of Ipheff -150, 0 and +150 µA at the 18 points. It is met on the schematic and not yet judged on the extracted netlist, because the channel has no layout (``todo:cell:rx_channel``). Its worst value stands in the rx_channel operating point, section Gain, bandwidth and settling. The headroom bench prints the currents of M1 and of the mirror's A unit, which the rx_channel operating point, section Operating point, gives at tt.
   * - R5
     - Settling was measured on the rising edge only and relative to the step. On the falling edge the ±1 % band of the end value is under 0.2 % of the step, which took 15.3 ns at ff, 100 °C, 1.32 V.
     - high
     - ``settle_ns`` is the worse of both edges, each to ±1 % of its end value. M1's lowest current is raised (R4), the offset sink has its own small unit, and Cin is budgeted at 0.3 pF above the diode.
     - The rows ``settling`` and ``settling_code15`` of the step bench with the post script ``benches/settle.py``, the worse of both edges, the second with all offset units on IN. Both are met on the schematic at 18 points and not yet judged on the extracted netlist (``todo:cell:rx_channel``), and their worst values stand in the rx_channel operating point, section Gain, bandwidth and settling. ``tests/test_settle.py`` checks the script against a single-pole response of known time constant, synthetic and from ngspice.
   * - R6
     - The mismatch row at 18 points needed 720 pair runs, about 100 CPU-minutes, more than a 60-minute CI on 2 cores.
     - high
     - CI runs 40 samples at each of the three corners as they stand (120 runs). The full draw runs before a release, and CI is budgeted at 10 s a run.
     - The measured time of a whole CI run on 8 and on 2 cores, recorded in each closing note. The full draw is ``todo:study:mc_full``.
   * - R7
     - Magic's device generator takes w as the width of one finger, while SPICE and xschem take the total W. An nf = 8 unit would be drawn eight times wider than its netlist, and LVS would fail on every multi-finger device.
     - high
     - The geometry object stores finger width and nf. Magic gets the finger width, and SPICE and xschem get nf times it.
     - ``tests/test_extract_width.py`` extracts an nf = 8 unit from its Magic layout and compares W with the netlist. ``tests/test_xschem.py`` compares the xschem netlist with ``write_spice`` device by device. LVS in signoff passes on mirror_1x4.
   * - R8
     - The ring check wanted one tap polygon around every device of the cell, so a clean rx_channel would print ``ring open`` and ``broken_ring`` had no passing baseline. A cell whose groups sit in subcells passed with nothing judged.
     - medium
     - Units are drawn with ``guard 0``, and each GuardRing is named and judged alone. The check flattens the cell first and fails when an expected group or ring is missing or nothing is judged.
     - The layout check ``python -m reversebiascells check`` with ``tests/test_check.py``, run on mirror_1x4, dac4 and capbank3 by ``make check-layout``, and the faults ``broken_ring`` and ``swapped_centroid`` in signoff. The check compares the centroids of every two matched groups exactly, so a move of any one unit by one grid step fails. ``test_one_unit_of_the_largest_group_moved_one_grid_step_fails`` moves one B unit of mirror_1x4 by 5 nm in x, and then in y, which puts the B centroid 1.25 nm from A's, and the check fails both. The same holds for dac4 (a unit of bit 0 and one of bit 3) and for capbank3 (a MIM unit of bit 2). The other cases are unequal offsets in both orders, every pair of three groups, a dummy missing at either end, a ring cut on one layer at a time, missing or unreadable layouts and a cell with nothing to judge. The units of mirror_1x4 are drawn with ``guard 0`` and its ring is the subcell ``mirror_1x4_ring``.
   * - R9
     - Every fault patch edits Python, but the copy that signoff plants it in holds the clean build, so the faulty views would never reach a check.
     - medium
     - Every ``[[fault]]`` entry has ``build = "make views layout"``.
     - The faults check in signoff, where ``broken_ring``, ``swapped_centroid``, ``swapped_centroid_gradient`` and ``open_dac_drain_lvs`` are caught after ``make views layout`` in the copy. The two faults that a row of the channel must catch are not planted yet, ``todo:fault:drop_output_finger`` and ``todo:fault:open_dac_drain``.
   * - R10
     - A matching budget of 0.6 % per unit left no margin, because a 3σ estimated from 40 samples carries about 11 % error.
     - medium
     - The design target is 3σ under 2.3 %, with the unit area set from a Monte Carlo of the unit.
     - The row ``gain_mismatch`` of the pair bench (``benches/pair.sp``, ``benches/pair.py``, ``tests/test_pair.py``), with 40 samples at tt, ss and ff. It is met on the schematic and not yet judged on the extracted netlist (``todo:cell:rx_channel``), and its judged figure at each corner stands in the rx_channel operating point, section Gain mismatch and the output mirror, with ``tests/test_pair_crosscheck.py``. The Monte Carlo of the mirror unit (``studies/run_mirror_unit.py``, described in the Output mirror unit study) was run once. The full 18-point draw is ``todo:study:mc_full``. The unit of the library cell mirror_1x4 (2 × 0.5 µm) is not sized by it.
   * - R11
     - With the raised currents, power reaches 3.3 mW at Ipheff = +150 µA and 1.32 V, and noise is 90 to 105 nA once the sinks keep a 0.2 V saturation voltage.
     - low (stretch)
     - None in the first release. Both stay stretch rows, printed with their values, because the power goal needs a class-AB output or adaptive bias.
     - The noise and power stretch rows. Their benches are not written yet; stretch rows gate nothing, so signoff notes them as not measured and no pending row lists them.

Cases of the second review
--------------------------

The studies behind S1, S2 and S4 are described, with their commands and figures, in the Second review studies.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - ID
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - The offset sink's small unit can miss the 0.5 LSB step limit under mismatch while a nominal dac bench reads about 1 LSB. A 4 × 0.5 µm nfet_01v8_lvt unit at 25 µA gives 0.49 to 0.53 LSB for the step from code 7 to 8 at 3σ.
     - high
     - The sink unit is sized so that the dac bench, run with mismatch samples, keeps ``step_min_lsb`` at or above 0.5 LSB at 3σ with room for the error of a 40-sample estimate. nfet_01v8 at 4 × 0.5 µm and nfet_01v8_lvt at 8 × 1 µm both meet it in the study of the Second review studies, section S1.
     - The rows ``offset_unit`` and ``offset_monotonic`` at the 18 points and the project row ``offset_monotonic_mismatch``, with 40 samples at tt, ss and ff, all from the dac bench (``benches/dac.sp`` and ``benches/dac.py``). They are met on the schematic, and their worst values stand in the rx_channel operating point, section Offset sink. The extracted netlist is not judged until the channel's layout exists, so the three rows stay in ``signoff/pending``. ``tests/test_dac.py`` tests the measurement and ``tests/test_dac_crosscheck.py`` compares iphunit_ua with a second method. The unit Monte Carlo in ``studies/`` ran once.
   * - S2
     - The NMOS pair of the booster has no room for its tail source. Behind 10/0.35 µm PMOS followers at 20 µA the tail node is at -0.056 V at ff, 100 °C (0.008 V with the followers' wells on VDD), and at 0.074 V at tt. Raising Vsg to lift it leaves the follower sources too little room at ss, 20 °C, 1.08 V.
     - high
     - The headroom bench prints a margin for the booster tail source and for the level shifts' current sources against their saturation voltages, as binding rows at all 18 points. The study shows that an NMOS pair behind PMOS followers does not fit at VIN = 0.25 V, so the channel drives its pair from NMOS diodes stacked on IN and VRI at the pair's current density, which puts the tail at VRI at every corner.
     - The rows ``headroom_tail`` and ``headroom_shift``. Both are met on the schematic at 18 points and not yet judged on the extracted netlist (``todo:cell:rx_channel``), and their least values stand in the rx_channel operating point, section Headroom. The single-device study in ``studies/`` was run once at four corners.
   * - S3
     - The ac, step and headroom benches leave the offset code open, so they could pass with the sinks off. Code 0 reaches Ipheff = -150 µA only with current drawn out of IN.
     - medium
     - Every bench that sets Ipheff names its code and drives Iph = Iphoff + Ipheff, with Iphoff taken at the same corner and supply. ac, step, inl and xtalk run at code 6 (0110), as the specification states for those rows (CMS Tracker Optical Readout Link Specification, Part 5.1, section 2.3, note 1). Headroom runs at codes 6 and 15, and a project row runs the step at code 15 for the sinks' capacitance.
     - ``benches/ac.sp`` and ``benches/step.sp`` run at code 0110 and ``benches/headroom.sp`` at 0110 and 1111, each with Iph from its measured Iphoff. The row ``settling_code15`` runs the step at code 1111. ``benches/inl.sp`` runs at code 0110 with Iph from its measured Iphoff, and the row ``inl`` is met on the schematic (rx_channel operating point, section INL). ``tests/test_channel_gain.py`` checks the codes that the ac and step decks drive. The xtalk bench is not built yet, ``todo:cell:rx_pair``.
   * - S4
     - The ring check as planned merges tap diffusion, implant and met1 into one polygon, so it passes a ring whose tap diffusion is open under continuous met1.
     - medium
     - Each named ring is one polygon with one hole on each of tap diffusion within psdm, li1 and met1 taken separately, and the hole holds every device of the arrays it was drawn around. The check's tests include a ring cut in one layer only, once for each layer, and ``broken_ring`` cuts the tap diffusion and its contacts alone.
     - The ring check judges tap diffusion within psdm, li1 and met1 one at a time, and ``tests/test_check.py`` cuts each layer alone by one grid step. The fault ``broken_ring`` cuts the tap diffusion and its contacts over 1 µm under whole li1 and met1.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - VRI was a 25 µA drop on an xhigh_po resistor and moved about 21 % with the resistor corner, while the sinks' saturation voltage follows the transistor corner. The locked corners always pair ss with high passives. At ss with low passives and 1.08 V, headroom_in read -3.5 mV at 20 °C and -11.7 mV at 100 °C (Ipheff -150 µA, code 0110).
     - high
     - The IN reference is a stack of a diode of the bias unit's device at 6.7 times the unit's current density on a copy of the bit 0 switch, fed with 25 µA, and the booster holds IN one lvt level shift below its top. No resistor sets IN. The cascode bias resistor XRRC went from 0.6 to 0.55 µm, because at ff with high passives it left the A cascode short of drain-source voltage (rx_channel operating point, section IN reference), and finding V1 later replaced it by a transistor. The five crossings are corners of the project's configuration, so every row without its own corners runs there, and the rows that a crossing threatens have ``_crossing`` rows at the crossings' own temperature and supply.
     - ``headroom_in`` and ``headroom_g1`` with ``headroom_in_crossing`` and ``headroom_g1_crossing``, met on the schematic in ``signoff run`` and not yet judged on the extracted netlist (``todo:cell:rx_channel``). Their figures at each crossing stand in the rx_channel operating point, section Crossings, and the start-up row ``startup`` in its section Start-up. ``tests/test_crossings.py`` checks the corners and the crossing rows of the configuration and runs the headroom bench at each crossing.
   * - T2
     - The plan limited only the difference between the A and B source drops of the output mirror. A resistance shared by the output current's return and the bias sinks lowers the gain by about 1.3 % per ohm (3.918 to 3.802 A/A with 2.5 Ω at ss, 100 °C, 1.08 V), because IF and Ib + Iphoff are set from the reference diode.
     - high
     - rx_channel routes VSS in three branches that meet only beside VSS's label: VSS_OUT for the output mirror, VSS_BIAS for the reference diode, the sinks, dac4, XMRS and XMCU, and VSS_BODY for the bodies without DC current. VSS_BIAS is 16 tracks wide for its drop, and the sinks sit beside the reference diode. Not met: the extraction gives 0.221 Ω shared, over the 0.2 Ω of the layout rules.
     - ``tests/test_rx_channel_layout.py`` reads the shared resistance from Magic's resistance extraction of the drawn channel and fails above 0.2 Ω, a listed miss (``miss:rx_channel:shared_vss``) at commit 6efe0ca. The planted case just past the limit in a small composite is ``test_a_shared_stretch_of_the_route_just_past_the_limit_fails`` in ``tests/test_branches.py``. The figures are in the rx_channel operating point, section Layout. The gain rows are not yet simulated on the extracted netlist (``todo:cell:rx_channel``).
   * - T3
     - The CI budget assumed 8 s of model loading a run. The combined library loads in 0.5 s, and the cost is in extracted transients. A step run on a finger-level netlist of the channel took 76 s, so step and settling at code 1111 at 18 points cost at least 46 CPU-minutes on the extracted netlist, before RC.
     - medium
     - CI is budgeted by the measured time of each bench. The step bench runs a short form about 5 times faster than its long form on the schematic. Not met: on signoff's RC netlist of the drawn channel one run takes 30 to 340 s with KLU and the sign-off's 695 runs would take 1156 CPU-minutes, against 120 for the whole CI on 2 cores, so the rows are not yet simulated on the extracted netlist.
     - The table of seconds a run by bench in the README, section Sign-off, from ``studies/extracted_cost`` at commit ebc74c9 with ``tests/test_extracted_cost.py``. ``tests/test_step_short.py`` holds the short step form to the long one at ss, 100 °C, 1.2 V, code 1111. The CI times of each issue stand in its closing note. The open item is ``todo:cell:rx_channel``.
   * - T4
     - The schematic netlist carried no ad, as, pd or ps, so every schematic bench ran without junction capacitance. The 80/0.5 output mirror gave a pair 3σ of 3.35 % in a 60-sample Monte Carlo, over the 2.3 % target, and larger units load D1.
     - medium
     - The simulated netlist carries the junction areas of every MOS device from the geometry object. The output mirror is sized on that netlist by the pair bench and a Monte Carlo of its unit, with 13.5 ns as the settling target at code 1111. The unit became 120/1.1 µm, because L and not area sets the spread, and its cascode bias was raised to 100 µA to speed the recovery of VBC.
     - ``tests/test_junction.py`` compares the four values of units of 1, 3 and 8 fingers with a hand calculation and with Magic's extraction. Every row was read again with junction areas (rx_channel operating point, section Junction areas). ``gain_mismatch`` is met on the schematic with 40 samples at tt, ss and ff, with ``tests/test_pair.py`` for the measurement and ``tests/test_pair_crosscheck.py`` for the comparison of the pair's 3σ with the hand figure from the unit's Monte Carlo. ``settling_code15`` is met on the schematic, and the rx_channel operating point, section Gain, bandwidth and settling, holds it against the 13.5 ns target. M1's tub and the wiring are not in the schematic netlist. They come with the layout, ``todo:cell:rx_channel``.

Findings of the review of the changed design
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - XRRC, res_xhigh_po_0p35 at 0.35 × 0.55 µm, had a body mismatch of 4.64 %/√(w·l), 10.6 % σ, so VBC moved about 45 mV σ from channel to channel against nominal margins of 6 to 40 mV. With XRRC at L = 0.65 µm, headroom_drains read -5.8 mV at ff_high_passives, 100 °C, 1.32 V (nominal 6.4 mV). With L = 0.40 µm, settling read 12.57 ns at ss_low_passives_hot, 100 °C, 1.08 V (nominal 6.74 ns). In 40 samples the A unit of the output mirror and the bias source XMPC fell below their saturation voltages, and no row judged either device or ran a headroom margin with mismatch.
     - high
     - VBC comes from XMCR, a diode of the cascodes' device, on XMCU, a triode device of the mirror unit's kind with its gate on VBC, so the channel holds no resistor. XMCU's width centres VBC between the A unit's saturation and XMPC's. The fold cascode's bias diode XMCD went from two fingers to three, because XMF2's own margin, judged for the first time, was under its 3σ. The sizes tried and the reasoning stand in the rx_channel operating point, section Cascode bias.
     - The rows ``headroom_mirror``, ``headroom_fold_cascode`` and ``headroom_bias`` of the headroom bench at the 18 points and the crossings, and the rows ``headroom_drains_mismatch``, ``headroom_mirror_mismatch``, ``headroom_fold_cascode_mismatch``, ``headroom_bias_mismatch``, ``headroom_in_mismatch`` and ``headroom_g1_mismatch`` with 40 samples at ss, ss_low_passives_hot, ff_low_vdd and ff, with ``tests/test_headroom.py`` and ``tests/test_headroom_device.py``. All are met on the schematic in the ``signoff run`` at commit 9af620f (rx_channel operating point, sections Headroom and Headroom under mismatch), and their open items on the extracted netlist are ``channel:spec:headroom_*`` until the channel's layout exists. The settling study ``studies/settling_mismatch.py`` with ``tests/test_settling_mismatch.py``, run outside CI before and after the repair (rx_channel operating point, section Settling under mismatch).
   * - V2
     - Every project corner runs every row at its six temperature and supply points, so the step bench runs 96 times. At the 76 s that one finger-level step run took (T3), that is 122 CPU-minutes, 61 minutes on 2 cores, before RC and before the other benches.
     - medium
     - The step bench's short form, 5 ns before the step and 45 ns after each edge at 50 ps, checked against the long form at the slowest point (ss, 100 °C, 1.2 V, code 1111). No corner, point or row is dropped. Not met on the extracted netlist: at the measured 133 s a short step run on signoff's RC netlist with KLU, the 96 step runs alone would take 213 CPU-minutes.
     - ``tests/test_step_short.py``, and the table of seconds a run by bench in the README, section Sign-off. The open item is ``todo:cell:rx_channel``.
