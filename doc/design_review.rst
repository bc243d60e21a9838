Design review
=============

This page keeps the failing cases that the design reviews of the dldo10m architecture found, the rule that the design follows for each, and the test, run or pending row that covers it. Findings R1 to R14 come from the first reviews, cases S1 and S2 from the second, T1 to T5 from the third, and F1 to F5 and U1 to U5 from the fourth. Most of them wait for cells and benches that are not built yet, and for those the page names the planned test or bench and the row of ``signoff/pending`` that holds it.

First reviews
-------------

Three reviews of the first form of the architecture each worked from the requirements and the architecture alone. One looked for faults in ordinary operation, one at limits, errors and mode changes, and one against the budgets. They worked concrete cases with small ngspice decks of the real ``pfet_01v8_lvt`` and reduced loop models, in which the comparators are pure delays, the pumps are clamped current sources and the fine loop is left out unless a case says otherwise. Findings that more than one review made are merged, and no requirement was eased.

The rules are those of Architecture of dldo10m. One fix of the first reviews did not hold. A coarse branch stopped at the VOUT turning point by a slope detector, given for R1 and R5, still overshoots on partial load steps (case S1 below). The coarse law was then left to the loop-model study, whose choice Architecture of dldo10m now gives (section "Coarse law"), so the rows of R1 and R5 keep only the parts of their fixes that still stand and say which part was replaced.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - ID
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - R1
     - A coarse pump stopped at re-entry into the deadzone leaves excess charge on the floating gate. At ss_cold, VIN 1.2 V, 3 mA and a 2 ns delay, VOUT dips to 0.839 V, rebounds to 1.058 V and then cycles between 0.76 V and 1.06 V. At tt_hot, VIN 1.8 V, with M1 saturated, the first peak is 1.19 V even with an instant stop and 1.43 V with a 2 ns turn-off delay. No pump current met both 180 mV of droop and no crossing.
     - blocks droop, recovery, no_deadzone_crossing and the limit-cycle rows
     - The small branch finishes each event with its current times its turn-off delay below C_C times 10 mV. The loop model carries the turn-off delays, and the solver holds a margin to the opposite bound at all 12 points. The reviews' slope-detector stop of the large branch did not hold (S1), and the coarse law is now left to the loop-model study (Architecture of dldo10m, section "Coarse law").
     - the coarse-law study's runs at every point and ``tests/test_coarse_law.py`` at ss_cold, VIN 1.2 V and tt_hot, VIN 1.8 V, the solver's opposite-bound row (``plan:size:opposite_margin``), the partial steps of ``plan:case:s1_large_branch_turn_off``, then the load_step bench at every corner (``plan:bench:load_step``) for ``dldo10m:spec:droop``, ``dldo10m:spec:recovery`` and ``dldo10m:spec:no_deadzone_crossing``
   * - R2
     - Sizing at ss_cold alone misses the worst droop. At 125 C the gate travels 0.6 V to 0.8 V instead of 0.48 V, and at VIN 1.8 V the droop adds no current through VDS. The L 0.5 um point gives 161 mV at ss_cold but 216 mV at ss_hot, VIN 1.8 V.
     - blocks droop
     - The solver evaluates droop, overshoot and coupling at all 12 corner and VIN points. The first cut is L 0.35 um, W 640 um.
     - the device tables in ``tables/`` (``make tables``), which hold ``pfet_01v8_lvt`` at tt, ss and ff and at -40, 27 and 125 C for the 12-point solver to read, then the solver's droop row at all 12 points in ``kealdosizer size`` (``tests/test_solver.py``, ``plan:size:droop``) and load_step at ss_hot and tt_hot first (``plan:bench:load_step``, ``dldo10m:spec:droop``)
   * - R3
     - The coupling row fails at the points that the architecture first proposed, at 10 mA, VIN 1.8 V, where M1 is saturated and its gate-drain capacitance small. L 0.5 um with 22 pF gives 0.884 to 0.890, and L 0.35 um with 12 pF gives 0.899 to 0.903. The MIM at its low corner (ff) is 0.874 of nominal.
     - blocks coupling_efficiency
     - C_G is taken from the tables with M1 in saturation, plus a parasitic allowance checked against extraction. The worst point is 10 mA at VIN 1.8 V with the capacitance low. The first cut is C_C 20 pF.
     - the coupling bench ``benches/dldo10m/coupling.sp`` in ``signoff run signoff/dldo10m.toml``, at the six corners, VIN 1.2 V and 1.8 V, 100 uA and 10 mA on the extracted power stage. Row coupling_efficiency is met, lowest 0.9314 at ff_hot and ff_cold with 10 mA and VIN 1.8 V in the CI run of commit dfe9688. With the solver's sizes (M1 1,180 um, 20 units) it is met at 0.9032, lowest at ff_cold with 10 mA and VIN 1.2 V (``signoff sim signoff/dldo10m.toml coupling``), and the solver holds the coupling row at every point with an allowance from the extraction. The planted fault ``cc_quarter_coupling`` in ``signoff/dldo10m.toml`` fails the same row.
   * - R4
     - The coupling bench measures (C_C + Cgd)/(C_C + Cgg), while the formula C_C/(C_C + C_G) with C_C as the MIM alone gives 0.875 where the bench reads 0.923 (ss_cold, 10 mA).
     - degrades margin, ambiguous check
     - In the coupling assertion C_C is all capacitance from G to VOUT and C_G is the rest, so the assertion and the bench measure the same ratio. The MIM-only ratio is reported beside it.
     - the coupling assertion ``kealdosizer.coupling`` and ``tests/test_coupling_assertion.py``, which compares the tool's C_C/(C_C+C_G) with the coupling bench on the extracted cell at ff_hot, 10 mA, VIN 1.8 V, with the MIM-only ratio beside it
   * - R5
     - After the 10 to 0.1 mA edge VOUT falls only at the load current (about 1 mV/ns). The up pump runs for 150 ns to 300 ns and overcharges G, and VOUT then falls through VrefL and cycles between 0.96 V and 1.09 V.
     - blocks recovery and no_deadzone_crossing
     - The bleeder's clamp branch sinks current from VOUT after the peak until VOUT is back in the deadzone. The reviews' stop of the up pump at the VOUT peak by a slope detector did not hold (S1), and how the up branch stops is now part of the coarse law, left to the loop-model study (Architecture of dldo10m, section "Coarse law").
     - the falling edge of load_step with at least 1 us after the edge at ss_cold, VIN 1.2 V and tt_hot, VIN 1.8 V (``plan:bench:load_step``, ``plan:cell:bleeder``), for ``dldo10m:spec:recovery`` and ``dldo10m:spec:no_deadzone_crossing``
   * - R6
     - A live ``subvt`` flag clears as soon as the small branch raises M1 current, which turns the large branch on within the same light-load event. At tt_cold, 10 uA, from 0.965 V, VOUT overshoots to 1.116 V and makes 4 excursions in 4 us.
     - blocks no_limit_cycle_min_load
     - ``subvt`` is latched at the start of each event, with hysteresis. The small branch is sized against C_L/(gm times efficiency).
     - the steady bench at 10 uA from a disturbed start at tt_cold and ss_hot (``plan:bench:steady``, ``plan:cell:subvt_detector``), for ``dldo10m:spec:no_limit_cycle_min_load``
   * - R7
     - A steady bench started at the predicted operating point never fires a CT comparator. It shows no limit cycle, so the tied-off detector fault cannot fail its row. Started at 0.965 V, 10 mV below VrefL, the tied-off case makes 4 excursions between 0.88 V and 1.20 V.
     - blocks a planted fault and the limit-cycle row
     - The steady bench starts from a defined disturbance and counts crossings from 1 us later. The limit-cycle row is split into no_limit_cycle_min_load and no_limit_cycle, so that the fault reruns only 10 uA.
     - the tied-off detector fault against the clean build in signoff's faults check (``plan:fault:subvt_tied_off``, ``plan:bench:steady``)
   * - R8
     - The quarter C_C lowers the droop in the reduced model (ss_cold 133 mV to 101 mV) because the gate slews faster, so its planted fault may not fail droop.
     - blocks a planted fault
     - The entry against droop stays, beside a second entry against coupling_efficiency. If the droop entry is not caught it stays a listed miss with its figures, and the design is not weakened to catch it.
     - the entry ``cc_quarter_coupling`` against coupling_efficiency, which is in ``signoff/dldo10m.toml`` and caught. The entry against droop is ``plan:fault:cc_quarter_droop``.
   * - R9
     - At ff_hot, VIN 1.8 V the short M1 leaks about 190 uA, above the 0.1 mA step level. Fine packets raise the bleeder too slowly (about 30 clocks) after the falling edge. A start-up with VOUT charged toward VIN by that leakage never enters the deadzone from below, so the comparators are never armed.
     - blocks recovery or ripple at ff_hot, and start-up
     - A VrefH event with ``rail`` set drives the bleeder through its clamp branch, B is parked just below conduction, and start-up works from either side.
     - load_step and steady at 50 uA at ff_hot, VIN 1.8 V, and start_up at ff_hot with 10 uA and VOUT precharged to VIN (``plan:bench:load_step``, ``plan:bench:steady``, ``plan:bench:start_up``, ``plan:cell:bleeder``)
   * - R10
     - At ff_hot the coarse up branch leaks 1.5 uA to 3.1 uA into G (pfet_01v8) or 27 uA to 38 uA (lvt). Fine packets sized for 20 mV ripple correct at most 2.2 uA at 10 MHz, so VOUT leaves the deadzone within about 0.4 us.
     - blocks regulation, no_limit_cycle and ripple at the hot corners
     - Off devices on G are stacked or long-L, never lvt. Net leakage onto G stays below 30% of the largest packet charge times f_CLK. Ripple is modelled as packet charge over C_C.
     - steady at ff_hot, VIN 1.8 V, 1 mA and 10 mA, with the fine loop's up and down duty printed (``plan:bench:steady``, ``plan:cell:coarse_pump``), for ``dldo10m:spec:regulation``, ``dldo10m:spec:no_limit_cycle`` and ``dldo10m:spec:ripple``
   * - R11
     - A bias set by VREF over xhigh_po doubles between ss_cold and ff_hot (1.348 against 0.676 of nominal resistance). A stand-in comparator needs about 2 uA a stage for a 2.5 ns delay at ss_cold, which becomes 16 uA at ff_hot, and the Iq total reaches 38 uA to 46 uA.
     - blocks droop or quiescent
     - The bias is held within about 1.3 to 1 over the corners by a V_GS/R or constant-gm cell. The solver checks the delay at ss_cold and Iq at ff_hot.
     - the CT comparator's delay and current benches (``make characterise``, the CT comparator document), which set the bias from 4 uA at ff_hot and measure the delay at every corner with it, 4.04 ns at worst at 20 mV/ns (``plan:cell:ct_comparator:delay``); the bias DC sweep at six corners (``plan:bench:bias_sweep``) and steady Iq at ff_hot, VIN 1.8 V (``plan:bench:steady``, ``dldo10m:spec:quiescent``), on the cell ``plan:cell:bias``
   * - R12
     - A minimum PMOS reset switch leaks 4.8 nA at ff_hot, which moves a comparator's stored threshold by about 48 mV/us on 100 fF. A false coarse event follows about 0.5 us after each reset.
     - degrades margin, can block rows
     - Reset switches are NMOS or stacked. The refresh period is set from channel leakage with a drift budget of a few millivolts.
     - the CT comparator's shift bench (``make characterise``): every reset switch is a transmission gate of plain devices in a T-switch or a stack, and the threshold moves by at most 0.082 mV over a 4 us interleave period at ff_hot (CT comparator, section "Threshold hold")
   * - R13
     - The planned runs cost about 30,000 CPU seconds (19 s per simulated microsecond at a 1 ns step and 6 s to load models, measured on a 550-transistor stand-in). That is about 62 minutes on 8 cores and 4 hours on 2 cores.
     - blocks the 60-minute CI limit
     - The limit-cycle and mismatch rows are split so that the faults rerun fewer points. Bench windows are sized from a measured extracted run with a 1 ns step outside the edges, M1 is drawn in wide fingers, and CI time is recorded at each landing.
     - a timed whole signoff run, and one on 2 cores, at the first top-level landing (``plan:run:timed_signoff``)
   * - R14
     - A well-formed specification that the model cannot meet, for example a 50 mV droop limit, would reach SciPy's iteration limit and still write sizes. The block would then fail only in signoff.
     - blocks a clear failure on bad input
     - Sizing exits non-zero, names each unmet row with its best predicted figure, and writes no sizes.
     - ``tests/test_solver.py``, a droop limit 2% past the model's reach refused and 2% inside it met, and a 50 mV limit refused by ``kealdosizer size`` with no sizes written

Second review
-------------

The second review worked from the architecture and the specification alone. Both of its cases held for the architecture as it then stood. Case S1 was taken through a behavioural study of the coarse down path on the real power stage schematic. Case S2 depends on the control and the CT comparators, so it rests on the text of Architecture of dldo10m (section "Start-up and enable").

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - ID
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - S1
     - The large down branch leaves too much charge on G after the slope detector stops it. On a 1 to 2 mA step with a 10 ns edge at tt_hot, VIN 1.8 V, VOUT turns at 0.940 V, and a 3 mA branch with a 1 ns slope RC and a 2 ns turn-off delay moves 8.1 pC after the valley against the 1.7 pC between the valley and VrefH. VOUT crosses VrefH while the branch is still on and settles at 1.446 V. Without the turn-off delay it reaches 1.180 V, and with a stop at the valley itself 1.090 V, because at the valley M1 carries the load plus the share of the branch current that C_C draws from VOUT (4.88 mA against 2 mA). With the 2 ns turn-off delay the 0.1 to 10 mA step also crosses VrefH (1.179 V). At ss_cold, VIN 1.2 V, the same cases give 1.165 V, 1.101 V, 1.051 V and 1.040 V.
     - blocks no_deadzone_crossing and recovery, and the regulation and limit-cycle rows after any disturbance that ends in a partial load step
     - The large branch's current fades to almost nothing by the VOUT turning point, for example by scaling it with the sensed slope, and the charge it moves after the turning point stays below C_C times the distance from the valley to VrefH. The loop model and an own bench beside load_step check this on partial steps such as 1 to 2 mA as well as on 0.1 to 10 mA, at every corner.
     - study decks ``studies/second_review/turn_off_tt_hot.sp`` and ``studies/second_review/turn_off_ss_cold.sp``, the loop model's run of law (b) on the 1 to 2 mA step at tt_hot in ``tests/test_loop_model.py``, which crosses VrefH, the coarse-law study's 1 to 2, 5 to 10 and 0.1 to 1 mA steps and back for every law at every point, and ``tests/test_coarse_law.py`` for the chosen law (g) at ss_cold, VIN 1.2 V and tt_hot, VIN 1.8 V; pending rows ``plan:case:s1_large_branch_turn_off`` and ``plan:case:coarse_law_falls``
   * - S2
     - Start-up is to end when VOUT first enters the deadzone, but while the CT comparators are held in reset nothing compares VOUT with VrefL or VrefH. The clocked comparator tells only which side of Vref VOUT is on, once per clock. A small branch of 100 uA, which the 10 mV turn-off rule allows at a 2 ns delay, moves 10 pC when left on for one 100 ns clock, or about 500 mV of VOUT, so VOUT can step across the deadzone in both directions without end. Arming on the first change of the clocked decision can arm with VOUT hundreds of millivolts from a bound, and a step of that size on C1 corrupts the stored threshold until the next reset.
     - blocks start-up, and no sign-off row covers start-up
     - During start-up the control compares VOUT with both bounds, for example by switching the clocked comparator between VrefL and VrefH, and arms the CT comparators only when VOUT is found between them. Each start-up packet moves VOUT by well under the 50 mV deadzone, that is well under C_C times 50 mV (1 pC at 20 pF).
     - pending row ``plan:case:s2_start_up_detection``, then the start_up bench from 0 V and from VOUT precharged to VIN. The loop model does not model start-up, since it starts from an operating point or a disturbed VOUT with the comparators armed, so the coarse-law study has no run for S2.

The S1 figures at tt_hot come from ``OMP_NUM_THREADS=1 ngspice -b studies/second_review/turn_off_tt_hot.sp`` and those at ss_cold from ``OMP_NUM_THREADS=1 ngspice -b studies/second_review/turn_off_ss_cold.sp``, both after ``make build``. The stand-in models the comparators as ideal thresholds with delays and the large branch as a switched current source, and it has no small branch, no up path and no fine loop. The Large-branch turn-off study beside the decks gives every case and what was left out.

Control-law studies and the slope-branch review
-----------------------------------------------

Two behavioural studies of coarse-path laws on the first-cut power stage (C1 to C3) followed the second review, and the most promising law of them, always-on slope branches, went through one review of its own from the requirements and the whole architecture (N1 to N5). The coarse-law study on the loop model (``make study``, reported in the Feasibility page) now covers these cases at all 12 corner and VIN points. Its chosen law is law (g), a fixed large branch switched by the load-compensated VOUT slope.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - ID
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - C1
     - Every law that waits for a CT comparator before current reaches G misses the droop row at 125 C. The comparator delay comes on top of the 2.2 ns that the edge takes to reach VrefL. The best valley over proportional laws and slope-compensated stops was 0.793 V at tt_hot, VIN 1.8 V, with a 2 ns delay.
     - blocks droop
     - The study weighs laws that move G sooner or harder against the pump's tax on VOUT and a smaller C_C, with the comparator delay as a lever from 0.5 ns to 3 ns.
     - the study's law cases at the measured comparator delay and its delay lever (``studies/coarse_law/results.md``), the pending rows ``dldo10m:spec:droop`` and ``plan:cell:ct_comparator:delay``
   * - C2
     - With slope branches the small up branch winds G up to VIN after a 10 to 0.1 mA step at light load, while M1 is off and VOUT falls only at the load current over C_L. At ss_cold, VIN 1.2 V, VOUT then cycles between 0.875 V and 1.084 V.
     - blocks no_limit_cycle and recovery
     - The `rail` flag holds the up branches off, set with G near VIN or with the M1 replica below 10 uA, and the bleeder's clamp steers B so that VOUT returns to Vref at a set rate.
     - ``tests/test_loop_model.py`` (the C2 runs, the first a listed miss ``plan:case:c2_rail_stop``), the study's 10 to 0.1 mA and 1 to 0.1 mA falls at every point, and ``tests/test_coarse_law.py`` for R9 at ff_hot
   * - C3
     - A large K leaves the VOUT node short of capacitance while the slope branch runs, about C_L less eta K. Ringing during the edge appeared at eta K of 0.74 C_L.
     - degrades margin, if slope branches are chosen
     - eta K held below about 0.6 C_L at every corner. Law (g) has no slope branch, so the rule does not bind the chosen design.
     - the study's law (e) cases at K 60 pF (eta K about 0.56 C_L)
   * - N1
     - A slope mirror idling at microamps conducts only after its input has swung n U_T ln(I/I_idle), about 0.33 V at 125 C from a 30 nA idle, so the droop falls back towards the K 10 pF figures.
     - blocks droop, if slope branches are chosen
     - The model gives each mirror its onset from its idle current, and the idle counts in the quiescent budget.
     - the study's cases ``e_60p_30n`` and ``e_60p_1u`` (30 nA and 1 uA idle)
   * - N2
     - At 125 C M1 leaks 38 uA to 190 uA with G at VIN, so a replica of M1's current reads the leakage as load and `subvt` stays clear at 10 uA.
     - blocks no_limit_cycle_min_load and droop
     - `subvt` is decided from the load current, the M1 replica less the bleeder replica, with the whole band below 0.1 mA. The model's latch reads the load current, as an ideal replica pair would.
     - ``tests/test_coarse_law.py``, the disturbed start at 10 uA at tt_hot, VIN 1.8 V, where M1 leaks more than the load and `subvt` is set at every event; the detector bench in ``plan:cell:subvt_detector``
   * - N3
     - At ss and VIN 1.2 V the 10 mA gate voltage of the first-cut M1 is 0.15 V to 0.18 V, so every pull-down path on G is in triode there.
     - blocks recovery, and droop in the mismatch rows
     - The 10 mA gate voltage at ss and VIN 1.2 V at least about 0.3 V above VSS, or each down path sized for full current at 0.15 V.
     - the study's gate voltage table for M1 of 640 um, 800 um and 1,000 um and ``tests/test_coarse_law.py``; the solver's gate_voltage row, met at 0.3008 V with M1 of 1,180 um (``doc/dldo10m/sizing.md``)
   * - N4
     - A mirror whose bias is gated off restores its input node when it is enabled again, and its gain puts 20 pC to 40 pC on G on a slow load ramp through the `subvt` threshold.
     - blocks regulation, if a gated active path on G is chosen
     - Inputs stay biased while disabled and only outputs are gated. Law (g) gates its branches, so the slope detector's enable and the branch switches must not inject charge onto G; the model has no injection.
     - the slow ramp of the partial_steps bench and the slope detector cell (``plan:cell:slope_detector``)
   * - N5
     - An always-on active path on G makes the coupling bench read far above C_C/(C_C + C_G), and the quarter-C_C fault escapes both coupling and droop.
     - blocks the coupling invariant and a planted fault, if slope branches are chosen
     - The coupling bench holds any active path on G off. Law (g) has none between events, so the coupling bench stays a passive measurement.
     - the study's fault runs of M1 at half width and C_C at a quarter, and the coupling_efficiency fault entry in signoff


Third review
------------

The third review worked from the requirements and the architecture after it took in law (g), the measured first form of the CT comparator and trials of faster comparator forms, and moved quiescent current to the comparators. It looked for failures at limits, errors and mode changes. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - ID
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - T1
     - A slope detector that is powered only during an event starts to power up when the VrefL comparator decides. At ss_hot, VIN 1.2 V, a 0.5 ns power-up on top of a 1.3 ns to 1.5 ns comparator gives 1.8 ns to 2.0 ns, where law (g) droops 180 mV to 187 mV in the study. A branch started before the detector is valid moves 10 mA times 0.5 ns, 5 pC, onto G at each start, where the study failed 52 of 96 edges.
     - blocks droop, or no_deadzone_crossing and recovery
     - The branch's first start in an event waits for a valid detector, so the power-up counts in the VrefL decision time. The detector stays powered through the event and a hold time after it. If its power-up is too slow, it idles at a small current inside the quiescent budget and is boosted on the event.
     - pending rows ``plan:cell:slope_detector`` and ``plan:cell:ct_comparator:delay``; the coarse pump and detector cell benches (power-up time and lag), then the loop model and the study with the measured figures
   * - T2
     - The stored comparator threshold moves while VOUT is far below the reference. At ff_hot, VIN 1.8 V the droop of the full step holds VOUT 0.2 V below VrefL for tens of nanoseconds, and the first form's step bench moved the stored level by 0.45 V in 200 ns through the lvt PMOS beside the reset switch. A threshold moved by some 35 mV ends the small branch early and lets the VrefH half fire a false up event. In steady state the VrefH pair sits 25 mV below its reference, which a 5 mV hold bench does not cover.
     - blocks recovery and no_deadzone_crossing
     - After 300 ns at 0.3 V below the reference at ff_hot, and over one interleave period 25 mV below it, the threshold moves by at most 3 mV. No lvt device touches the sampling node, and the loop model carries the measured shift.
     - the CT comparator's step and hold benches at those conditions for both bounds (``make characterise``), met by the second form with at most 0.082 mV over a 4 us period and 0.013 mV after the step, at every bias (CT comparator, section "Threshold hold"); the loop model moves each threshold outward by its bound's largest shift
   * - T3
     - With `rail` set the fine packets go to B, which has no coupling to VOUT. At ff_hot and 50 uA the bleeder carries 100 uA to 350 uA near weak inversion, so a 0.1 pC packet on a 2 pF hold capacitor moves its current by tens to a hundred microamperes and VOUT by tens of millivolts within one 100 ns clock, and the one-bit loop around B cycles.
     - blocks ripple, min_load_ripple and no_limit_cycle_min_load at the hot corners
     - The packet onto B and C_B are sized apart from the packet onto G, with q_B g_mB T_CLK/(C_B C_L) below about 7 mV wherever `rail` can be set, and the ripple with `rail` set at 10 uA and 50 uA at the hot corners is a solver row.
     - pending rows ``plan:cell:fine_pump`` and ``plan:cell:bleeder``; the fine pump and bleeder cell benches, the solver row, then the steady bench at 10 uA and 50 uA at ff_hot and tt_hot
   * - T4
     - The comparator line of the quiescent budget was filled from resting figures with one half armed. Hand-overs run both halves for about 200 ns of each 2 us period, a push-pull stage draws more at its balance point during auto-zero, and the parked bleeder had no line, so the total at ff_hot, VIN 1.8 V and 1 mA exceeds 30 uA.
     - blocks quiescent
     - Every line of the budget is an average over the block's own sequence, measured in each cell's issue. The interleave period grows once T2 holds, and the parked bleeder has a line of its own.
     - the CT comparator's cycle bench, the current of each pair averaged over one interleave period at ff_hot, VIN 1.8 V at every bias (``make characterise``), and the solver's quiescent row, which adds the two pairs to the 18 uA budget of the parts not drawn at the worst of the specification's points and is met (Sizing results of dldo10m, section "Rows"); the steady bench at 1 mA at ff_hot, pending row ``dldo10m:spec:quiescent``
   * - T5
     - A steady bench whose disturbance comes at the start of the run meets start-up with all four CT comparators in reset. Start-up packets bring VOUT back, no coarse event runs and `subvt` is never latched, so the tied-off detector fault, which the model catches only at ss_hot and 10 uA, shows the same deadzone crossings as the clean build.
     - blocks a planted fault, and weakens the limit-cycle and regulation rows
     - Disturbances and load edges come only after the labelled `armed` net has risen, and the fault check needs the clean run to show at least one coarse event.
     - pending rows ``plan:cell:control``, ``plan:bench:steady`` and ``plan:fault:subvt_tied_off``; a control bench of `armed`, then the steady and load_step benches

Fourth review
-------------

The fourth revision followed measurements rather than a reading of the architecture: a clean clone of the project on another CPU, independent decks of the second CT comparator, a transistor-level trial of the slope detector that law (g) needs, and the project's model with realistic actuators (F1 to F5). One review of that revision, from the requirements and the whole architecture, followed (U1 to U5). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - ID
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - F1
     - At the same sizes ``make`` read a recovery of 500.8 ns at tt_hot, VIN 1.8 V on one CPU and stopped, and 293 ns on another. Law (g)'s small-branch restart and the clamp's charge test are one function of the state when ``small_time_s`` equals ``clamp_time_s``. The integrator stopped on one, and the other was lost whenever its residual came out just past zero and inside the slope tolerance, which the BLAS kernel that NumPy picked decided.
     - blocks ``make`` on some machines, and makes every model figure near a bound untrustworthy
     - Every event test within tolerance of zero acts when the integrator stops, and no figure depends on the sign of a residual. The solver confirms its sizes over a sweep of the comparator delays (U5).
     - ``tests/test_loop_model.py``: tests that cross at one instant all act whatever the sign of their residuals, the traced case reads 291.4 ns and holds within 1 ns with tolerances ten times tighter and with no slope tolerance, and the compiled kernel integrates as ``solve_ivp`` does; ``tests/test_solver.py``: dldo10m sized with one worker and with three gives identical files (Loop model, section "Integration")
   * - F2
     - Law (g) needs a slope detector of about 0.1 ns lag and 0.5 mV/ns band, and lag times band is bounded by the detector's offset, near 1 mV. A trial sensor reached 1.7 ns to 3.6 ns and 4 mV/ns to 9 mV/ns, and at 0.5 ns of lag law (g) fails 48 to 55 of 96 edges in the model.
     - blocks no_deadzone_crossing and recovery, and with 2 ns of lag droop
     - Law (g) is withdrawn, and the law is chosen again with measured actuators under the rules of Architecture of dldo10m, section "Coarse law".
     - pending rows ``plan:case:coarse_law_choice`` and ``plan:cell:slope_detector``; the solver and the study still run law (g) until the new study chooses
   * - F3
     - The VrefH comparator trips 7.7 mV above its reference at ff_hot, VIN 1.8 V, so with VOUT 5 mV above VrefH it does not fire, and the VrefL trip is 3 mV above at the same point. Under mismatch at ss_cold the VrefL trip error has a sigma of 3.2 mV and one of 40 samples at -15.3 mV.
     - blocks regulation and the limit-cycle rows, and erodes the mismatch rows
     - Each trip lies within 3 mV of its reference at every point, from the circuit, and the 40-sample spread of trip and delay is reported.
     - met: with both stages auto-zeroed each bound trips within 3 mV at every point and bias, VrefL from -1.62 mV to +0.98 mV and VrefH from -0.64 mV to +2.04 mV, over 40 mismatch seeds at ss_cold and ss_hot with a sigma of 0.28 mV to 0.43 mV and a worst sample of -2.25 mV, and the hand-over bench decides rightly at all 192 runs (CT comparator, sections "Trip", "Mismatch" and "Hand-over"; ``make characterise``); the hand figure of the trip is the pending row ``plan:case:ct_comparator_trip_by_hand``
   * - F4
     - At its starved bias the VrefH pair decides a rising VOUT in 7.5 ns to 14.8 ns, and the model's least opposite-bound margin is about -35 mV, against about -19 mV with a 1 ns VrefH pair.
     - erodes no_deadzone_crossing
     - The VrefH bias is raised during an event and a hold time after it and is low at rest, counted as an average.
     - pending row ``plan:cell:ct_comparator:high_boost``; with the auto-zeroed second stage the pair decides in 6.4 ns to 12.7 ns at 56.25 nA, and a trial boost of N2 and P2 together reached 5.8 ns at ss_hot, VIN 1.8 V, which in the loop model with law (g) improves the least margin by about 6 mV (CT comparator, section "How the form was found")
   * - F5
     - A specification at tt, 27 C recovers in 987.4 ns in the model, against 237 ns at -40 C and 386 ns at 125 C for the default one. Room temperature is not among the specification's corners, but every user runs there.
     - a surprise for every user
     - The default design is run at tt, 27 C at both VIN ends and listed as a case if it misses.
     - pending row ``plan:case:room_temperature``
   * - U1
     - The fine loop dithers VOUT around the clocked comparator's threshold, and the first budget of clocked offset, half-ripple, CT trip error and drift came to 28 mV against the 25 mV from Vref to a bound, so coarse events would fire in steady state in some mismatch samples.
     - blocks mismatch_yield_cold and mismatch_yield_hot
     - One spacing row in the solver, with the systematic parts added and the clocked offset and CT trip sigmas taken together at 2.5 sigma, all inside 25 mV.
     - pending row ``plan:size:spacing``
   * - U2
     - The VrefL pair's 8.79 uA is an average over a 4 us period, while the steady bench's windows last 1 us to 3 us, so a window can read 21.5 uA or 38.5 uA for a block at 30 uA, and can hold no hand-over at all.
     - blocks quiescent and quiescent_agreement, and weakens both limit-cycle rows
     - Steady windows span whole interleave periods aligned to the sequence, each with a hand-over of each pair.
     - pending row ``plan:bench:steady``
   * - U3
     - The re-entry excess and the late charge of a stopped branch each claimed the whole 50 mV to the far bound. A law at both limits re-enters at VrefL and rises 24 mV past VrefH.
     - blocks no_deadzone_crossing, recovery and the limit-cycle rows after partial steps
     - One excursion budget on every edge: the re-entry excess, the late charge, the trip error and the drift together below 50 mV with margin.
     - pending row ``plan:size:excursion_budget``
   * - U4
     - A VrefH half auto-zeroed at its starved bias and boosted 5 to 10 times after an event moves its second stage's balance point by n U_T ln k, 6 mV to 9 mV at the input.
     - breaks the 3 mV trip rule during every hold time
     - The boost scales every source of a stage together, and the trip is measured at both biases and through the switch-over.
     - pending row ``plan:cell:ct_comparator:high_boost``; the trial with N2 and P2 both eight times wider tripped 4.2 mV above VrefH at ff_hot, VIN 1.8 V, since the wider N2 loads C3, so C3 must be sized with the boosted N2 on it
   * - U5
     - Three delay points cannot bound a recovery that jumps with one extra event, and extracted delays differ from the tables by more than a few percent, so signoff could read twice the predicted recovery.
     - blocks recovery and recovery_agreement
     - The solver accepts sizes only where every edge keeps its count of coarse events and some far-bound margin with each bound's delays swept from 0.8 to 1.25 times the measured ones, and reports the worst figure of the sweep. The model runs in one thread, and the machine's BLAS settings are left alone.
     - the solver's delay sweep and its ``event_count`` row (Sizing, section "Delay sweep"); ``tests/test_solver.py`` refuses a point whose event count changes within the sweep; pending rows ``plan:size:event_count``, ``plan:size:recovery`` and ``plan:size:opposite_margin`` with their figures
